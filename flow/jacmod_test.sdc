# jacmod_test: 512 kHz clock, CLK high in P1 and low in P2
set period 1953.125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# library units are ns and pF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk test dout}]
set_load 0.02 [get_ports {hold unit so}]

# DOUT leaves the decision logic a few ns after CLK falls
set_input_delay -clock clk -clock_fall -max 20 [get_ports dout]
set_input_delay -clock clk -clock_fall -min 0 [get_ports dout]

# HOLD and UNIT go to latches in the decision logic that close as CLK rises
set_output_delay -clock clk -max 20 [get_ports {hold unit}]
set_output_delay -clock clk -min 0 [get_ports {hold unit}]

# SO is launched as CLK falls and read by the tester as CLK rises
set_output_delay -clock clk -max 100 [get_ports so]
set_output_delay -clock clk -min 0 [get_ports so]

# TEST is asynchronous and only clears the release synchronizer, whose first
# stage may go metastable by design. Its delay is bounded, and it gets no
# removal check. The zero input delay only names the clock it is timed by.
set_input_delay -clock clk 0 [get_ports test]
set_max_delay 20 -from [get_ports test]
set_false_path -hold -from [get_ports test]
