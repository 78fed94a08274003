FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = voust_ctrl
export DESIGN_NICKNAME = voust_ctrl
export PLATFORM = ihp-sg13g2

# the default frontend (read_verilog) keeps each latch's clear as an $adlatch; slang's folds it
# into logic on D and the enable
export VERILOG_FILES = $(FLOW_DIR)/../rtl/voust_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export VOUST_CTRL_SDC = $(SDC_FILE)

# override: the platform's map, set after this file, has no latch with a clear
override export LATCH_MAP_FILE = $(FLOW_DIR)/cells_latch.v

# corners
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# floorplan on the site grid (0.48 by 3.78), wide enough for the platform's TopMetal straps
export DIE_AREA = 0 0 115.68 117.18
export CORE_AREA = 17.76 18.90 97.92 98.28
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree: the kit's fanout limit of 8 holds on clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, against constraints read again once it is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# fill before detailed routing; decaps left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

export NUM_CORES = 1

# no port buffers: the inputs come from the macro's pins and the outputs drive the timing block
# and decoder a few microns away, as the latches of the hand netlist did
export DONT_BUFFER_PORTS = 1
