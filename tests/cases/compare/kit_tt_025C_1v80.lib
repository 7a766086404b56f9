library ("sky130_fd_sc_hd__tt_025C_1v80") {
    define(def_sim_opt,library,string);
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("sky130_fd_sc_hd__dfxtp_2") {
        /* a brace in a comment } and in a string below */
        cell_footprint : "sky130_fd_sc_hd__dfxtp}";
        cell_leakage_power : 99.000000000;
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        leakage_power () {
            value : 0.0081000000;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0079000000;
            when : "!CLK&!D&!Q";
        }
        area : 20.019200000;
        cell_footprint : "sky130_fd_sc_hd__dfxtp";
        cell_leakage_power : 0.0080000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0017500000;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0017000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0220000000, 0.0221000000, 0.0224000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0180000000, 0.0178000000, 0.0181000000");
                }
            }
            max_transition : 1.5000000000;
            rise_capacitance : 0.0018000000;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2100000000, 0.8333333000, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1700000000, 0.8333333000, 2.5000000000");
                }
                sim_opt : "runlvl=5 accurate=1";
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0020000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0055000000, 0.0053000000, 0.0064000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("-0.0005000000, -0.0006000000, 0.0003000000");
                }
            }
            max_transition : 1.5000000000;
            rise_capacitance : 0.0020000000;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1000000000, 0.3000000000, 0.5000000000", \
                           "0.0500000000, 0.2500000000, 0.4500000000", \
                           "0.0000000000, 0.2000000000, 0.4000000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0500000000, 0.1200000000, 0.1900000000", \
                           "0.0200000000, 0.0900000000, 0.1600000000", \
                           "-0.0100000000, 0.0600000000, 0.1300000000");
                }
                sim_opt : "runlvl=5 accurate=1";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0500000000, -0.2500000000, -0.4500000000", \
                           "0.0100000000, -0.1900000000, -0.3900000000", \
                           "0.0700000000, -0.1300000000, -0.3300000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0300000000, -0.0800000000, -0.1300000000", \
                           "0.0000000000, -0.0500000000, -0.1000000000", \
                           "0.0300000000, -0.0200000000, -0.0700000000");
                }
                sim_opt : "runlvl=5 accurate=1";
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0090016200, 0.1620580000");
                    values("0.0190000000, -0.0810000000, -0.1810000000", \
                           "0.0190000000, -0.0810000000, -0.1810000000", \
                           "0.0190000000, -0.0810000000, -0.1810000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0090016200, 0.1620580000");
                    values("0.0180000000, 0.1280000000, 0.2380000000", \
                           "0.0180000000, 0.1280000000, 0.2380000000", \
                           "0.0180000000, 0.1280000000, 0.2380000000");
                }
            }
            max_capacitance : 0.1620580000;
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0090016200, 0.1620580000");
                    values("0.4000000000, 0.4300000000, 0.4600000000", \
                           "0.4400000000, 0.4700000000, 0.5000000000", \
                           "0.4800000000, 0.5100000000, 0.5400000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0090016200, 0.1620580000");
                    values("0.2500000000, 0.3100000000, 0.3700000000", \
                           "0.3000000000, 0.3600000000, 0.4200000000", \
                           "0.3500000000, 0.4100000000, 0.4700000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0090016200, 0.1620580000");
                    values("0.0400000000, 0.2400000000, 0.4400000000", \
                           "0.0410000000, 0.2410000000, 0.4410000000", \
                           "0.0420000000, 0.2420000000, 0.4420000000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0090016200, 0.1620580000");
                    values("0.0500000000, 0.3500000000, 0.6500000000", \
                           "0.0520000000, 0.3520000000, 0.6520000000", \
                           "0.0540000000, 0.3540000000, 0.6540000000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_4") {
        cell_leakage_power : 0.0200000000;
    }
}
