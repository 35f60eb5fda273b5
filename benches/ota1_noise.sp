ota1 input-referred noise in the integration phase

* Every figure here is a .noise estimate: ngspice has no periodic noise
* analysis, so the switched-capacitor CMFB is frozen in phase P2 and the
* sampled thermal noise is computed from the continuous-time densities.

.include ota1_noise_circuit.spice

.control
op
let ocm = (v(outp) + v(outn))/2
let bad = abs(ocm - 0.6) gt 0.05 or abs(v(outp2) + v(outn2) - 1.2) gt 0.1 or abs(v(outp2) - v(outn2)) gt 0.01

* in-band flicker (8 Hz to 1 kHz), integrated input-referred
* one summary point a run keeps the integrated noise of every device
noise v(outp2, outn2) vin2 dec 50 8 1k 1
let flicker = noise2.inoise_total^2


* white density near 100 kHz
noise v(outp2, outn2) vin2 dec 50 50k 200k
* point 15 of 50 a decade from 50 kHz is 99.8 kHz
let white_nv = 1e9*noise3.inoise_spectrum[15]

* Sampled thermal noise: when the top-plate switch opens at the end of P2,
* Cs1 leaves the summing node with Cs1 times its voltage, so the charge kept
* on Ci is Cs1 vx, the same as an input error of vx. No (Cs1+Cp)/Cs1 factor
* applies to the node voltage itself. 1/OSR of the sampled variance falls in
* band.
noise v(sump, sumn) vin dec 20 100k 1g 1
let vx2 = noise6.onoise_total^2
let thermal = vx2/256

* kT/C of sampling and transfer, differential, 2 pF a side: 2 x 2kT/Cs1 over
* OSR, at the corner temperature
let ktc = 4*1.380649e-23*op1.v(kelvin)/2p/256

let cmop = op1.ocm
let flick = noise2.flicker
let whiten = noise4.white_nv
let therm = noise6.thermal
let kt = noise6.ktc
* an operating point off its mark (failed convergence) prints figures that
* cannot meet any budget
if op1.bad
  let flick = 1
  let whiten = 1e9
  let therm = 1
end
* -6 dBFS tone, 0.25 V peak differential
let total = flick + therm + kt
let sndr = 10*log10(0.03125/total)
echo "flicker_v2 = $&flick"
echo "white_nv_rthz = $&whiten"
echo "thermal_sampled_v2 = $&therm"
echo "ktc_v2 = $&kt"
echo "total_v2 = $&total"
echo "sndr_estimate_db = $&sndr"
echo "out_cm_v = $&cmop"

.endc
.end
