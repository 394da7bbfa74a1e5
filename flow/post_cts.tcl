# Timing repair once the clock tree is built

# The stock step unsets SDC_FILE, so the path comes under a name of our own.
set ::clock_tree_built 1
source $::env(ROLTRIM_SDC)

# The background gate drives its eleven flops without a tree. At its smallest size it left cal
# 0.05 ns late for the user's logic at slow, so it takes the largest.
replace_cell icg_b.g sky130_fd_sc_hd__dlclkp_4
estimate_parasitics -placement

repair_timing_helper
detailed_placement
