# pll_ctrl on asap7

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl

export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform defaults to its fast corner, so synthesis is set to the slow one here.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.40

# Cells are padded by two sites in global placement and one in detailed placement, because pin access
# over rows of abutting cells took about four minutes of CPU in global and detailed routing.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# routing
# Global routing used under 2% of M6 and M7, and leaving them out cut the router's first pass from 417 s
# to 358 s of CPU.
export MAX_ROUTING_LAYER = M5
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# repair
export HOLD_SLACK_MARGIN = 20
export SKIP_LAST_GASP = 1

# Nothing reads the per-stage metric reports, and they took about 40 s of CPU.
export SKIP_REPORT_METRICS = 1

# per-corner slack after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_timing.tcl
