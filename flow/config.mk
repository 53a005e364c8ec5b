# vfc_counter on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = vfc_counter
export DESIGN_NICKNAME = vfc_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/vfc_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export COUNTER_SDC = $(SDC_FILE)

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Clock tree
# The Liberty fanout limit of 8 also binds the clock buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# Repair after the tree with the port delays measured on it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill before detailed routing, without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
