# Fillers ahead of detailed routing

# Fill the rows before the router runs, so that it routes around the fillers
filler_placement $::env(FILL_CELLS)
check_placement
