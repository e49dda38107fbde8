# ---------------------------------------------------------------------------
# fill.tcl : filler cells ahead of detailed routing
# ---------------------------------------------------------------------------

# Fillers go in before the router runs, so that it sees their rails.
filler_placement $::env(FILL_CELLS)
check_placement
