# ============================================================================
# config.mk   ORFS configuration of the clock generator logic
# ============================================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME            = clkgen_ctrl
export DESIGN_NICKNAME        = clkgen
export PLATFORM               = ihp-sg13g2

# slang elaborates from the top, so modules that it does not reach drop out
export VERILOG_FILES          = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/clkgen.sdc

# the divider clock, the faster of the two
export ABC_CLOCK_PERIOD_IN_PS = 4700

# The modulator's 19-bit stage adders miss the divider clock at the slow
# corner in the default mapping. Wrapped operators map them as Han-Carlson
# prefix adders, which needs the hierarchical flow.
export SYNTH_WRAPPED_OPERATORS = 1
export OPENROAD_HIERARCHICAL   = 1

# ----------------------------------------------------------------------------
# Corners and repair
# ----------------------------------------------------------------------------
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# Repair's buffer move left chains of twenty unit buffers on the profile's
# paths, so setup repair runs without it.
export SETUP_MOVE_SEQUENCE    = unbuffer,sizeup,swap,clone,split

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION       = 45
export PLACE_DENSITY          = 0.65
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl

# one site each side, to ease the router's pin access
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# The SDC is sourced again once the tree is built, so that port budgets
# follow the tree; SDC_FILE is no longer set at that step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CLKGEN_SDC             = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(FLOW_DIR)/pre_global_route.tcl
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Final report
# ----------------------------------------------------------------------------
# no power-grid drop analysis, which the figures do not use
export PWR_NETS_VOLTAGES      =
export GND_NETS_VOLTAGES      =
