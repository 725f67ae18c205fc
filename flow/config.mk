# Controller in the OpenROAD flow

export DESIGN_NAME = incadc_ctrl
export DESIGN_NICKNAME = incadc_ctrl
export PLATFORM = ihp-sg13g2

export PROJECT_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(PROJECT_HOME)/rtl/incadc_ctrl.sv
export SDC_FILE = $(PROJECT_HOME)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Size the core for 40% utilization
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Time both corners and repair hold at each
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep clock tree leaves within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Align routing tracks with the cell grid
export MAKE_TRACKS = $(PROJECT_HOME)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_HOME)/flow/fastroute.tcl

# Fill without decaps, which break DRC once routed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report slack at each corner after the final extraction
export POST_FINAL_REPORT_TCL = $(PROJECT_HOME)/flow/corner_slack.tcl
