# =============================================================================
# config.mk        ORFS settings of dsm2_ctrl on sky130hd
# =============================================================================

export DESIGN_NAME        = dsm2_ctrl
export DESIGN_NICKNAME    = dsm2_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/dsm2_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/dsm2_ctrl.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the SDC goes there under
# a name of its own.
export CTRL_SDC_FILE      = $(SDC_FILE)

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The core spans two met4 and met5 straps of the platform's grid.
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5 5 55 55
export PLACE_DENSITY      = 0.5

# -----------------------------------------------------------------------------
# Corners and timing repair
# -----------------------------------------------------------------------------
# The kit has no libraries at 1.7 V, 70 C or 1.9 V, 0 C, so the nearest ones
# outside the modulator's range are used.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# The tree is built first and timing repaired after it, against the SDC
# read again with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# worst slack of each corner, for the flow bench
export POST_FINAL_REPORT_TCL  = $(PROJECT_ROOT)/flow/final_slack.tcl
