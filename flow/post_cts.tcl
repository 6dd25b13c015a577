# ----------------------------------------------------------------------------
# post_cts.tcl : timing repair on the built clock tree
# ----------------------------------------------------------------------------
# The stock repair after the tree is skipped and done here instead, once the
# constraints are read again with the tree marked as built, so that the
# repair times a propagated clock.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
