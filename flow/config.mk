HUEDS_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HUEDS_ROOT := $(abspath $(HUEDS_FLOW)/..)

export PLATFORM     = asap7
export DESIGN_NAME  = hueds_ctrl
export DESIGN_NICKNAME = hueds

export VERILOG_FILES = $(addprefix $(HUEDS_ROOT)/,$(shell cat $(HUEDS_ROOT)/rtl/files.f))
export SDC_FILE      = $(HUEDS_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps to the slow library. Timing and repair see the slow and the fast library together.
export CORNER   = WC
export CORNERS  = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# REPORTS
# The stock final report gives the worst slack over both corners. This adds each corner's,
# check_setup and the unconstrained paths.
export POST_FINAL_REPORT_TCL = $(HUEDS_FLOW)/final_report.tcl

# typical library, for the power report after the flow alone
export TYPICAL_LIB_FILES = $(TC_NLDM_LIB_FILES)
