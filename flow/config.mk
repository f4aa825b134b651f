FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = ulumap_health
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/ulumap_health_cutoffs.sv \
                       $(PROJECT_DIR)/rtl/ulumap_health.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# kit liberty, slow and fast
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# The flow unsets SDC_FILE before the tree is built, so the post-tree script finds the
# constraints under a name of its own.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export ULUMAP_SDC = $(SDC_FILE)

export HOLD_SLACK_MARGIN = 0.1

# Fillers go in after detailed routing, where the decap cells' Metal1 inside the cell can
# meet the routes, so only the plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
