# Port budgets and timing repair against the built tree

set ::clock_tree_built 1
source $::env(VCO_CAL_SDC)

# set_load after parasitics are estimated is timed wrongly until they are
# estimated again.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
