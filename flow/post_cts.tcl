# Port delays follow the built tree, so the constraints are read again before the repair that the stock step skips.
set ::clock_tree_built 1
source $::env(DIGLANE_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
