# ORFS design configuration for the calibration logic; flow/flow.py sets WORK_HOME under build/
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = dpa_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)../rtl/dpa_cal.sv
export SDC_FILE      = $(FLOW_DIR)dpa_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# both Liberty corners, so the flow repairs setup at slow and hold at fast
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The flow repairs timing after the tree in post_cts.tcl, with the SDC read again so that
# the clocks are propagated. ORFS unsets SDC_FILE by then, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export DPA_CAL_SDC = $(FLOW_DIR)dpa_cal.sdc

# Tracks on the cells' grid and a lighter layer adjustment, because the platform's tracks
# miss the cells' grid and slow the router down.
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells break M1.b in the kit's deck, so the rows are filled with plain fill cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
