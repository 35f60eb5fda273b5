ota1 input-referred noise in the integration phase

* Every figure here is a .noise estimate: ngspice has no periodic noise
* analysis, so the switched-capacitor CMFB is frozen in phase P2 and the
* sampled thermal noise is computed from the continuous-time densities.

.param vsum=0.85
.param vcm=0.6

Vdd vdd_pin 0 {vdd}
Rdd vdd_pin vdda 1
Vcm vcm_pin 0 {vcm}
Rcm vcm_pin vcm 100
Ccm vcm 0 10p
Ibn vdda ibn 5u
Rbn vdda ibn 10meg
Cbn ibn 0 2p

Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0

.nodeset v(cmg)=0.3 v(ibn)=0.3 v(outp)=0.6 v(outn)=0.6 v(sump)={vsum} v(sumn)={vsum}
.nodeset v(xdut.fp)=0.65 v(xdut.fn)=0.65 v(xdut.pg)=0.6

Xdut vdda 0 inp inn outp outn vcm ibn cmg cmg p1 p1b p2 p2b ota1

* integration-phase load without the switch resistors, so that only the
* OTA makes noise
Vref dac 0 0.6
Cs1p sump dac 2p
Cs1n sumn dac 2p
Cip outp sumn 4p
Cin outn sump 4p
Cpp sump 0 0.2p
Cpn sumn 0 0.2p
Cwp outp 0 0.35p
Cwn outn 0 0.35p

* noiseless DC paths (inductors), open at every analysed frequency
Vsum vsum_pin 0 {vsum}
Lsp vsum_pin sump 1e12
Lsn vsum_pin sumn 1e12
Bcm cms_dc 0 V = v(ibn) + (v(outp) + v(outn))/2 - v(vcm)
Lcm cms_dc cmg 1e12

* the noise input: a series source in one input, so inoise is the
* differential input-referred noise of the OTA
Vin inp sump dc 0 ac 1
Vshort inn sumn dc 0

* open-loop copy for the low-frequency densities: INN is AC ground through a
* large capacitor and a DC servo keeps the outputs balanced. The closed loop
* above cannot be used below a few hundred hertz because the floating
* summing nodes then follow the gate leakage of the pair.
Vdd2 vdd2_pin 0 {vdd}
Rdd2 vdd2_pin vdda2 1
Vcm2 vcm2_pin 0 {vcm}
Rcm2 vcm2_pin vcm2 100
Ccm2 vcm2 0 10p
Ibn2 vdda2 ibn2 5u
Rbn2 vdda2 ibn2 10meg
Cbn2 ibn2 0 2p
Vsum2 inp2_dc 0 {vsum}
Vin2 inp2 inp2_dc dc 0 ac 1
Bdiff inn2_dc 0 V = {vsum} + v(outp2) - v(outn2)
Ldiff inn2_dc inn2 1e12
Cdiff inn2 0 1
Bcm2 cms2_dc 0 V = v(ibn2) + (v(outp2) + v(outn2))/2 - v(vcm2)
Lcm2 cms2_dc cmg2 1e12
Cop2 outp2 0 2.2p
Con2 outn2 0 2.2p
.nodeset v(cmg2)=0.3 v(ibn2)=0.3 v(outp2)=0.6 v(outn2)=0.6 v(inn2)={vsum}
.nodeset v(xopen.fp)=0.65 v(xopen.fn)=0.65 v(xopen.pg)=0.6
Xopen vdda2 0 inp2 inn2 outp2 outn2 vcm2 ibn2 cmg2 cmg2 p1 p1b p2 p2b ota1

* corner temperature in kelvin, for kT/C
Btemp kelvin 0 V = temper + 273.15

.control
op
let ocm = (v(outp) + v(outn))/2
let bad = abs(ocm - 0.6) gt 0.05 or abs(v(outp2) + v(outn2) - 1.2) gt 0.1 or abs(v(outp2) - v(outn2)) gt 0.01

* in-band flicker (8 Hz to 1 kHz), integrated input-referred
* one summary point a run keeps the integrated noise of every device
noise v(outp2, outn2) vin2 dec 50 8 1k 1
let flicker = noise2.inoise_total^2

