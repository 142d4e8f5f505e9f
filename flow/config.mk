PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = giar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/giar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/giar_ctrl.sdc

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl

# The kit's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Decap cells placed after detailed routing break the rules, so the gaps get plain fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
