# Timing repair after the clock tree

# Read the constraints again with the tree built, so that port budgets count from the mean
# clock arrival. The flow has unset SDC_FILE by now, so the path comes as NOATAK_SDC.
set ::clock_tree_built 1
source $::env(NOATAK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
