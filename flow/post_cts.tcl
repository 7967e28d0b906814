# Port delays count from the tree's mean arrival, so the constraints are read again once the tree
# is built and before timing repair. SDC_FILE is no longer set at this stage.
set ::clock_tree_built 1
source $::env(MEGRING_SDC)

# The SDC sets the port loads again, and they are timed only once the parasitics are estimated anew.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
