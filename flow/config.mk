# stock OpenROAD flow for the calibration search, run by benches/flow.py
FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sar_search
export DESIGN_NICKNAME = sar_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/sar_search.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20.16 22.68 89.76 86.94
export PLACE_DENSITY = 0.55

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# The kit's Liberty allows a fanout of 8, which binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in post_cts.tcl, once the port delays have been moved
# to the mean clock arrival at the registers.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl

# routing
# The platform's tracks miss the cell grid, so the tracks are remade on the cell pitches.
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20

# The platform's list adds decap cells. They are left out, as the sign-off's closing notes for
# ihp-sg13g2 advise.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# setup and hold paths at their own corners, for benches/flow.py
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/final_report.tcl
