# ----------------------------------------------------------------------------
# pre_detail_route.tcl : filler cells ahead of detailed routing
# ----------------------------------------------------------------------------
# Fillers go in before detailed routing, so the router sees them and its
# report covers the finished rows.
filler_placement $::env(FILL_CELLS)
check_placement
