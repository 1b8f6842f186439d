# ==============================================================================
# config.mk   Flow settings of the cal_sar block
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME            = cal_sar
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(abspath $(FLOW_DIR)/../rtl/cal_sar.sv)
export SDC_FILE               = $(FLOW_DIR)/cal_sar.sdc
export SYNTH_HDL_FRONTEND     = slang

# The flow unsets SDC_FILE before clock tree synthesis, so the post-CTS hook
# finds the constraints under this name.
export CAL_SAR_SDC            = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The power ring needs a core of about 100 um with 20 um of die around it.
export DIE_AREA               = 0 0 140 140
export CORE_AREA              = 20 20 120 120
export PLACE_DENSITY          = 0.5
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Timing is repaired in the hook instead, once the port budgets follow the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------

# Only plain fillers are placed, because decap cells break the kit's rule M1.b.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
