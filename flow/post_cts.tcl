# ==============================================================================
# post_cts.tcl : timing repair of trim_sar after the clock tree
# ==============================================================================
# The flow has dropped SDC_FILE by this stage, so the path comes in SARFLOW_SDC.
set ::clock_tree_built 1
source $::env(SARFLOW_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
