# ============================================================================
# config.mk    Stock-flow settings for piestack_cal on ihp-sg13g2
# ============================================================================

export DESIGN_NAME     = piestack_cal
export DESIGN_NICKNAME = piestack_cal
export PLATFORM        = ihp-sg13g2

export FLOW_DIR        := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES   = $(FLOW_DIR)../../rtl/piestack_cal.sv
export SDC_FILE        = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA        = 0 0 150 150
export CORE_AREA       = 25 25 125 125
export PLACE_DENSITY   = 0.55

# The platform's tracks miss the cells' grid, so every routing layer gets the
# cells' pitch and the global router a larger layer adjustment.
export MAKE_TRACKS     = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL   = $(FLOW_DIR)fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b, so the rows are filled with fill cells alone
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
