* Bench sources at the chip pins, each through its specified impedance
* Decks that include this define the supply source vdda_src and .param tclk.

* Tight truncation error and tolerance: with the defaults ngspice stops on some
* clock edges with a timestep failure (see the design notes).
.option trtol=1 reltol=1e-4

rdda vdda_src VDDA 1
rssa VSSA 0 1

* references, 100 ohm and 10 pF at each pin
vrefp refp_src 0 0.85
rrefp refp_src VREFP 100
crefp VREFP 0 10p
vrefn refn_src 0 0.35
rrefn refn_src VREFN 100
crefn VREFN 0 10p
vcm cm_src 0 0.6
rcm cm_src VCM 100
ccm VCM 0 10p

* bias current into the chip, 10 Mohm and 2 pF
ibias 0 IBIAS 5u
ribias IBIAS 0 10meg
cibias IBIAS 0 2p

* clock through 50 ohm with 1 ns edges, first rising edge at 100 ns
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src CLK 50

* self-test selects held low
vtest test_src 0 0
rhold test_src HOLD 50
runit test_src UNIT 50
