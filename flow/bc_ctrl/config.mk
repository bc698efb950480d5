export PLATFORM    = asap7
export DESIGN_NAME = bc_ctrl

export FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(abspath $(FLOW_ROOT)/../..)

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/constraint.sdc

# the analog blocks are built of low-threshold devices, so the logic uses the same cells
export ASAP7_USE_VT = LVT

# synthesis at the slow corner, then every step times and repairs both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# repair margins in ps
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/corner_report.tcl
