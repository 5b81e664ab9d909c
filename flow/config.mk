# tx_ctrl on the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = tx_ctrl
export DESIGN_NICKNAME = tx_ctrl
export PLATFORM = ihp-sg13g2

# Take the transmitter's sources only, because the receiver's logic is not part of tx_ctrl
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/tx_*.sv))
export SDC_FILE = $(FLOW_DIR)/tx_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
# tx_deemph's split table is a 1024 x 5 ROM of constants, which maps to gates
export SYNTH_MEMORY_MAX_BITS = 5120

# The SDC sources its hand-off file from here, and POST_CTS_TCL sources the SDC
# again after the tree, when SDC_FILE is no longer set.
export TAHVEN_FLOW_DIR = $(FLOW_DIR)
export TAHVEN_SDC = $(SDC_FILE)

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.08
export TNS_END_PERCENT = 100

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing and fill
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# The platform's decap fillers break rule M1.b of the kit's DRC deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7
