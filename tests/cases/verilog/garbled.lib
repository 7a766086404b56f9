library ("garbled") {
    time_unit : "1ns";
    cell ("insh_tspc_dff_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK"
                timing_type : setup_rising;
