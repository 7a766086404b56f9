library ("other") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    cell ("other_buf_1") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
        }
    }
}
