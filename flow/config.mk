# Calibration logic on the kit's stock OpenROAD flow
FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = biquad_cal
export DESIGN_NICKNAME = biquad_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DESIGN_DIR)/../rtl/biquad_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export SDC_FILE = $(FLOW_DESIGN_DIR)/biquad_cal.sdc
# The flow unsets SDC_FILE before CTS, so post_cts.tcl reads it under this name
export BIQUAD_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export OR_SEED = 1

# Floorplan
# The power ring sits in the 20 um margin. Core edges are whole sites
# (0.48 um) and rows (3.78 um) from the origin, or the rows are moved.
export DIE_AREA = 0 0 169.92 173.88
export CORE_AREA = 20.16 22.68 149.76 151.20
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Clock tree
# The Liberty fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Fill without decaps, which break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
