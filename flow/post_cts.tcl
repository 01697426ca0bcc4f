# munsdm_seq after the clock tree: timing repair
# After the clock tree (POST_CTS_TCL of the stock cts step, with SKIP_CTS_REPAIR_TIMING = 1): read
# the constraints again with the tree built, then repair setup and hold at both corners and
# legalise. MUNSDM_SDC is flow/constraint.sdc (SDC_FILE is unset by this step).
set ::clock_tree_built 1
read_sdc $::env(MUNSDM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
