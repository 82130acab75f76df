# =============================================================================
# config.mk    OpenROAD flow settings for the hit counter
# =============================================================================

LOGIC_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME        = strobe_counter
export DESIGN_NICKNAME    = strobe_counter
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(LOGIC_DIR)/strobe_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LOGIC_DIR)/flow/strobe_counter.sdc

# The flow unsets SDC_FILE before the tree is built, so the hook finds the SDC
# under this name.
export STROBE_SDC         = $(SDC_FILE)

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The slow library (1.60 V, 100 C) lies outside the specification's range. The
# kit has no fast library above 1.95 V, so the fast corner stops 30 mV short
# of the 1.98 V supply and the early derate has to cover that.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 10 10 50 50
export PLACE_DENSITY = 0.35

# -----------------------------------------------------------------------------
# Timing repair
# -----------------------------------------------------------------------------
# The hook after the tree reads the SDC again with the clock propagated and
# repairs timing there, in place of the stock repair.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_DIR)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(LOGIC_DIR)/flow/corners.tcl
