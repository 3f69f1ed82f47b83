# After clock tree synthesis: read the constraints again with the tree built (propagated
# clocks), then repair setup and hold at both corners and legalise.
set ::clock_tree_built 1
source $::env(KBQ_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
