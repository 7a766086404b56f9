library ("cases") {
    cell ("insh_test_dff") {
        area : 15.0144;
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
    }
    cell ("nokit_dff") {
        area : 17.5168;
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
    }
    cell ("nokit_latch") {
        area : 12.5;
        latch ("IQ", "IQN") {
            enable : "GATE";
            data_in : "D";
        }
    }
    cell ("nokit_nand2") {
        area : 3.75;
    }
}
