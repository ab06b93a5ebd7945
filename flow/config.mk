# ==============================================================================
# config.mk -- ORFS settings for trim_search on sky130hd
# ==============================================================================

export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------
# The flow drops SDC_FILE before clock tree synthesis, so the post-tree hook
# finds the constraints under a name of its own. ABC takes its target in ps,
# and the stock parse of an SDC in ns would hand it 5 ps.

export VERILOG_FILES          = $(PROJECT_ROOT)/rtl/trim_search.sv
export SDC_FILE               = $(PROJECT_ROOT)/flow/trim_search.sdc
export TRIM_SEARCH_SDC        = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 5000

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------

CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Port delays count from the mean register clock arrival, which exists only
# once the tree is built. Repair therefore runs in the hook, after the SDC has
# been read again.

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
