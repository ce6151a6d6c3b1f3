# vco_cal through the stock flow on IHP SG13G2
VCO_CAL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = vco_cal
export DESIGN_NICKNAME = vco_cal
export PLATFORM = ihp-sg13g2

# sources and constraints
export VERILOG_FILES = $(abspath $(VCO_CAL_FLOW)/../rtl/vco_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(VCO_CAL_FLOW)/vco_cal.sdc

# The flow erases SDC_FILE before the clock tree stage, so the hook after it
# finds the constraints under a name of our own.
export VCO_CAL_SDC = $(VCO_CAL_FLOW)/vco_cal.sdc

# Synthesis would take the first period in the SDC (clk, 25 ns) as its target.
# The div domain at 375 MHz is the one that needs the speed.
export ABC_CLOCK_PERIOD_IN_PS = 2666

# both library corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1

# The rows' power straps end in via stacks under the ring on the left and
# right edges, and a clock pin there held the router up for some fifteen extra
# iterations. Pins go on the top and bottom edges only.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export MAKE_TRACKS = $(VCO_CAL_FLOW)/make_tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(VCO_CAL_FLOW)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(VCO_CAL_FLOW)/fastroute.tcl

# No decap cells in the fill, which comes after detailed routing. On this
# kit they are clean only when placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
