# the generators were kept from the dead-logic pass by dont_touch, which must go before clock tree
# synthesis, because the tree connects each generator's CLK to a buffer of its own
set generators [get_cells -quiet pgen_*]
if {[llength $generators] > 0} {
    unset_dont_touch $generators
}
