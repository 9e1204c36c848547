# tcam_core on ihp-sg13g2, on the switched supply

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
REPO_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = tcam_core
export DESIGN_NICKNAME = tcam_core

include $(FLOW_DIR)/common.mk

export SDC_FILE = $(FLOW_DIR)/core.sdc
export TCAM_SDC = $(FLOW_DIR)/core.sdc

# Map for half the 200 MHz period, because the data launched on the falling edge is
# loaded from the rising-edge registers half a period earlier
export ABC_CLOCK_PERIOD_IN_PS = 1250

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
