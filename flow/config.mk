export DESIGN_NAME = rovphase_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/rovphase_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/rovphase_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# area mapping, because the period leaves ample slack and fewer cells route faster
export ABC_AREA = 1

# both corners, so that repair meets setup at slow and hold at fast
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 240 240
export CORE_AREA = 20 20 220 220
export PLACE_DENSITY = 0.65

# a site of padding cuts the router's first-pass violations on Metal2 by over a third
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cells' grid and slow the router, so tracks on that grid are made here
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill cells alone, because decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
