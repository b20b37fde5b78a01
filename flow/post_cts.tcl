# After the clock tree: the SDC again with propagated clocks, repair, legalise (sign-off's recipe
# for port windows that follow the tree).
set ::clock_tree_built 1
read_sdc $::env(LFP_SDC)
repair_timing_helper
detailed_placement
