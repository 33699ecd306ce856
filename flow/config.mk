# ============================================================================
# config.mk   digital top on the stock sky130hd flow
# ============================================================================
export DESIGN_NAME     = meeqsense_logic
export DESIGN_NICKNAME = meeqsense_logic
export PLATFORM        = sky130hd

export PROJECT_ROOT    = $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/sinc3_decimator.sv \
                         $(PROJECT_ROOT)/rtl/chop_generator.sv \
                         $(PROJECT_ROOT)/rtl/meeqsense_logic.sv
export SDC_FILE        = $(PROJECT_ROOT)/flow/constraint.sdc
export LOGIC_SDC       = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------
export SYNTH_HDL_FRONTEND     = slang
export SYNTH_ARGS             = -noabc
export ABC_AREA               = 1

# The flow would take the SDC's period in nanoseconds as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 200000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Of the hd Liberty files at the edges of the channel's 1.62 to 1.98 V and
# -40 to 85 C, ss at 1.60 V and -40 C leaves this logic the least setup slack
# and ff at 1.95 V and -40 C the least hold slack.
export LIBERTY_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
export OR_SEED = 1
