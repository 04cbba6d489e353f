# ctrl on asap7
export CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM        = asap7
export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(CTRL_FLOW_DIR)/../rtl/*.sv))
export SDC_FILE           = $(CTRL_FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the SDC is passed again under its own name
export CTRL_SDC           = $(CTRL_FLOW_DIR)/constraint.sdc

# Corners
# The platform defaults to the fast corner. Synthesis maps at the slow one, and repair sees both.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.65

# Timing repair
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CTRL_FLOW_DIR)/post_cts.tcl
