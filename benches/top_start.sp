JACMOD as delivered: the gate-level test logic leaves reset and holds the input units at VCM

* jacmod with every pin driven as in the top bench. TEST rises in the low
* phase after the first clock edge. The logic must raise HOLD after the third
* rising edge after that, and the decision logic must turn the input units
* from VINP and VINN to VCM in the P1 of the fourth, with UNIT and SO low.

.param tclk = 1953.125n
.param vin_diff = 0.125
vdda vdda_src 0 {vdd}
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/jacmod_core.spice
.include ../spice/jacmod_test.spice
.include ../spice/jacmod.spice

* pin drive of the other benches; its HOLD and UNIT nets stay unconnected,
* because here the selects come from the logic inside jacmod
.include sources.spice

vvddd vddd_src 0 {vddd}
rddd vddd_src VDDD 1
rssd VSSD 0 1

vinp inp_src 0 {0.6 + vin_diff/2}
rinp inp_src VINP 1k
vinn inn_src 0 {0.6 - vin_diff/2}
rinn inn_src VINN 1k

vtestmode testmode_src 0 pwl(0 0 {100n + 0.75*tclk} 0 {101n + 0.75*tclk} {vddd})
rtestmode testmode_src TEST 50

cdout DOUT 0 1p
cso SO 0 1p

xdut VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN VCM IBIAS CLK TEST DOUT SO jacmod

.ic v(xdut.xcore.xint1.sump)=0.85 v(xdut.xcore.xint1.sumn)=0.85
.ic v(xdut.xcore.xint2.sump)=0.85 v(xdut.xcore.xint2.sumn)=0.85
.ic v(xdut.xcore.out1p)=0.6 v(xdut.xcore.out1n)=0.6 v(xdut.xcore.out2p)=0.6 v(xdut.xcore.out2n)=0.6

* the options of the whole-circuit runs (design notes, Whole circuit)
.option trtol=1 reltol=1e-4

.control
save v(CLK) v(TEST) v(SO) v(VDDD) v(xdut.hold) v(xdut.unit) v(xdut.xcore.sin) v(xdut.xcore.scm)
tran 10n 8.4u
if time[length(time) - 1] < 8.39u
  echo "top_start: the transient stopped early"
  quit 1
end

let tclk = 1953.125n
let half = 0.5 * v(VDDD)[length(time) - 1]
let ttest = 100n + 0.75 * tclk
let tfourth = 100n + 4 * tclk
let tend = 8.4u

* rising edges are counted from the first one after TEST rises (100 ns + tclk);
* a missing event leaves its sentinel
let hold_rise = -1
let scm_rise = -1
meas tran hold_rise when v(xdut.hold)=$&half rise=1
meas tran scm_rise when v(xdut.xcore.scm)=$&half rise=1
if hold_rise < $&ttest or scm_rise < hold_rise
  echo "top_start: HOLD or SCM never rose after TEST"
  quit 1
end
let hold_edge = floor((hold_rise - 100n) / tclk)
let hold_delay_ns = 1e9 * (hold_rise - 100n - hold_edge * tclk)
let scm_edge = floor((scm_rise - 100n) / tclk)

meas tran sin_after max v(xdut.xcore.sin) from=$&tfourth to=$&tend
meas tran unit_max max v(xdut.unit)
meas tran so_max max v(SO)
let sin_after_mv = 1000 * sin_after
let unit_max_mv = 1000 * unit_max
let so_max_mv = 1000 * so_max

echo "hold_edge = $&hold_edge"
echo "hold_delay_ns = $&hold_delay_ns"
echo "scm_edge = $&scm_edge"
echo "sin_after_mv = $&sin_after_mv"
echo "unit_max_mv = $&unit_max_mv"
echo "so_max_mv = $&so_max_mv"
.endc
.end
