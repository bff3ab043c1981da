# the port delays count from the built tree, so the SDC is read again before
# the timing repair that CTS would otherwise have run
set ::clock_tree_built 1
source $::env(LAZOSC_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
