export PLATFORM = asap7
export DESIGN_NAME = tayra_logic
export DESIGN_NICKNAME = tayra_logic

export FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_PROJECT)/rtl/*.sv))
export SDC_FILE = $(FLOW_PROJECT)/flow/constraint.sdc

# corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

export SKIP_LAST_GASP = 1
