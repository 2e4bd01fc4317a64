# ------------------------------------------------------------------------------
# post_cts.tcl    timing repair once the clock tree is built
# ------------------------------------------------------------------------------

# The flow has unset SDC_FILE by this step, so the path comes as FRISK_SDC.
set ::clock_tree_built 1
source $::env(FRISK_SDC)

# The SDC sets the port loads again, and they are timed only once the
# parasitics are estimated anew.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
