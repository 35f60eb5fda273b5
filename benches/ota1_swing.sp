ota1 DC gain against differential output under the integration-phase load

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

.nodeset v(cms)=0.3 v(cmg)=0.3 v(ibn)=0.3 v(outp)=0.6 v(outn)=0.6
.nodeset v(sump)={vsum} v(sumn)={vsum} v(xdut.fp)=0.65 v(xdut.fn)=0.65 v(xdut.pg)=0.6

Xdut vdda 0 inp inn outp outn vcm ibn cms cmg p1 p1b p2 p2b ota1

Vref dac 0 0.6
Rtp sump topp 300
Cs1p topp dac 2p
Rtn sumn topn 300
Cs1n topn dac 2p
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

* DC servo: the summing nodes are split by the input that holds the
* differential output at the target, and CMS sits where the
* switched-capacitor CMFB would settle
Vtarget target 0 0
Bdiff sum_dc_p 0 V = {vsum} + 0.5*(v(target) - v(outp) + v(outn))
Bdifn sum_dc_n 0 V = {vsum} - 0.5*(v(target) - v(outp) + v(outn))
Rsp sum_dc_p sump 1
Rsn sum_dc_n sumn 1
Bcm cms_dc 0 V = v(ibn) + (v(outp) + v(outn))/2 - v(vcm)
Rcm_dc cms_dc cms 1
Vcmg cmg cms 0
Vprp inp sump 0
Vprn inn sumn 0

* the gain is a slope of microvolts at the input: tight tolerances keep
* the numerical noise out of it
.option reltol=1e-6 vntol=1e-9
.control
* Sweep outward from zero in both directions so that every point starts
* from its neighbour; a fresh operating point near +0.4 V a side at slow_cold
* does not converge. Gain is the slope of the DC transfer from the pair gates.
set wr_singlescale
set wr_vecnames
dc vtarget 0 0.85 0.01
let vod = v(outp) - v(outn)
let gain = db(deriv(vod)/deriv(v(inp) - v(inn)))
wrdata ota1_swing_pos.dat vod gain
dc vtarget 0 -0.85 -0.01
let vod = v(outp) - v(outn)
let gain = db(deriv(vod)/deriv(v(inp) - v(inn)))
wrdata ota1_swing_neg.dat vod gain

* a target the servo failed to reach gives no figure that could pass
let g0 = dc1.gain[0]
let gp350 = dc1.gain[70]
let gp400 = dc1.gain[80]
let gm350 = dc2.gain[70]
let gm400 = dc2.gain[80]
if abs(dc1.vod[70] - 0.7) gt 0.01
  let gp350 = 0
end
if abs(dc1.vod[80] - 0.8) gt 0.01
  let gp400 = 0
end
if abs(dc2.vod[70] + 0.7) gt 0.01
  let gm350 = 0
end
if abs(dc2.vod[80] + 0.8) gt 0.01
  let gm400 = 0
end
echo "gain_db_0 = $&g0"
echo "gain_db_p400 = $&gp400"
echo "gain_db_m400 = $&gm400"
echo "gain_db_p350 = $&gp350"
echo "gain_db_m350 = $&gm350"
.endc
.end
