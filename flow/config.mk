# OpenROAD-flow-scripts configuration of the test-mode logic (jacmod_test)
export DESIGN_NAME     = jacmod_test
export DESIGN_NICKNAME = jacmod_test
export PLATFORM        = ihp-sg13g2

JACMOD_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
JACMOD_ROOT := $(abspath $(JACMOD_FLOW)/..)

export VERILOG_FILES      = $(JACMOD_ROOT)/rtl/jacmod_test.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(JACMOD_FLOW)/jacmod_test.sdc

# repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The SDC is read again once the tree is built, so port delays follow the
# propagated clock. ORFS clears SDC_FILE by then, so it goes under our own name.
export JACMOD_SDC            = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL          = $(JACMOD_FLOW)/post_cts.tcl

# fixed die and density: about 150 cells, so a small core keeps the run short
export DIE_AREA      = 0 0 120 120
export CORE_AREA     = 20 20 100 100
export PLACE_DENSITY = 0.45

# Liberty limits fanout to 8, the clock tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The stock tracks miss the cell grid, and routing on the cell grid is much quicker.
export MAKE_TRACKS   = $(JACMOD_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(JACMOD_FLOW)/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
