FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_search.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export TRIM_SEARCH_SDC = $(FLOW_DIR)/constraint.sdc

# library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# clock tree
# liberty's fanout limit of 8 holds on the clock nets too: leaves take 8 sinks at most, and a
# buffer every 50 um keeps the root within it, where 100 um left it driving 16
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# timing repair
# port budgets count from the built tree, so repair waits until the constraints are read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing
# the platform's tracks miss the cells' grid, so tracks on that grid replace them
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# rule deck
export KLAYOUT_DRC_FILE = $(PLATFORM_DIR)/drc/sg13g2_maximal.lydrc
