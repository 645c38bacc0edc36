# ==============================================================================
# config.mk  --  OpenROAD-flow-scripts settings for the control logic
# ==============================================================================
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = dumaq_ctrl
export DESIGN_NICKNAME    = dumaq_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Yosys's default arithmetic (Kogge-Stone carries) beats Booth multipliers
# and the swapped hierarchical operators on the filter's path at slow

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Repair at slow (1.08 V, 125 C) and fast (1.32 V, -40 C) in one run; the
# Liberty lists are the platform's SLOW_LIB_FILES and FAST_LIB_FILES.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 55
export PLACE_DENSITY      = 0.70
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export OR_SEED            = 1
# decap cells break Metal1 spacing beside the fill
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL           = 1
