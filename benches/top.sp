JACMOD as delivered: jacmod with the gate-level test logic, the first clock edge with TEST low

* Every pin is driven as the other whole-circuit benches drive it, and TEST
* stays low, which holds the logic cleared. The run reads the whole netlist,
* finds the operating point and takes the first rising CLK edge through the
* root of the logic's clock tree. HOLD, UNIT and SO must stay low.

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

vtestmode testmode_src 0 0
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
save v(CLK) v(SO) v(VDDD) v(xdut.hold) v(xdut.unit) v(xdut.xtest.clknet_0_clk) i(vvddd)
tran 10n 150n
if time[length(time) - 1] < 149.9n
  echo "top: the transient stopped early"
  quit 1
end

let supply = v(VDDD)[length(time) - 1]
let half = 0.5 * supply

* clock pin to the root of the logic's clock tree; the sentinel stays if either edge is missing
let clk_rise = -1
let root_rise = -1
meas tran clk_rise when v(CLK)=$&half rise=1
meas tran root_rise when v(xdut.xtest.clknet_0_clk)=$&half rise=1
if clk_rise < 0 or root_rise < clk_rise
  echo "top: the clock edge did not reach the logic"
  quit 1
end
let clock_root_ns = 1e9 * (root_rise - clk_rise)

meas tran hold_max max v(xdut.hold)
meas tran unit_max max v(xdut.unit)
meas tran so_max max v(SO)
let selects_max_mv = 1000 * max(hold_max, unit_max)
let so_max_mv = 1000 * so_max

* VDDD current before the clock edge, the logic held cleared
meas tran iddd avg i(vvddd) from=20n to=95n
let vddd_static_ua = -1e6 * iddd

echo "clock_root_ns = $&clock_root_ns"
echo "selects_max_mv = $&selects_max_mv"
echo "so_max_mv = $&so_max_mv"
echo "vddd_static_ua = $&vddd_static_ua"
.endc
.end
