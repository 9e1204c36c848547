# tcam_ctrl on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
REPO_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = tcam_ctrl
export DESIGN_NICKNAME = tcam_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(REPO_DIR)/rtl/tcam_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HIERARCHICAL = 0

# Map for half the period, because the data launched on the falling edge is loaded
# from the rising-edge registers half a period earlier
export ABC_CLOCK_PERIOD_IN_PS = 1250

# Time both ends of the supply range
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Repair margins
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# Clock tree and the repair after it
# Liberty limits every net to a fanout of 8, the clock too, so the leaf clusters
# and the root stay within it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TCAM_SDC = $(FLOW_DIR)/constraint.sdc

# Routing grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill after routing with plain fillers only, because decap cells bring metal that
# the router never saw
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Per-corner timing and power summary
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
