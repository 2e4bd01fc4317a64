# ------------------------------------------------------------------------------
# config.mk    stock-flow design configuration of the calibration logic
# ------------------------------------------------------------------------------

ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__

# design
export DESIGN_NAME            = frisk_cal
export PLATFORM               = sky130hd
export VERILOG_FILES          = $(ROOT)/rtl/frisk_cal.sv
export SDC_FILE               = $(ROOT)/flow/frisk_cal.sdc
export SYNTH_HDL_FRONTEND     = slang

# The flow hands the SDC's first period to ABC as picoseconds, so give the
# 50 ns reference period here.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# corners
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIBERTY)ss_100C_1v60.lib
export FAST_LIB_FILES         = $(LIBERTY)ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN      = 0.1

# Timing is repaired after the tree by post_cts.tcl, with the SDC read
# again so that the port delays count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ROOT)/flow/post_cts.tcl
export FRISK_SDC              = $(ROOT)/flow/frisk_cal.sdc

# floorplan
export CORE_UTILIZATION       = 40
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 4
export PLACE_DENSITY          = 0.65

# routing
export OR_SEED                = 1
