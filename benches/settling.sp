JACMOD first integrator settling, full-scale step against the opposite DAC level

* The comparator outputs are held so that BIT stays 0 and every P2 feeds
* -FS back. The input sits at -FS for seven clocks, so the integrator holds
* still, then moves to +FS during P2 of clock 6. Clock 7 then carries a step
* of 0.5 (FS + FS) = 0.5 V differential at the output.

.param tclk = 1953.125n
.param tswitch = {100n + 6.75*tclk}
vdda vdda_src 0 {vdd}

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include sources.spice

* input, 1 kohm a side
vinp inp_src 0 pwl(0 0.35 {tswitch} 0.35 {tswitch + 10n} 0.85)
rinp inp_src VINP 1k
vinn inn_src 0 pwl(0 0.85 {tswitch} 0.85 {tswitch + 10n} 0.35)
rinn inn_src VINN 1k

* comparator outputs as after a negative decision
vcmpn cmpn_src 0 {vdd}
rcmpn cmpn_src CMPN 1k
rcmpp CMPP 0 1k

xphase VDDA VSSA CLK P1 P1B P2 P2B P1D P1DB P2D P2DB phase_gen
xbias VDDA VSSA IBIAS IB_OTA1 IB_OTA2 IB_CMP bias
xlogic VDDA VSSA CMPP CMPN P1 P2 P1D P2D HOLD UNIT BIT DOUT
+ SIN SINB SCM SCMB DP DPB DN DNB SIN0 SIN0B SCM0 SCM0B SP0 SP0B SN0 SN0B decision_logic
xint1 VDDA VSSA VINP VINN VCM VREFP VREFN OUT1P OUT1N IB_OTA1
+ P1 P1B P2 P2B SIN SINB SCM SCMB DP DPB DN DNB
+ SIN0 SIN0B SCM0 SCM0B SP0 SP0B SN0 SN0B integrator1

* next stage as load
xint2 VDDA VSSA OUT1P OUT1N VCM VREFP VREFN OUT2P OUT2N IB_OTA2
+ P1 P1B P2 P2B P1D P1DB DP DPB DN DNB integrator2
ccmp_p OUT2P 0 20f
ccmp_n OUT2N 0 20f
rbias_cmp IB_CMP 0 100k

.ic v(xint1.sump)=0.85 v(xint1.sumn)=0.85 v(xint2.sump)=0.85 v(xint2.sumn)=0.85
.ic v(out1p)=0.6 v(out1n)=0.6 v(out2p)=0.6 v(out2n)=0.6

.option method=gear
.control
save v(p2) v(out1p) v(out1n) v(vdda_src)
tran 2n 16.04u
let half = v(vdda_src)[0] / 2
let from = 100n + 7.4 * 1953.125n
meas tran tp2r when v(p2)=$&half rise=1 from=$&from
meas tran tp2f when v(p2)=$&half fall=1 from=$&from
if (tp2r < from) or (tp2f < tp2r + 100n)
  echo "settling: the P2 edges of clock 7 were not found"
  quit 1
end
let vd = v(out1p) - v(out1n)
let tend = tp2f - 5n
meas tran vstart find vd at=$&tp2r
meas tran vfinal find vd at=$&tend
let step_v = vfinal - vstart
let err = abs(vd - vfinal)
let tol = 1e-3 * abs(step_v)
meas tran tlast when err=$&tol fall=last from=$&tp2r to=$&tend
if (tlast < tp2r)
  echo "settling: the output never came within 0.1%"
  quit 1
end
let settle_ns = (tlast - tp2r) * 1e9
print step_v settle_ns
.endc
.end
