# =============================================================================
# config.mk  OpenROAD flow settings of the calibration logic
# =============================================================================

FLOW_SOURCE  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
KIT_LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME        = rctrim
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/rctrim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/rctrim.sdc

# SDC_FILE is unset by the clock tree step, which reads the SDC again
# under this name.
export RCTRIM_SDC = $(FLOW_SOURCE)/rctrim.sdc

# The flow reads the period for synthesis from a literal -period, which
# this SDC does not have.
export ABC_CLOCK_PERIOD_IN_PS = 125000

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The kit has no Liberty at the specification's own corners. These are its
# nearest to the slow and fast ends of 1.62 to 1.98 V and 0 to 70 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.7
export USE_FILL      = 1

# -----------------------------------------------------------------------------
# Timing repair
# -----------------------------------------------------------------------------
# The repair after the tree runs in post_cts.tcl, once the SDC has been
# read again with propagated clocks.
export HOLD_SLACK_MARGIN      = 0.25
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
export OR_SEED = 1
