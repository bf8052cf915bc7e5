library ("kisym__ss_100C_3v00") {
    comment : "kisym ss_100C_3v00: hand-written from the independent bench (tests/bench/seqcase.py) on the Magic extraction with R and C of EDFF010, to build the sequential checks before the characterized file exists; constraint criterion: a data edge (a clock pulse) passes when Q ends at the value the flop should capture and its CK->Q is at most 10% over its settled value, or, where that value leaves Q still, Q moves at most 10% of vdd";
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
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_input_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    lu_table_template ("del_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.3, 0.8, 2");
        index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
    }
    power_lut_template ("pwr_5x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.3, 0.8, 2");
        index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
    }
    lu_table_template ("cons_3x3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("0.05, 0.3, 1");
        index_2 ("0.05, 0.3, 1");
    }
    power_lut_template ("pwr_in_5") {
        variable_1 : "input_transition_time";
        index_1 ("0.05, 0.1, 0.3, 0.8, 2");
    }
    cell ("EDFF010") {
        area : 54.7008;
        cell_footprint : "edff";
        cell_leakage_power : 0.505401;
        leakage_power () {
            when : "!CK&!D&!E&!IQ";
            value : 0.472368;
        }
        leakage_power () {
            when : "!CK&!D&!E&IQ";
            value : 0.675897;
        }
        leakage_power () {
            when : "!CK&!D&E&!IQ";
            value : 0.357345;
        }
        leakage_power () {
            when : "!CK&!D&E&IQ";
            value : 0.785943;
        }
        leakage_power () {
            when : "!CK&D&!E&!IQ";
            value : 0.47229;
        }
        leakage_power () {
            when : "!CK&D&!E&IQ";
            value : 0.549651;
        }
        leakage_power () {
            when : "!CK&D&E&!IQ";
            value : 0.360258;
        }
        leakage_power () {
            when : "!CK&D&E&IQ";
            value : 0.410364;
        }
        leakage_power () {
            when : "CK&!D&!E&!IQ";
            value : 0.398778;
        }
        leakage_power () {
            when : "CK&!D&!E&IQ";
            value : 0.749496;
        }
        leakage_power () {
            when : "CK&!D&E&!IQ";
            value : 0.283763;
        }
        leakage_power () {
            when : "CK&!D&E&IQ";
            value : 0.758646;
        }
        leakage_power () {
            when : "CK&D&!E&!IQ";
            value : 0.3987;
        }
        leakage_power () {
            when : "CK&D&!E&IQ";
            value : 0.623247;
        }
        leakage_power () {
            when : "CK&D&E&!IQ";
            value : 0.283557;
        }
        leakage_power () {
            when : "CK&D&E&IQ";
            value : 0.506118;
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
            capacitance : 0.0034639;
            rise_capacitance : 0.0034639;
            fall_capacitance : 0.00345903;
            min_pulse_width_high : 0.614727;
            min_pulse_width_low : 0.51164;
            internal_power () {
                when : "!D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0790866, 0.078237, 0.0784839, 0.0818958, 0.0956445");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.111962, 0.111666, 0.111627, 0.115006, 0.12925");
                }
            }
            internal_power () {
                when : "!D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0759903, 0.0772434, 0.0773172, 0.0803127, 0.0933399");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.113033, 0.112737, 0.113032, 0.11713, 0.132194");
                }
            }
            internal_power () {
                when : "!D&E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0791067, 0.0783885, 0.0786327, 0.0820149, 0.095697");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.111818, 0.111533, 0.111534, 0.114975, 0.129256");
                }
            }
            internal_power () {
                when : "D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0790872, 0.078237, 0.0784836, 0.0818955, 0.0956442");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.111962, 0.111666, 0.111627, 0.115006, 0.12925");
                }
            }
            internal_power () {
                when : "D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0759933, 0.0772452, 0.0773178, 0.0803121, 0.0933381");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.11303, 0.112735, 0.113031, 0.11713, 0.132194");
                }
            }
            internal_power () {
                when : "D&E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0773121, 0.0766152, 0.0767925, 0.080145, 0.0939582");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.110595, 0.110188, 0.109911, 0.112982, 0.126885");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0124507;
            rise_capacitance : 0.0124507;
            fall_capacitance : 0.01245;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0146102, -0.0147666, -0.0144225, -0.00783168, 0.0117841");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0627522, 0.062949, 0.0634986, 0.0671319, 0.0804108");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.110937, 0.059375, -0.064062", \
                            "0.13125, 0.078125, -0.046875", \
                            "0.282813, 0.23125, 0.109375");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.14375, 0.096875, 0.014063", \
                            "0.1875, 0.140625, 0.05625", \
                            "0.371875, 0.320312, 0.239063");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.05625, 0.107813, 0.226562", \
                            "0.046875, 0.098438, 0.214062", \
                            "0.00625, 0.048438, 0.13125");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.05625, -0.009375, 0.073437", \
                            "-0.098438, -0.051562, 0.034375", \
                            "-0.214062, -0.176563, -0.139063");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0080214;
            rise_capacitance : 0.0080214;
            fall_capacitance : 0.00798737;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0511137, 0.0519198, 0.0561762, 0.066915, 0.088149");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.115725, 0.116308, 0.120158, 0.131992, 0.162299");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.2125, 0.159375, 0.042188", \
                            "0.271875, 0.21875, 0.096875", \
                            "0.407813, 0.354688, 0.226562");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.354688, 0.309375, 0.242188", \
                            "0.417188, 0.373437, 0.304688", \
                            "0.58125, 0.535937, 0.467187");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.140625, -0.096875, 0.003125", \
                            "-0.196875, -0.151562, -0.05625", \
                            "-0.303125, -0.25625, -0.173437");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.170313, -0.120312, -0.014063", \
                            "-0.226562, -0.176563, -0.070312", \
                            "-0.392188, -0.34375, -0.235937");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.1;
            max_transition : 2.5;
            function : "IQ";
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "CK";
                rise_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.176376, 0.174994, 0.174273, 0.173523, 0.173379", \
                            "0.176131, 0.174727, 0.174002, 0.173247, 0.173109", \
                            "0.175945, 0.174476, 0.173735, 0.172977, 0.172845", \
                            "0.179647, 0.178097, 0.177334, 0.176559, 0.176427", \
                            "0.194521, 0.192917, 0.192127, 0.191319, 0.191187");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.174599, 0.17333, 0.172583, 0.171596, 0.171236", \
                            "0.174491, 0.173115, 0.172333, 0.171332, 0.170971", \
                            "0.174655, 0.172932, 0.172028, 0.170984, 0.170618", \
                            "0.178668, 0.176409, 0.175304, 0.174171, 0.173792", \
                            "0.194037, 0.191297, 0.189974, 0.188647, 0.188183");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.74321, 0.815635, 0.890292, 1.13524, 1.8785", \
                            "0.753485, 0.825908, 0.900568, 1.14552, 1.88878", \
                            "0.797412, 0.869832, 0.944497, 1.18945, 1.93272", \
                            "0.904409, 0.976813, 1.05148, 1.29643, 2.03971", \
                            "1.05737, 1.12976, 1.20444, 1.44941, 2.19272");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.188754, 0.289249, 0.403867, 0.83756, 2.38464", \
                            "0.188819, 0.289292, 0.403854, 0.837573, 2.38464", \
                            "0.188914, 0.289349, 0.40389, 0.837585, 2.38463", \
                            "0.188584, 0.289106, 0.403848, 0.83757, 2.38465", \
                            "0.188864, 0.2894, 0.404024, 0.837769, 2.38471");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.752218, 0.832632, 0.913652, 1.16709, 1.85124", \
                            "0.762531, 0.842938, 0.923953, 1.17738, 1.86154", \
                            "0.806117, 0.886523, 0.967536, 1.22096, 1.90512", \
                            "0.912265, 0.992613, 1.07358, 1.32695, 2.01111", \
                            "1.06896, 1.14926, 1.23018, 1.48357, 2.1678");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.21317, 0.305529, 0.408054, 0.764519, 1.9665", \
                            "0.213051, 0.305473, 0.408033, 0.764504, 1.96652", \
                            "0.213153, 0.305542, 0.408022, 0.76453, 1.96652", \
                            "0.213252, 0.305625, 0.408253, 0.764634, 1.96656", \
                            "0.21495, 0.307351, 0.409724, 0.765882, 1.96714");
                }
            }
        }
    }
}
