# The test-mode controller on sg13g2_stdcell, through the stock flow (flow/run.sh)
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = dowref_tmode
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/dowref_tmode.sv
export SDC_FILE      = $(FLOW_DIR)/dowref_tmode.sdc

# DVDD is 1.08 to 1.32 V: repair at both ends, not the typical library alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the stock core ring (TopMetal1/2, 16.5 um out from the core) wants a core of 100 um
# or more and 20 um round it: 210 sites by 27 rows, on the rows' grid
export DIE_AREA  = 0 0 141.12 144.90
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.35

# Liberty's fanout limit of 8 binds the clock tree too, leaves and root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers without decaps, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl
