set ::clock_tree_built 1
source $::env(TRIM_SEARCH_SDC)

# the sdc's loads are timed only once parasitics are estimated again
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
