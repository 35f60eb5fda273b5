JACMOD self-test: jacmod_test in d_cosim beside jacmod_core on transistors

* The circuit alone: python/jacmod/selftest.py adds the options and the
* transient, and runs it once more with the tight options if the loose run
* stops. The controller is the RTL compiled by Verilator (make cosim). TEST
* rises 3.75 clocks after the first clock edge, and the record ends seven
* clocks after the frame, so the frame decoder sees PASS held on SO.

.param tclk = 1953.125n
.param vin_diff = 0
vdda vdda_src 0 {vdd}
vvddd VDDD 0 {vddd}
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/jacmod_core.spice

* pin drive of the other benches; its HOLD and UNIT nets stay unconnected,
* because here the selects come from the controller
.include sources.spice

vinp inp_src 0 {0.6 + vin_diff/2}
rinp inp_src VINP 1k
vinn inn_src 0 {0.6 - vin_diff/2}
rinn inn_src VINN 1k

cdout DOUT 0 1p

xdut VDDA VSSA VINP VINN VREFP VREFN VCM IBIAS CLK SEL_HOLD SEL_UNIT DOUT jacmod_core

* TEST through 50 ohm with 1 ns edges, rising in a low phase
vtestmode testmode_src 0 pwl(0 0 {100n + 3.75*tclk} 0 {101n + 3.75*tclk} {vddd})
rtestmode testmode_src TEST 50

* controller and its bridges
abridge_in [CLK TEST DOUT] [clk_logic test_logic dout_logic] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n

actl [clk_logic test_logic dout_logic] [hold_logic unit_logic so_logic] controller
.model controller d_cosim simulation="$ROOT/build/cosim/jacmod_test.so" delay=0.3n

* The selects get the same 1 ns edges and 50 ohm as a bench pin. Sharper
* edges gain nothing, since the p2 latch in decision_logic is closed when
* they change, and every edge at a clock edge is a chance for a timestep stop.
abridge_out [hold_logic unit_logic so_logic] [hold_drive unit_drive so_drive] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n
rhold_drive hold_drive SEL_HOLD 50
runit_drive unit_drive SEL_UNIT 50
rso_drive so_drive SO 50
cso SO 0 1p

.ic v(xdut.xint1.sump)=0.85 v(xdut.xint1.sumn)=0.85 v(xdut.xint2.sump)=0.85 v(xdut.xint2.sumn)=0.85
.ic v(xdut.out1p)=0.6 v(xdut.out1n)=0.6 v(xdut.out2p)=0.6 v(xdut.out2n)=0.6

.end
