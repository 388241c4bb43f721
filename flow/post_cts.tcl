# Port delays count from the mean clock arrival at the registers, which is
# known only once the tree is built. Read the constraints again, then repair.
set ::clock_tree_built 1
source $::env(WASCOL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
