# pll_ctrl on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/pll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export IO_CONSTRAINTS = $(FLOW_DIR)/io.tcl
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# Timing at both extremes
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Clock tree
# The kit's Liberty allows a fanout of 8, the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree with the SDC read again, since the port budgets change with the
# propagated clock. SDC_FILE is unset in that step, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export PLL_CTRL_SDC = $(SDC_FILE)

# Routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
