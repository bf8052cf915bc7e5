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
        cell_leakage_power : 0.530474;
        leakage_power () {
            when : "!CK&!D&!E&!IQ";
            value : 0.497435;
        }
        leakage_power () {
            when : "!CK&!D&!E&IQ";
            value : 0.700972;
        }
        leakage_power () {
            when : "!CK&!D&E&!IQ";
            value : 0.382428;
        }
        leakage_power () {
            when : "!CK&!D&E&IQ";
            value : 0.811014;
        }
        leakage_power () {
            when : "!CK&D&!E&!IQ";
            value : 0.497359;
        }
        leakage_power () {
            when : "!CK&D&!E&IQ";
            value : 0.574726;
        }
        leakage_power () {
            when : "!CK&D&E&!IQ";
            value : 0.385339;
        }
        leakage_power () {
            when : "!CK&D&E&IQ";
            value : 0.43544;
        }
        leakage_power () {
            when : "CK&!D&!E&!IQ";
            value : 0.423838;
        }
        leakage_power () {
            when : "CK&!D&!E&IQ";
            value : 0.774554;
        }
        leakage_power () {
            when : "CK&!D&E&!IQ";
            value : 0.308838;
        }
        leakage_power () {
            when : "CK&!D&E&IQ";
            value : 0.783717;
        }
        leakage_power () {
            when : "CK&D&!E&!IQ";
            value : 0.423761;
        }
        leakage_power () {
            when : "CK&D&!E&IQ";
            value : 0.648323;
        }
        leakage_power () {
            when : "CK&D&E&!IQ";
            value : 0.308633;
        }
        leakage_power () {
            when : "CK&D&E&IQ";
            value : 0.531201;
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
            capacitance : 0.00367537;
            rise_capacitance : 0.00367537;
            fall_capacitance : 0.00366203;
            min_pulse_width_high : 0.53373;
            min_pulse_width_low : 0.549023;
            internal_power () {
                when : "!D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.079791, 0.0790497, 0.0796836, 0.0834045, 0.0975075");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.114604, 0.11417, 0.114274, 0.118528, 0.134724");
                }
            }
            internal_power () {
                when : "!D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.076587, 0.0778035, 0.0782811, 0.0816261, 0.0951267");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.115981, 0.115522, 0.115914, 0.120782, 0.137663");
                }
            }
            internal_power () {
                when : "!D&E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0798156, 0.0791481, 0.0797793, 0.0834753, 0.0975312");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.114517, 0.114094, 0.114233, 0.118529, 0.134735");
                }
            }
            internal_power () {
                when : "D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0797916, 0.0790491, 0.079683, 0.0834039, 0.0975075");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.114605, 0.114171, 0.114275, 0.118529, 0.134724");
                }
            }
            internal_power () {
                when : "D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.07659, 0.0778047, 0.0782814, 0.0816249, 0.0951252");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.115979, 0.115521, 0.115913, 0.120783, 0.137663");
                }
            }
            internal_power () {
                when : "D&E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0778476, 0.0773694, 0.0779229, 0.0815889, 0.0957318");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.113177, 0.112616, 0.112508, 0.116503, 0.132412");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0124515;
            rise_capacitance : 0.0124515;
            fall_capacitance : 0.0124507;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0145969, -0.0147317, -0.0143957, -0.00781521, 0.0117885");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0627036, 0.0629073, 0.0634683, 0.0671109, 0.0803982");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.157812, 0.10625, 0.007812", \
                            "0.178125, 0.125, 0.025", \
                            "0.329688, 0.278125, 0.18125");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.19375, 0.14375, 0.090625", \
                            "0.2375, 0.1875, 0.132812", \
                            "0.426562, 0.371875, 0.315625");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.023438, 0.075, 0.167187", \
                            "0.015625, 0.065625, 0.15625", \
                            "0.00625, 0.04375, 0.095312");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.085938, -0.042188, 0.00625", \
                            "-0.128125, -0.084375, -0.032813", \
                            "-0.228125, -0.198437, -0.195312");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0080215;
            rise_capacitance : 0.0080215;
            fall_capacitance : 0.0079875;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0510906, 0.0518688, 0.0561312, 0.0668691, 0.0880887");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.115794, 0.116362, 0.120198, 0.132019, 0.162295");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.257812, 0.20625, 0.11875", \
                            "0.317187, 0.265625, 0.173437", \
                            "0.453125, 0.401563, 0.3");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.38125, 0.340625, 0.304688", \
                            "0.44375, 0.403125, 0.36875", \
                            "0.60625, 0.565625, 0.529687");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.173437, -0.132812, -0.065625", \
                            "-0.229687, -0.1875, -0.125", \
                            "-0.3375, -0.292188, -0.240625");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.19375, -0.146875, -0.065625", \
                            "-0.25, -0.201563, -0.121875", \
                            "-0.414062, -0.367188, -0.2875");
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
                    values ("0.177775, 0.176253, 0.175443, 0.174558, 0.174342", \
                            "0.177547, 0.176009, 0.175196, 0.174309, 0.174099", \
                            "0.177546, 0.175955, 0.175129, 0.174237, 0.174033", \
                            "0.181575, 0.179919, 0.179076, 0.178167, 0.177963", \
                            "0.19703, 0.195333, 0.194473, 0.193542, 0.193347");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.175655, 0.174063, 0.173208, 0.172188, 0.171811", \
                            "0.175534, 0.173863, 0.17298, 0.171946, 0.171568", \
                            "0.175755, 0.173809, 0.172831, 0.171761, 0.171379", \
                            "0.179905, 0.177517, 0.176366, 0.175218, 0.174826", \
                            "0.195523, 0.192772, 0.191449, 0.190138, 0.189674");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.695349, 0.767852, 0.84257, 1.08759, 1.83079", \
                            "0.706207, 0.7787, 0.853408, 1.09843, 1.84164", \
                            "0.751045, 0.823541, 0.898249, 1.14327, 1.88649", \
                            "0.843308, 0.915819, 0.990536, 1.23555, 1.97878", \
                            "0.945626, 1.01812, 1.09286, 1.33792, 2.08119");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.191359, 0.291601, 0.405859, 0.838861, 2.385", \
                            "0.191042, 0.291396, 0.405897, 0.838791, 2.385", \
                            "0.191057, 0.291403, 0.405888, 0.838782, 2.38499", \
                            "0.19107, 0.291407, 0.405882, 0.838813, 2.38501", \
                            "0.190998, 0.291347, 0.405898, 0.838937, 2.38505");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.689654, 0.769583, 0.850309, 1.10332, 1.78724", \
                            "0.700478, 0.780413, 0.861138, 1.11415, 1.79807", \
                            "0.744766, 0.824686, 0.9054, 1.15841, 1.84233", \
                            "0.835424, 0.915243, 0.995882, 1.24882, 1.93276", \
                            "0.937253, 1.01696, 1.0975, 1.35039, 2.03439");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.212876, 0.304828, 0.40713, 0.763569, 1.96606", \
                            "0.212898, 0.304755, 0.407051, 0.763568, 1.96608", \
                            "0.212867, 0.304793, 0.407117, 0.763607, 1.96609", \
                            "0.212913, 0.304949, 0.407267, 0.763696, 1.96611", \
                            "0.214026, 0.305899, 0.408275, 0.764587, 1.96658");
                }
            }
        }
    }
}
