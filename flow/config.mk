#------------------------------------------------------------------------------
# config.mk  Stock flow settings of gruvic_control
#------------------------------------------------------------------------------
export DESIGN_NAME     = gruvic_control
export DESIGN_NICKNAME = gruvic_control
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/gruvic_sequence_pkg.sv \
                       $(DESIGN_DIR)/../rtl/gruvic_control.sv \
                       $(DESIGN_DIR)/../rtl/gruvic_sar.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

export NUM_CORES ?= 2

#------------------------------------------------------------------------------
# Synthesis
#------------------------------------------------------------------------------
export SYNTH_HDL_FRONTEND     = slang
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 10000

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------
# The flow repairs only the corners it is given, so both go in.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

#------------------------------------------------------------------------------
# Floorplan and placement
#------------------------------------------------------------------------------
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(DESIGN_DIR)/make_tracks.tcl

# The power ring's via stacks at the end of every row crowd the left and
# right edges, so the pins go on the top and bottom edges.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

#------------------------------------------------------------------------------
# Clock tree
#------------------------------------------------------------------------------
# The Liberty fanout limit of 8 holds on the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

#------------------------------------------------------------------------------
# Routing and fill
#------------------------------------------------------------------------------
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
