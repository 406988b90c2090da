# ==============================================================================
# config.mk : control logic in the stock ASAP7 flow
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM        = asap7
export DESIGN_NAME     = phasemult_ctrl
export DESIGN_NICKNAME = phasemult_ctrl

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------
# Every file in rtl/ is read, packages first, so that new modules need no edit
# here.

RTL_FILES     := $(sort $(wildcard $(RTL_DIR)/*.sv))
export VERILOG_FILES      = $(filter %_pkg.sv,$(RTL_FILES)) $(filter-out %_pkg.sv,$(RTL_FILES))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Synthesis maps on the slow library. Repair and the final timing see both
# ends, so hold is fixed at the fast corner and setup at the slow one.

export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60

# ------------------------------------------------------------------------------
# Repair and reports
# ------------------------------------------------------------------------------
# Hold is repaired to 20 ps, so the slack lost to the routed parasitics leaves
# it positive at the fast corner.

export HOLD_SLACK_MARGIN     = 20
export SETUP_SLACK_MARGIN    = 0
export SKIP_LAST_GASP        = 1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# The block routes clean in four passes. Ten passes at most keep a layout that
# cannot be cleaned from running the default 64, and its violations are still
# counted.
export DETAILED_ROUTE_END_ITERATION = 10
