# icefall_sense_rx repair after the clock tree

# read the SDC again, so that the port delays count from the built tree
set ::clock_tree_built 1
source $::env(ICEFALL_RX_SDC)

# repair timing and legalise what it inserted
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
