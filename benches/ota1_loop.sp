ota1 loop gain under the integration-phase load

.param vsum=0.85
.param vcm=0.6

* supplies and references
Vdd vdd_pin 0 {vdd}
Rdd vdd_pin vdda 1
Vcm vcm_pin 0 {vcm}
Rcm vcm_pin vcm 100
Ccm vcm 0 10p
Ibn vdda ibn 5u
Rbn vdda ibn 10meg
Cbn ibn 0 2p

* CMFB switches held in the integration phase (P2 closed)
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0

* start the DC servo near its answer, or Newton can land on a dead state
.nodeset v(cms)=0.3 v(cmg)=0.3 v(ibn)=0.3 v(outp)=0.6 v(outn)=0.6
.nodeset v(sump)={vsum} v(sumn)={vsum} v(xdut.fp)=0.65 v(xdut.fn)=0.65 v(xdut.pg)=0.6

Xdut vdda 0 inp inn outp outn vcm ibn cms cmg p1 p1b p2 p2b ota1

* integration-phase load as in integrator1: the four input units with their
* top plates on the summing nodes and bottom plates on the DAC level, Ci1 as
* its eight cap_cmim a side, and branch2 with its sampling switches open
Vrefp vrefp 0 0.85
Vrefn vrefn 0 0.35
Vlo lo 0 0
Vhi hi 0 {vdd}
xunit0 vdda 0 vcm vcm vcm vrefp vrefn vrefp sump sumn p1 p1b p2 p2b lo hi lo hi hi lo lo hi input_unit
xunit1 vdda 0 vcm vcm vcm vrefp vrefn vrefp sump sumn p1 p1b p2 p2b lo hi lo hi hi lo lo hi input_unit
xunit2 vdda 0 vcm vcm vcm vrefp vrefn vrefp sump sumn p1 p1b p2 p2b lo hi lo hi hi lo lo hi input_unit
xunit3 vdda 0 vcm vcm vcm vrefp vrefn vrefp sump sumn p1 p1b p2 p2b lo hi lo hi hi lo lo hi input_unit

xcip1 sumn outp cap_cmim w=18.2u l=18.2u m=1
xcip2 sumn outp cap_cmim w=18.2u l=18.2u m=1
xcip3 sumn outp cap_cmim w=18.2u l=18.2u m=1
xcip4 sumn outp cap_cmim w=18.2u l=18.2u m=1
xcip5 sumn outp cap_cmim w=18.2u l=18.2u m=1
xcip6 sumn outp cap_cmim w=18.2u l=18.2u m=1
xcip7 sumn outp cap_cmim w=18.2u l=18.2u m=1
xcip8 sumn outp cap_cmim w=18.2u l=18.2u m=1
xcin1 sump outn cap_cmim w=18.2u l=18.2u m=1
xcin2 sump outn cap_cmim w=18.2u l=18.2u m=1
xcin3 sump outn cap_cmim w=18.2u l=18.2u m=1
xcin4 sump outn cap_cmim w=18.2u l=18.2u m=1
xcin5 sump outn cap_cmim w=18.2u l=18.2u m=1
xcin6 sump outn cap_cmim w=18.2u l=18.2u m=1
xcin7 sump outn cap_cmim w=18.2u l=18.2u m=1
xcin8 sump outn cap_cmim w=18.2u l=18.2u m=1

* branch2 samples the first integrator in P1 (P1D), so its input switches are
* open here; its summing nodes are those of ota2, held at VCMI
xbranch vdda 0 outp outn vrefp vrefn vrefp vrefp vrefp p1 p1b p2 p2b lo hi hi lo lo hi branch2

* summing-node and output routing, estimated as in integrator1
Cwsp sump 0 40f
Cwsn sumn 0 40f
Cwop outp 0 30f
Cwon outn 0 30f

* DC servo, the one ideal element of the bench. The switched circuit sets
* the DC points only over many clocks, and an AC sweep has no clocks, so
* these sources reach the circuit through 1e12 H and are open at every
* frequency of the sweep. They hold the summing nodes at vsum, split so
* that the outputs stay balanced (an input offset from mismatch would
* otherwise drive them to the rails), and CMS where the switched-capacitor
* CMFB settles (OUT - CMS = VCM - VBN).
Vsum vsum_pin 0 {vsum}
Bsp sum_dc_p 0 V = v(vsum_pin) + 0.5*(v(outn) - v(outp))
Bsn sum_dc_n 0 V = v(vsum_pin) - 0.5*(v(outn) - v(outp))
Lsp sum_dc_p sump 1e12
Lsn sum_dc_n sumn 1e12
Bcm cms_dc 0 V = v(ibn) + (v(outp) + v(outn))/2 - v(vcm)
Lcm cms_dc cms 1e12

