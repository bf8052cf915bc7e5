library ("kisym_sdffr_hand_tt_025C_3v30") {
    comment : "SDFFR010 case written for the test (a scan flop with an active-low clear, SDFFR's logic) for the Verilog writer and its tests (issue 8): the agreed flop shape, numbers made up near EDFF010's, not a characterization.";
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
    nom_temperature : 25;
    nom_voltage : 3.3;
    operating_conditions ("tt_025C_3v30") {
        process : 1;
        temperature : 25;
        voltage : 3.3;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_3v30";
    voltage_map (VPWR, 3.3);
    voltage_map (VGND, 0);
    voltage_map (VPB, 3.3);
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
    cell ("SDFFR010") {
        area : 14.652;
        cell_footprint : "sdffr";
        cell_leakage_power : 0.0021;
        leakage_power () {
            when : "!CK&!D&!SE&!SI&RN&!IQ";
            value : 0.0019;
        }
        leakage_power () {
            when : "CK&D&SE&SI&RN&IQ";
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
            next_state : "(D&!SE)|(SI&SE)";
            clear : "!RN";
        }
        pin ("CK") {
            direction : "input";
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00312;
            rise_capacitance : 0.00312;
            fall_capacitance : 0.00297;
            min_pulse_width_high : 0.231;
            min_pulse_width_low : 0.274;
            internal_power () {
                when : "!D&!SE&!SI&RN&!IQ";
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
                    values ("0.15, 0.1325, 0.0835", \
                            "0.1775, 0.16, 0.111", \
                            "0.2545, 0.237, 0.188");
                }
                fall_constraint ("cons_3x3") {
                    values ("0.193, 0.1805, 0.1455", \
                            "0.2255, 0.213, 0.178", \
                            "0.3165, 0.304, 0.269");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    values ("-0.059, -0.0415, 0.0075", \
                            "-0.0865, -0.069, -0.02", \
                            "-0.1635, -0.146, -0.097");
                }
                fall_constraint ("cons_3x3") {
                    values ("-0.039, -0.0265, 0.0085", \
                            "-0.0715, -0.059, -0.024", \
                            "-0.1625, -0.15, -0.115");
                }
            }
        }
        pin ("SI") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0034;
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    values ("0.257, 0.2395, 0.1905", \
                            "0.2845, 0.267, 0.218", \
                            "0.3615, 0.344, 0.295");
                }
                fall_constraint ("cons_3x3") {
                    values ("0.297, 0.2845, 0.2495", \
                            "0.3295, 0.317, 0.282", \
                            "0.4205, 0.408, 0.373");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    values ("-0.077, -0.0595, -0.0105", \
                            "-0.1045, -0.087, -0.038", \
                            "-0.1815, -0.164, -0.115");
                }
                fall_constraint ("cons_3x3") {
                    values ("-0.054, -0.0415, -0.0065", \
                            "-0.0865, -0.074, -0.039", \
                            "-0.1775, -0.165, -0.13");
                }
            }
        }
        pin ("SE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0034;
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    values ("0.285, 0.2675, 0.2185", \
                            "0.3125, 0.295, 0.246", \
                            "0.3895, 0.372, 0.323");
                }
                fall_constraint ("cons_3x3") {
                    values ("0.325, 0.3125, 0.2775", \
                            "0.3575, 0.345, 0.31", \
                            "0.4485, 0.436, 0.401");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    values ("-0.049, -0.0315, 0.0175", \
                            "-0.0765, -0.059, -0.01", \
                            "-0.1535, -0.136, -0.087");
                }
                fall_constraint ("cons_3x3") {
                    values ("-0.026, -0.0135, 0.0215", \
                            "-0.0585, -0.046, -0.011", \
                            "-0.1495, -0.137, -0.102");
                }
            }
        }
        pin ("RN") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0034;
            timing () {
                related_pin : "CK";
                timing_type : "recovery_rising";
                rise_constraint ("cons_3x3") {
                    values ("0.271, 0.2535, 0.2045", \
                            "0.2985, 0.281, 0.232", \
                            "0.3755, 0.358, 0.309");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "removal_rising";
                rise_constraint ("cons_3x3") {
                    values ("-0.063, -0.0455, 0.0035", \
                            "-0.0905, -0.073, -0.024", \
                            "-0.1675, -0.15, -0.101");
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
                    values ("0.267, 0.352, 0.692", \
                            "0.283, 0.368, 0.708", \
                            "0.347, 0.432, 0.772");
                }
                rise_transition ("del_3x3") {
                    values ("0.2025, 0.3075, 0.7275", \
                            "0.205, 0.31, 0.73", \
                            "0.215, 0.32, 0.74");
                }
                cell_fall ("del_3x3") {
                    values ("0.288, 0.373, 0.713", \
                            "0.304, 0.389, 0.729", \
                            "0.368, 0.453, 0.793");
                }
                fall_transition ("del_3x3") {
                    values ("0.1325, 0.2375, 0.6575", \
                            "0.135, 0.24, 0.66", \
                            "0.145, 0.25, 0.67");
                }
            }
            timing () {
                related_pin : "RN";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("del_3x3") {
                    values ("0.301, 0.312, 0.346", \
                            "0.317, 0.328, 0.362", \
                            "0.381, 0.392, 0.426");
                }
                fall_transition ("del_3x3") {
                    values ("0.2, 0.22, 0.27", \
                            "0.21, 0.23, 0.28", \
                            "0.25, 0.27, 0.32");
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power ("pwr_3x3") {
                    values ("0.1123, 0.1124, 0.1128", \
                            "0.1125, 0.1126, 0.113", \
                            "0.1133, 0.1134, 0.1138");
                }
                fall_power ("pwr_3x3") {
                    values ("0.1213, 0.1214, 0.1218", \
                            "0.1215, 0.1216, 0.122", \
                            "0.1223, 0.1224, 0.1228");
                }
            }
        }
    }
}
