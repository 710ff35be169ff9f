# After the clock tree: constraints re-read with the tree built, then timing repair and legalisation
set ::clock_tree_built 1
source $::env(AMALF_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
