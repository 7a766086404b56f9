library ("garbled") {
    time_unit : "1ns";
    cell ("insh_test_dff") {
        area : 15.0144;
        pin ("Q") {
            direction : "output";
