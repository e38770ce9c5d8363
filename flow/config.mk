# ============================================================================
# config.mk  ORFS design configuration of the slice logic
# ============================================================================

export DESIGN_DIR      := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT    := $(abspath $(DESIGN_DIR)/..)

export DESIGN_NAME     = tx_ctrl
export DESIGN_NICKNAME = tx_ctrl
export PLATFORM        = sky130hd

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/tx_ctrl.sdc

# The stock flow unsets SDC_FILE before its hooks run.
export SLICE_SDC_FILE     = $(DESIGN_DIR)/tx_ctrl.sdc

# The platform's full-adder map turns the mean of the flip codes into a
# ripple that misses the slow corner; ABC's own carry logic meets it.
export ADDER_MAP_FILE :=

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# Repair after the tree runs in the hook, once the port budgets have been
# read again against the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_report.tcl
