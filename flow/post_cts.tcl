# ==============================================================================================
# post_cts.tcl  timing repair over the built clock tree
# ==============================================================================================
# The flow has dropped SDC_FILE by now, hence the project's own variable.
set ::clock_tree_built 1
source $::env(SIATRIM_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
