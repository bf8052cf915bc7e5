library ("kisym_edff_hand_ss_100C_3v00") {
    comment : "EDFF010 case written for the test for the Verilog writer and its tests (issue 8): the agreed flop shape, numbers near a simulation of the source CDL, not a characterization.";
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    revision : 1;
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 3;
    operating_conditions ("ss_100C_3v00") {
        process : 1;
        temperature : 100;
        voltage : 3;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_100C_3v00";
    voltage_map (VPWR, 3);
    voltage_map (VGND, 0);
    voltage_map (VPB, 3);
    voltage_map (VNB, 0);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 1;
    default_max_transition : 2.5;
    lu_table_template ("del_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.3");
        index_2 ("0.005, 0.01, 0.03");
    }
    power_lut_template ("pwr_3x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.3");
        index_2 ("0.005, 0.01, 0.03");
    }
    power_lut_template ("pwr_3") {
        variable_1 : "input_transition_time";
        index_1 ("0.05, 0.1, 0.3");
    }
    lu_table_template ("cons_3x3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("0.05, 0.3, 1");
        index_2 ("0.05, 0.3, 1");
    }
    cell ("EDFF010") {
        area : 14.652;
        cell_footprint : "edff";
        cell_leakage_power : 0.0021;
        leakage_power () {
            when : "!CK&!D&!E&!IQ";
            value : 0.0019;
        }
        leakage_power () {
            when : "CK&D&E&IQ";
            value : 0.0023;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        ff ("IQ", "IQN") {
            clocked_on : "CK";
            next_state : "(D&E)|(IQ&!E)";
        }
        pin ("CK") {
            direction : "input";
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00312;
            rise_capacitance : 0.00312;
            fall_capacitance : 0.00297;
            min_pulse_width_high : 0.32802;
            min_pulse_width_low : 0.38908;
            internal_power () {
                when : "!D&!E&!IQ";
                rise_power ("pwr_3") {
                    values ("0.0415, 0.042, 0.044");
                }
                fall_power ("pwr_3") {
                    values ("0.0525, 0.053, 0.055");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0021;
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    values ("0.213, 0.18815, 0.11857", \
                            "0.25205, 0.2272, 0.15762", \
                            "0.36139, 0.33654, 0.26696");
                }
                fall_constraint ("cons_3x3") {
                    values ("0.27406, 0.25631, 0.20661", \
                            "0.32021, 0.30246, 0.25276", \
                            "0.44943, 0.43168, 0.38198");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    values ("-0.08378, -0.05893, 0.01065", \
                            "-0.12283, -0.09798, -0.0284", \
                            "-0.23217, -0.20732, -0.13774");
                }
                fall_constraint ("cons_3x3") {
                    values ("-0.05538, -0.03763, 0.01207", \
                            "-0.10153, -0.08378, -0.03408", \
                            "-0.23075, -0.213, -0.1633");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0034;
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    values ("0.34648, 0.32163, 0.25205", \
                            "0.38553, 0.36068, 0.2911", \
                            "0.49487, 0.47002, 0.40044");
                }
                fall_constraint ("cons_3x3") {
                    values ("0.40328, 0.38553, 0.33583", \
                            "0.44943, 0.43168, 0.38198", \
                            "0.57865, 0.5609, 0.5112");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    values ("-0.1278, -0.10295, -0.03337", \
                            "-0.16685, -0.142, -0.07242", \
                            "-0.27619, -0.25134, -0.18176");
                }
                fall_constraint ("cons_3x3") {
                    values ("-0.09514, -0.07739, -0.02769", \
                            "-0.14129, -0.12354, -0.07384", \
                            "-0.27051, -0.25276, -0.20306");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.1;
            max_transition : 2.5;
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_3x3") {
                    values ("0.37158, 0.49228, 0.97508", \
                            "0.3943, 0.515, 0.9978", \
                            "0.48518, 0.60588, 1.08868");
                }
                rise_transition ("del_3x3") {
                    values ("0.28755, 0.43665, 1.03305", \
                            "0.2911, 0.4402, 1.0366", \
                            "0.3053, 0.4544, 1.0508");
                }
                cell_fall ("del_3x3") {
                    values ("0.40758, 0.52828, 1.01108", \
                            "0.4303, 0.551, 1.0338", \
                            "0.52118, 0.64188, 1.12468");
                }
                fall_transition ("del_3x3") {
                    values ("0.18815, 0.33725, 0.93365", \
                            "0.1917, 0.3408, 0.9372", \
                            "0.2059, 0.355, 0.9514");
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power ("pwr_3x3") {
                    values ("0.15934, 0.15944, 0.15984", \
                            "0.15954, 0.15964, 0.16004", \
                            "0.16034, 0.16044, 0.16084");
                }
                fall_power ("pwr_3x3") {
                    values ("0.17212, 0.17222, 0.17262", \
                            "0.17232, 0.17242, 0.17282", \
                            "0.17312, 0.17322, 0.17362");
                }
            }
        }
    }
}
