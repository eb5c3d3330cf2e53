# Wake sequencer ORFS config

# The flow script copies this file, the SDC, the RTL and its Tcl hooks into one folder.
WAKE_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME = miyo_wake
export DESIGN_NICKNAME = miyo_wake
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(WAKE_DIR)/miyo_wake.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(WAKE_DIR)/constraint.sdc

# The CTS stage erases SDC_FILE, so the POST_CTS_TCL hook reads the SDC under this name.
export WAKE_SDC_FILE = $(WAKE_DIR)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# A core 42 um wide left the stock grid's TopMetal straps no room (PDN-0185), so the
# core is 65 um square and the cells fill about a tenth of it.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(WAKE_DIR)/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaf clusters stay at 8 and the
# root gets a buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets move with the tree, so timing is repaired after the hook has read the SDC again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WAKE_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(WAKE_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(WAKE_DIR)/fill.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
