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
# The specification's range is 1.71 to 1.89 V and -20 to 85 C. The kit's ss views nearest below it
# are at 1.60 V, and we take ss_100C_1v60 because it is slower than ss_n40C_1v60 at the light loads
# of this block. ff_n40C_1v95 is the kit's fastest view, above the supply range and below the
# temperature range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

$(foreach liberty,$(SLOW_LIB_FILES) $(FAST_LIB_FILES),$(if $(wildcard $(liberty)),,$(error $(liberty) is missing)))

# Adds the worst slack of each corner to the final report's metrics
export POST_FINAL_REPORT_TCL = $(KASOR_FLOW)/corner_slack.tcl

# Floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 5.52 5.44 94.3 95.2

# One thread, as each sign-off run has one core: the block is small, and on 8 threads the flow took
# 8.4 CPU-minutes against 4.6 on one, with the same routed result and slacks
export NUM_CORES := 1
