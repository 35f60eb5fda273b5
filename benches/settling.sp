JACMOD first integrator settling, full-scale step against the opposite DAC level

* The whole loop after the first integrator is in place (second integrator,
* comparator, decision logic), so the DAC drive and the loads are the
* circuit's. The input sits at -FS, so with BIT at 0 every P2 feeds -FS
* back and the first integrator holds still at zero. The second integrator
* then climbs by 0.25 V a clock, so it is preset to -0.7 V differential and
* is still near -0.2 V at the decision of clock 2. The input moves to +FS
* during P2 of clock 1, and clock 2 carries a step of 0.5 (FS + FS) = 0.5 V
* differential at the first integrator's output.

.param tclk = 1953.125n
.param tswitch = {100n + 1.75*tclk}
vdda vdda_src 0 {vdd}

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include sources.spice

* input, 1 kohm a side
vinp inp_src 0 pwl(0 0.35 {tswitch} 0.35 {tswitch + 10n} 0.85)
rinp inp_src VINP 1k
vinn inn_src 0 pwl(0 0.85 {tswitch} 0.85 {tswitch + 10n} 0.35)
rinn inn_src VINN 1k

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

* reset while P1 is low, decide as P1 rises
xcmp VDDA VSSA OUT2P OUT2N P1B CMPP CMPN IB_CMP comparator

.ic v(xint1.sump)=0.85 v(xint1.sumn)=0.85 v(xint2.sump)=0.85 v(xint2.sumn)=0.85
* BIT starts at 0: a latch left half-way by the operating point feeds a
* half DAC level in the P2 before the first edge, which moved the first
* integrator by 0.2 V at slow
.ic v(out1p)=0.6 v(out1n)=0.6 v(out2p)=0.25 v(out2n)=0.95 v(bit)=0

* Tight truncation error and tolerance: with the defaults ngspice stops on some
* clock edges with a timestep failure (see the design notes).
.option trtol=1 reltol=1e-4
.option method=gear
.control
save v(p2) v(out1p) v(out1n) v(bit) v(vdda_src) v(xint1.sump) v(xint1.sumn)
+ v(vinp) v(vinn) v(vrefp) v(vrefn)
tran 2n 6.1u
let half = v(vdda_src)[0] / 2
let from = 100n + 2.4 * 1953.125n
meas tran tp2r when v(p2)=$&half rise=1 from=$&from
meas tran tp2f when v(p2)=$&half fall=1 from=$&from
if (tp2r < from) or (tp2f < tp2r + 100n)
  echo "settling: the P2 edges of clock 2 were not found"
  quit 1
end
meas tran bit_p2 find v(bit) at=$&tp2r
if bit_p2 > half
  echo "settling: BIT is 1 in clock 2, so the DAC level is not -FS"
  quit 1
end
let vd = v(out1p) - v(out1n)
let tend = tp2f - 5n
meas tran vstart find vd at=$&tp2r
meas tran vfinal find vd at=$&tend
let step_v = vfinal - vstart
if abs(step_v - 0.5) > 0.1
  echo "settling: the step is not the 0.5 V of FS against -FS"
  quit 1
end
let err = abs(vd - vfinal)
let tol = 1e-3 * abs(step_v)
meas tran tlast when err=$&tol fall=last from=$&tp2r to=$&tend
if (tlast < tp2r)
  echo "settling: the output never came within 0.1%"
  quit 1
end
let settle_ns = (tlast - tp2r) * 1e9

* static error against the ideal step Cs1/Ci1 (input - DAC), with the DAC at
* -FS and Cs1/Ci1 = 0.5 by construction of the units
let vin_d = v(vinp) - v(vinn)
let vref_d = v(vrefp) - v(vrefn)
meas tran vin_p2 find vin_d at=$&tend
meas tran vref_p2 find vref_d at=$&tend
let ideal_v = 0.5 * (vin_p2 + vref_p2)
let static_error_pct = 100 * (step_v - ideal_v) / ideal_v

* top-plate charge injection: the summing-node common mode steps when the
* top-plate switches open at the end of P2
let sum_cm = (v(xint1.sump) + v(xint1.sumn)) / 2
let tbefore = tp2f - 5n
let tafter = tp2f + 30n
meas tran sum_before find sum_cm at=$&tbefore
meas tran sum_after find sum_cm at=$&tafter
let injection_step_mv = 1e3 * (sum_after - sum_before)
let sum_cm_end_p2_v = sum_before
print step_v settle_ns static_error_pct injection_step_mv sum_cm_end_p2_v
.endc
.end
