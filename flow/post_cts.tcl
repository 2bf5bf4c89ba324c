# The stock repair after CTS is skipped and done here on the propagated clock
set ::clock_tree_built 1
source $::env(SUBTANK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
