# ORFS design configuration of the self-test controller (flow/run_flow.py runs it)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = katmar_bist
# the environment's PDK names another kit
export PLATFORM = ihp-sg13g2

export KATMAR_RTL ?= $(abspath $(FLOW_DIR)/../rtl/katmar_bist.sv)
export VERILOG_FILES = $(KATMAR_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# timing: both Liberty corners in every session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# clock tree: Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# no decaps: fill comes after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of each corner after routing
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
