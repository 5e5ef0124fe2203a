# Cruvia logic on the stock ORFS flow, platform ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = cruvia_logic
export DESIGN_NICKNAME = cruvia_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/cruvia_logic.sv \
                       $(PROJECT_DIR)/rtl/cruvia_decode.sv \
                       $(PROJECT_DIR)/rtl/cruvia_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair at both of the flow's corners. The slow and fast views are the platform's own,
# named here so that the corner list and its libraries sit together.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Fill without decaps: on the switched logic rail their leakage counts against the
# power-down current at fast and hot.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, lighter global routing adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

export NUM_CORES = 1

# The flow's `make lvs` fails as installed on this machine, so it is not run here.
