# After clock tree synthesis (POST_CTS_TCL of giasdc_cfg's flow; the stock repair there is
# skipped with SKIP_CTS_REPAIR_TIMING = 1): read the SDC again with the tree built, so
# that the port delays count from the tree's mean clock arrival, then repair setup and
# hold at both corners and legalise.
set ::clock_tree_built 1
source $::env(GIASDC_CFG_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
