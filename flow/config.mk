# trugate_ctrl on sky130hd

export DESIGN_NAME = trugate_ctrl
export PLATFORM = sky130hd

TRUGATE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
PDK_ROOT ?= /opt/pdk
LIB_HOME = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(TRUGATE_ROOT)/rtl/trugate_ctrl.sv
export SDC_FILE = $(TRUGATE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and time both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_HOME)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The core must span one met4 and one met5 strap of the platform grid.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

export NUM_CORES = 2

# write the worst slack of each corner beside the flow's own report
export POST_FINAL_REPORT_TCL = $(TRUGATE_ROOT)/flow/corner_slack.tcl
