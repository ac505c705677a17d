# ORFS configuration of selftest_seq on ihp-sg13g2 (read by flow/run.sh)

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = selftest_seq
export DESIGN_NICKNAME = selftest_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/selftest_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Slow and fast corners
# Repair uses the kit's own Liberty, which the bench times against. The
# platform's copies are an older revision with different tables.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Repair leaves some slack at both ends, because it works on estimated
# parasitics and the bench times the extracted ones.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and 30% of every layer held back in global routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The flow places fill after detailed routing, where the kit's decap cells
# are not clean, so the fill is filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
