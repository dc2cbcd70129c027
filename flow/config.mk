# trim_sar on sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = sky130hd
export NUM_CORES = 1

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_sar.sv
export SDC_FILE = $(PROJECT_DIR)/flow/trim_sar.sdc

# Repair both ends of the PVT range, not the typical library alone.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5

# Pad tie cells before every legalisation, because conb_1 beside some cells breaks npc.2.
export PRE_DETAIL_PLACE_TCL = $(PROJECT_DIR)/flow/tie_padding.tcl
export PRE_CTS_TCL = $(PROJECT_DIR)/flow/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_DIR)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/tie_padding.tcl
