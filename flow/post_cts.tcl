# ----------------------------------------------------------------------
# post_cts.tcl  timing repair once the clock tree is built
# ----------------------------------------------------------------------
# The flow has unset SDC_FILE by this step, so the constraints come from
# a variable of the design's own.
set ::clock_tree_built 1
source $::env(CLKGATE_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
