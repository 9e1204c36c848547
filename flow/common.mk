# Settings shared by tcam_seq and tcam_core on ihp-sg13g2

export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(REPO_DIR)/rtl/$(DESIGN_NAME).sv
export SYNTH_HIERARCHICAL = 0

# Time both ends of the supply range
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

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

# Budgets between the two blocks, read by both constraint files
export TCAM_BUDGETS = $(FLOW_DIR)/budgets.tcl

# Routing grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill after routing with plain fillers only, because decap cells bring metal that
# the router never saw
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Per-corner timing and power summary
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
