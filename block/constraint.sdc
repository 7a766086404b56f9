current_design mac

set clk_period 12.0
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]

# pulsed latches (insh variant): each generator's P is a clock that rises with clk, and the generator's
# Liberty carries both of its edges from clk (combinational_rise and combinational_fall), so the clock closes
# the latches where the characterised pulse ends. The fall is moved later by the greatest stated width less
# the characterised one, so that the latches' hold covers the longest pulse. Borrowing is limited to the
# least stated width less the latch's setup, because a short pulse closes the latch before the longest one
# would (finding S1). scripts/pulse_range.py derives both numbers.
set pulse_margin 0.079
set borrow_limit 0.109
foreach generator [get_cells -quiet pgen_*] {
    set name [get_full_name $generator]
    create_generated_clock -name pulse_$name -source [get_ports clk] -edges {1 1 3} \
        -edge_shift [list 0 $pulse_margin 0] [get_pins $name/P]
    set_max_time_borrow $borrow_limit [get_clocks pulse_$name]

    # the pulse opens at the clk edge that launches new data, which the latch takes at the next pulse; the
    # hold stays at the close of the pulse that opens with the launch
    set_multicycle_path -setup 2 -to [get_clocks pulse_$name]
}
