* Bench sources at the chip pins, each through its specified impedance
* Decks that include this define the supply source vdda_src and .param tclk,
* and their own options.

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
* One PWL period repeated from the quiet low phase, so that every edge keeps
* both of its corners as breakpoints. With PULSE the end-of-rise breakpoint
* was lost on some edges and one 2 ns step took in the whole rise and all the
* logic switching, where ngspice stops (design notes, Whole circuit).
vclk clk_src 0 pwl(0 0 100n 0 101n {vdd} {100n + tclk/2} {vdd} {101n + tclk/2} 0 {tclk} 0 r=0)
rclk clk_src CLK 50

* self-test selects held low
vtest test_src 0 0
rhold test_src HOLD 50
runit test_src UNIT 50
