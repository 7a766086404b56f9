# the floorplan's timing repair runs before the flow first sets the cells not to use, so set them here too
set_dont_use $::env(DONT_USE_CELLS)

# a pulse generator drives only the enable pins of latches, which the floorplan's dead-logic pass does not
# count as loads, so it would remove every generator
set generators [get_cells -quiet pgen_*]
if {[llength $generators] > 0} {
    set_dont_touch $generators
}
