# ------------------------------------------------------------------------------------------------
# post_cts.tcl
# Timing repair against the built clock tree
# ------------------------------------------------------------------------------------------------

# ORFS unsets SDC_FILE before this step. The path comes as ADPLL_SDC instead.
set ::clock_tree_built 1
source $::env(ADPLL_SDC)
estimate_parasitics -placement

# The logic repairs hold alone. Forty setup iterations after the tree gained 480 ps of the 8 ns
# that the filter's half-cycle path misses, and the run did not end. Hold is repaired even where
# it costs setup slack, because the fine-code registers end the failing path and short ones too.
if {[info exists ::env(ADPLL_REPAIR_SETUP)] && $::env(ADPLL_REPAIR_SETUP) eq "1"} {
  repair_timing_helper
} else {
  repair_timing_helper -hold -allow_setup_violations
}
detailed_placement
check_placement -verbose
