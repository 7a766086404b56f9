/* hand-written case for tests/test_pulse_range.py: the least write width is 100 ps at a P transition of
   0.05 ns and 200 ps at 0.15 ns, so 150 ps at a P edge of 0.1 ns; at ten latches of 2 fF the generator's pulse is 270 and 260 ps
   on its two CLK rows */
library ("case_tt") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
    cell ("insh_pgen_1") {
        pin ("P") {
            direction : "output";
            max_capacitance : 0.03;
            timing () {
                related_pin : "CLK";
                timing_type : "combinational_rise";
                timing_sense : "positive_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.01, 0.03");
                    values ("0.1, 0.12", "0.12, 0.14");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "combinational_fall";
                timing_sense : "negative_unate";
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.01, 0.03");
                    values ("0.36, 0.4", "0.37, 0.41");
                }
            }
        }
    }
    cell ("insh_plat_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "P";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x2") {
                    index_1 ("0.01, 0.05, 0.15");
                    index_2 ("0.01, 0.15");
                    values ("0.05, 0.09", "0.06, 0.1", "0.08, 0.12");
                }
                fall_constraint ("constraint_3x2") {
                    index_1 ("0.01, 0.05, 0.15");
                    index_2 ("0.01, 0.15");
                    values ("0.04, 0.07", "0.05, 0.08", "0.07, 0.1");
                }
            }
        }
        pin ("P") {
            direction : "input";
            capacitance : 0.002;
            timing () {
                related_pin : "P";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.01, 0.05, 0.15");
                    values ("0.09, 0.1, 0.2");
                }
            }
        }
    }
}
