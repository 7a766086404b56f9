# the floorplan's timing repair runs before the flow first sets the cells not to use, so set them here too
set_dont_use $::env(DONT_USE_CELLS)
