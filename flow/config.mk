# refosc_cal on the stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = refosc_cal
export DESIGN_NICKNAME = refosc_cal
export PLATFORM = ihp-sg13g2

# design and constraints
export VERILOG_FILES = $(PROJECT_DIR)/rtl/refosc_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The platform takes the synthesis period from the first -period in the SDC, which is a
# variable there, so the period of clk_div is given here instead.
export ABC_CLOCK_PERIOD_IN_PS = 24400

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# size the floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Liberty limits every net to a fanout of 8, the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 40
export CTS_BUF_DISTANCE = 100

# The port delays follow the built tree, so the repair after the tree runs in POST_CTS_TCL,
# which reads the constraints again first. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export REFOSC_SDC = $(SDC_FILE)

# route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
