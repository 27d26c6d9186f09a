# ============================================================================
# config.mk  stock OpenROAD flow settings for dsm_ctrl
# ============================================================================

export DESIGN_NAME     = dsm_ctrl
export DESIGN_NICKNAME = dsm_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(CTRL_RTL)
export SDC_FILE        = $(CTRL_SDC)
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- floorplan
# A few dozen cells: the power rings and the TopMetal1 strap pitch of 75.6 um
# set the die, not the cell area.
export DIE_AREA        = 0 0 100 100
export CORE_AREA       = 20 20 80 80
export PLACE_DENSITY   = 0.30

# ---------------------------------------------------------------- corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.3

# ---------------------------------------------------------------- clock tree
# The kit's Liberty allows a fanout of 8, which binds the tree as well.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ---------------------------------------------------------------- routing
export MAKE_TRACKS   = $(CTRL_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
