# tcam_seq on ihp-sg13g2, always on

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
REPO_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = tcam_seq
export DESIGN_NICKNAME = tcam_seq

include $(FLOW_DIR)/common.mk

export SDC_FILE = $(FLOW_DIR)/seq.sdc
export TCAM_SDC = $(FLOW_DIR)/seq.sdc
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Floorplan and placement
# The platform's grid needs a core over 54 um wide for its TopMetal1 straps, far more
# than the block's cells.
export DIE_AREA      = 0 0 96 96
export CORE_AREA     = 17.5 17.5 78.5 78.5
export PLACE_DENSITY = 0.50

# Buffer no port. Every cell of this block leaks through the sleep, and the inputs
# from the core float while VDDL is off and must reach nothing but the isolation
# gates, so isolation.tcl also keeps the resizer off their nets.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/isolation.tcl
