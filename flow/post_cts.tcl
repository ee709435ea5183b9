# After the clock tree (SKIP_CTS_REPAIR_TIMING = 1): read the SDC again with the tree built, so the
# port delays count from the registers' mean clock arrival, then repair setup and hold at both
# corners and legalise.
set ::clock_tree_built 1
source $::env(BOBTHERM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
