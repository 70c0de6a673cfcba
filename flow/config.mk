HEBRAILAMP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = hebrailamp_calibration
export DESIGN_NICKNAME = hebrailamp_calibration
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HEBRAILAMP_FLOW)/../rtl/hebrailamp_calibration.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HEBRAILAMP_FLOW)/constraint.sdc

# CORNERS
# The flow repairs one corner unless both are named.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid; these follow it and route faster.
export MAKE_TRACKS = $(HEBRAILAMP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HEBRAILAMP_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