* loop probes: differential at the OTA inputs, common mode between CMS and CMG
Vprp inp sump dc 0 ac 0
Vprn inn sumn dc 0 ac 0
Iprp 0 inp dc 0 ac 0
Iprn 0 inn dc 0 ac 0
Vpc cmg cms dc 0 ac 0
Ipc 0 cmg dc 0 ac 0

.control
op
let out_cm = (v(outp) + v(outn))/2
let sum_cm = (v(sump) + v(sumn))/2
let idd = -i(vdd)
let vos = 1e3*(v(inp) - v(inn))
let bad = abs(out_cm - 0.6) gt 0.05 or abs(sum_cm - v(vsum_pin)) gt 0.01

* differential loop, Middlebrook double injection
alter vprp acmag=0.5
alter vprn acmag=-0.5
ac dec 20 10 1g
let tv = -(v(sump) - v(sumn))/(v(inp) - v(inn))
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let dcg = db(gain[0])
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=-1
ac dec 20 10 1g
let ia = (i(vprp) - i(vprn))/2
let ti = ia/(1 - ia)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = 0
let pm = 0
meas ac ugf when tdb=0 fall=1
meas ac pm find tph when tdb=0 fall=1
set wr_singlescale
set wr_vecnames
wrdata ota1_loop_gain.dat tdb tph
alter iprp acmag=0
alter iprn acmag=0

* common-mode loop
alter vpc acmag=1
ac dec 20 10 1g
let tvc = -v(cms)/v(cmg)
alter vpc acmag=0
alter ipc acmag=1
ac dec 20 10 1g
let iac = i(vpc)
let tic = iac/(1 - iac)
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
let ugfc = 0
let pmc = 0
meas ac ugfc when tcdb=0 fall=1
meas ac pmc find tcph when tcdb=0 fall=1
wrdata ota1_loop_cm_gain.dat tcdb tcph
* The output common mode reaches the summing nodes through Ci1 and the tail
* current through its output conductance, a positive loop around the output
* stage. The common-mode loop gain at 1 kHz is what holds it down.
let cm_lf = 0
meas ac cm_lf find tcdb at=1k

* sign at DC: a cross-coupled pair that overcompensates the load gds turns the
* first-stage conductance negative and flips the gain, while its magnitude
* still reads high
alter ipc acmag=0
alter vprp acmag=0.5
alter vprn acmag=-0.5
ac lin 1 0.01 0.01
* The pair is read through its gain, not a device's gm, because the
* extracted netlist splits M1 into fingers with other names. FP is M1's
* drain, so a positive conductance gives a negative first-stage gain.
let a1 = real((v(xdut.fp) - v(xdut.fn))/(v(inp) - v(inn)))
let a2 = real((v(outp) - v(outn))/(v(inp) - v(inn)))
alter vprp acmag=0
alter vprn acmag=0
let a1db = 0
if a1 < 0
  let a1db = db(-a1)
end
if a2 <= 0 or real(ac2.t[0]) <= 0
  echo "ota1_loop: the low-frequency gain has the wrong sign"
  quit 1
end
if a1 >= 0
  echo "ota1_loop: the first-stage DC conductance is negative"
  quit 1
end

* The phase at crossover is folded into (-360, 0]. Unwrapping from the low end
* is unreliable here because the broken common-mode loop has a sharp
* resonance near 100 kHz (see the design notes).
let dcgain = ac1.dcg
let pmd = 180 + ac2.pm - 360*ceil(ac2.pm/360)
let pmcm = 180 + ac4.pmc - 360*ceil(ac4.pmc/360)
if ac2.ugf = 0
  let pmd = 0
end
if ac4.ugfc = 0
  let pmcm = 0
end
* an operating point off its mark (failed convergence) passes nothing
if op1.bad
  let pmd = 0
  let pmcm = 0
  let dcgain = 0
end
let ugmhz = ac2.ugf/1e6
let ugcmhz = ac4.ugfc/1e6
let cmlf = ac4.cm_lf
if op1.bad
  let cmlf = 0
end
let ocm = op1.out_cm
let scm = op1.sum_cm
let iua = op1.idd*1e6
echo "dc_gain_db = $&dcgain"
echo "phase_margin_deg = $&pmd"
echo "cm_phase_margin_deg = $&pmcm"
echo "unity_gain_mhz = $&ugmhz"
echo "cm_unity_gain_mhz = $&ugcmhz"
echo "cm_loop_gain_1khz_db = $&cmlf"
echo "out_cm_v = $&ocm"
echo "sum_cm_v = $&scm"
echo "supply_ua = $&iua"
echo "first_stage_gain_db = $&a1db"
let osmv = op1.vos
echo "input_offset_mv = $&osmv"
.endc
.end
