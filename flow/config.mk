# kasor_search on sky130hd

KASOR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KASOR_ROOT := $(abspath $(KASOR_FLOW)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kasor_search
export DESIGN_NICKNAME = kasor_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(KASOR_ROOT)/rtl/kasor_search.sv
export SDC_FILE = $(KASOR_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The specification allows 1.71 to 1.89 V and -20 to 85 C. The kit has no ss Liberty between
# 1.60 V and 1.76 V, so we time the slow corner at 1.60 V, 100 C, which is below and beyond the
# range and slower than ss_n40C_1v60 at the light loads of this block. The fast corner is
# ff_n40C_1v95, the kit's fastest view, which lies above and below the range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The final report's metrics get the worst slack of each corner beside the worst of both
export POST_FINAL_REPORT_TCL = $(KASOR_FLOW)/corner_slack.tcl

# Floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 65.28

export NUM_CORES := $(shell nproc)
