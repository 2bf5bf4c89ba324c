SUBTANK_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = subtank_ctrl
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(SUBTANK_FLOW)/../rtl/subtank_ctrl.sv
export SDC_FILE      = $(SUBTANK_FLOW)/constraint.sdc

export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The power ring needs a core of at least 100 um, 20 um inside the die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(SUBTANK_FLOW)/make_tracks.tcl
# Platform fill without its decap cells
export FILL_CELLS  = sg13g2_fill_1 sg13g2_fill_2

# CTS
# The Liberty fanout limit of 8 also holds for the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SUBTANK_FLOW)/post_cts.tcl
# SDC_FILE is erased before CTS, so the hook reads the constraints under a name of its own
export SUBTANK_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# ROUTE
export FASTROUTE_TCL = $(SUBTANK_FLOW)/fastroute.tcl
export OR_SEED = 7
