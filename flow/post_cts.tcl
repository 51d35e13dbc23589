# Timing repair on the built tree
# The stock step repairs against ideal clocks. Reading the SDC again with the tree
# built gives the port delays their real clock arrival; SDC_FILE is unset by now,
# so the path comes as SKILO_SDC.
set ::clock_tree_built 1
source $::env(SKILO_SDC)
estimate_parasitics -placement
repair_timing_helper
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
detailed_placement
check_placement -verbose
