# ORFS design configuration of the March C- controller on sky130hd
BIST_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BIST_ROOT := $(abspath $(BIST_FLOW_DIR)/../..)
BIST_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = jervale_bist
export DESIGN_NICKNAME = jervale_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(BIST_ROOT)/rtl/jervale_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BIST_FLOW_DIR)/jervale_bist.sdc
export BIST_SDC = $(BIST_FLOW_DIR)/jervale_bist.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair at both corners of the specification, slow -40 C and fast hot
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BIST_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(BIST_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.2

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BIST_FLOW_DIR)/post_cts.tcl
