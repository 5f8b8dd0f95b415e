FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = wiltherm_ctrl
export DESIGN_NICKNAME = wiltherm_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ROOT_DIR)/rtl/wiltherm_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

export NUM_CORES = 2

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Every corner that the final report times is also repaired
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired with room for the 5% derate of the final report
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, which slows the detailed router
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filling follows detailed routing here, so the platform's decap cells are left out of the list
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# FINAL REPORT
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_timing.tcl