* flicker by device group, as shares of the output noise. Every device with
* flicker of weight sits in the first stage and reaches the output through
* the same gain, so the shares hold for the input-referred figure. ngspice
* labels the per-generator input-referred vectors of OSDI devices one place
* off, so the output vectors are read.
set gens = ( flicker idid igig rgate )
let fl_loads = 0
foreach d xm3a xm3b xm4a xm4b
  foreach g $gens
    set name = noise2.onoise_total_n.xopen.{$d}.nsg13_lv_pmos_{$g}
    let fl_loads = fl_loads + $name^2
  end
end
let fl_pair = 0
foreach d xm1 xm2
  foreach g $gens
    set name = noise2.onoise_total_n.xopen.{$d}.nsg13_lv_nmos_{$g}
    let fl_pair = fl_pair + $name^2
  end
end
let fl_output = 0
foreach d xm5 xm6
  foreach g $gens
    set name = noise2.onoise_total_n.xopen.{$d}.nsg13_lv_pmos_{$g}
    let fl_output = fl_output + $name^2
  end
end
foreach d xm7 xm8
  foreach g $gens
    set name = noise2.onoise_total_n.xopen.{$d}.nsg13_lv_nmos_{$g}
    let fl_output = fl_output + $name^2
  end
end
let fl_nulling = 0
foreach d xmz1 xmz2
  foreach g $gens
    set name = noise2.onoise_total_n.xopen.{$d}.nsg13_lv_pmos_{$g}
    let fl_nulling = fl_nulling + $name^2
  end
end
let fl_bias = 0
foreach d xmbp xmdp xmx1 xmx2 xmza xmzd
  foreach g $gens
    set name = noise2.onoise_total_n.xopen.{$d}.nsg13_lv_pmos_{$g}
    let fl_bias = fl_bias + $name^2
  end
end
foreach d xmt1 xmt2 xmt3 xmt4 xmb xmnb xmc xmzb
  foreach g $gens
    set name = noise2.onoise_total_n.xopen.{$d}.nsg13_lv_nmos_{$g}
    let fl_bias = fl_bias + $name^2
  end
end
let fl_out = noise2.onoise_total^2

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

* sampled thermal noise by device group
let th_loads = 0
foreach d xm3a xm3b xm4a xm4b
  foreach g $gens
    set name = noise6.onoise_total_n.xdut.{$d}.nsg13_lv_pmos_{$g}
    let th_loads = th_loads + $name^2
  end
end
let th_pair = 0
foreach d xm1 xm2
  foreach g $gens
    set name = noise6.onoise_total_n.xdut.{$d}.nsg13_lv_nmos_{$g}
    let th_pair = th_pair + $name^2
  end
end
let th_output = 0
foreach d xm5 xm6
  foreach g $gens
    set name = noise6.onoise_total_n.xdut.{$d}.nsg13_lv_pmos_{$g}
    let th_output = th_output + $name^2
  end
end
foreach d xm7 xm8
  foreach g $gens
    set name = noise6.onoise_total_n.xdut.{$d}.nsg13_lv_nmos_{$g}
    let th_output = th_output + $name^2
  end
end
let th_nulling = 0
foreach d xmz1 xmz2
  foreach g $gens
    set name = noise6.onoise_total_n.xdut.{$d}.nsg13_lv_pmos_{$g}
    let th_nulling = th_nulling + $name^2
  end
end
let th_bias = 0
foreach d xmbp xmdp xmx1 xmx2 xmza xmzd
  foreach g $gens
    set name = noise6.onoise_total_n.xdut.{$d}.nsg13_lv_pmos_{$g}
    let th_bias = th_bias + $name^2
  end
end
foreach d xmt1 xmt2 xmt3 xmt4 xmb xmnb xmc xmzb
  foreach g $gens
    set name = noise6.onoise_total_n.xdut.{$d}.nsg13_lv_nmos_{$g}
    let th_bias = th_bias + $name^2
  end
end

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

* noise split, V2 in band
let share = noise2.flicker/noise2.fl_out
let fgroup = 0
let tgroup = 0
let fsum = 0
let tsum = 0
foreach grp loads pair output nulling bias
  let fgroup = noise2.fl_{$grp}*share
  let tgroup = noise6.th_{$grp}/256
  let fsum = fsum + fgroup
  let tsum = tsum + tgroup
  echo "flicker_{$grp}_v2 = $&fgroup"
  echo "thermal_{$grp}_v2 = $&tgroup"
end
let fother = flick - fsum
let tother = therm - tsum
echo "flicker_other_v2 = $&fother"
echo "thermal_other_v2 = $&tother"
.endc
.end
