# ==============================================================================
# config.mk : stock OpenROAD flow settings of the controller
# ==============================================================================
# PROJECT_DIR comes from run.py, the project's root.

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = controller
export DESIGN_NICKNAME    = controller
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/controller.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The stock flow repairs one corner unless both are named.  Hold repair
# keeps 0.1 ns over the derated hold.  Make keeps the blanks before a
# trailing comment in a value, so notes stand above the lines.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(PROJECT_DIR)/flow/make_tracks.tcl

# The decap cells are left out of the fill.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves, and buffers every
# 100 um keep the root within it.  Timing repair runs after the tree, once
# the SDC is read again (post_cts.tcl).
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
export FASTROUTE_TCL      = $(PROJECT_DIR)/flow/fastroute.tcl
