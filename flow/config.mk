# trip_ctrl through the stock ORFS flow on ihp-sg13g2; flow/run.sh is the way in

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = trip_ctrl
export PLATFORM = ihp-sg13g2

# Sources
export TRIP_CTRL_RTL ?= $(PROJECT_DIR)/rtl/trip_ctrl.sv
export VERILOG_FILES = $(TRIP_CTRL_RTL)
export SDC_FILE = $(FLOW_DIR)/trip_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# No decaps among the fillers: with them the routed block was not clean on this kit
# (signoff help closing, ihp-sg13g2).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
