# ==============================================================================
# config.mk  Stock-flow settings of the calibration logic
# ==============================================================================

export DESIGN_NAME        = ycal
export DESIGN_NICKNAME    = ycal
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(YCAL_ROOT)/rtl/ycal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(YCAL_ROOT)/flow/ycal.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The stock flow repairs one corner unless both are listed.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The stock power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA           = 0 0 170 170
export CORE_AREA          = 20 20 150 150
export PLACE_DENSITY      = 0.35
export MAKE_TRACKS        = $(YCAL_ROOT)/flow/tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty fanout limit of 8
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Route and finish
# ------------------------------------------------------------------------------
export FASTROUTE_TCL      = $(YCAL_ROOT)/flow/fastroute.tcl

# Decap cells leak through their gate oxide, so fill uses plain fill cells.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export POST_FINAL_REPORT_TCL = $(YCAL_ROOT)/flow/corner_slack.tcl
