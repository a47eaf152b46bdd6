# fillers placed before detailed routing come out clean; the fill stage after it then finds no gap
filler_placement $::env(FILL_CELLS)
check_placement
