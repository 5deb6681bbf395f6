FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = rivane_decode
export PLATFORM = ihp-sg13g2

# SOURCES
export VERILOG_FILES = $(PROJECT)/rtl/rivane_decode.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/rivane_decode.sdc

# CORNERS
# The flow repairs only the corners it is given, so both sign-off corners are loaded.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing is repaired in POST_CTS_TCL, once port budgets follow the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export DECODE_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Fill goes in after detailed routing, where the decap cells' Metal1 could meet routed wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
