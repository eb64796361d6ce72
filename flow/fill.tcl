# filler goes in ahead of the detailed route, which then routes around it
filler_placement $::env(FILL_CELLS)
check_placement
