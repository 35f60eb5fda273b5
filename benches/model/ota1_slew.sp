ota1 slew under the integration-phase load

* Cs1 bottom plates step by 1.6 V differential, so the output moves by
* 0.8 V, more than any step of the first integrator in operation (0.5 V at
* most). The largest slope of the differential output is the slew figure.

.param vsum=0.85
.param vcm=0.6
.param vstep=1.6

Vdd vdd_pin 0 {vdd}
Rdd vdd_pin vdda 1
Vcm vcm_pin 0 {vcm}
Rcm vcm_pin vcm 100
Ccm vcm 0 10p
Ibn vdda ibn 5u
Rbn vdda ibn 10meg
Cbn ibn 0 2p

* CMFB switches held in the integration phase
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0

.nodeset v(cms)=0.3 v(cmg)=0.3 v(ibn)=0.3 v(outp)=0.6 v(outn)=0.6
.nodeset v(sump)={vsum} v(sumn)={vsum} v(xdut.fp)=0.65 v(xdut.fn)=0.65 v(xdut.pg)=0.6

Xdut vdda 0 sump sumn outp outn vcm ibn cms cms p1 p1b p2 p2b ota1

* integrator load as in ota1_loop, with the Cs1 bottom plates driven
Vdacp dacp 0 pwl(0 0.6 20n 0.6 21n {0.6 - vstep/2})
Vdacn dacn 0 pwl(0 0.6 20n 0.6 21n {0.6 + vstep/2})
Rtp sump topp 300
Cs1p topp dacp 2p
Rtn sumn topn 300
Cs1n topn dacn 2p
Cip outp sumn 4p
Cin outn sump 4p
Cpp sump 0 0.2p
Cpn sumn 0 0.2p
Cwp outp 0 0.1p
Cwn outn 0 0.1p
Rs2p outp s2p 300
Cs2p s2p 0 0.25p
Rs2n outn s2n 300
Cs2n s2n 0 0.25p

* DC paths, open over the transient: the summing nodes float as in P2
Vsum vsum_pin 0 {vsum}
Lsp vsum_pin sump 1e12
Lsn vsum_pin sumn 1e12
Bcm cms_dc 0 V = v(ibn) + (v(outp) + v(outn))/2 - v(vcm)
Lcm cms_dc cms 1e12

.option reltol=1e-4
.control
save v(outp) v(outn)
tran 0.2n 620n
let vod = v(outp) - v(outn)
let last = length(vod) - 1
let step_v = vod[last] - vod[0]
set wr_singlescale
set wr_vecnames
wrdata ota1_slew.dat vod
echo "step_v = $&step_v"
.endc
.end
