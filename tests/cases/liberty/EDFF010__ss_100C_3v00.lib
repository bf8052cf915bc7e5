library ("kisym__ss_100C_3v00") {
    comment : "kisym ss_100C_3v00: written from the independent bench (tests/bench/seqcase.py) on the Magic extraction with R and C of EDFF010, to build the sequential checks before the characterized file exists; constraint criterion: a data edge (a clock pulse) passes when Q ends at the value the flop should capture and its CK->Q is at most 10% over its settled value, or, where that value leaves Q still, Q moves at most 10% of vdd";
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
            capacitance : 0.0036791;
            rise_capacitance : 0.0036791;
            fall_capacitance : 0.00367423;
            min_pulse_width_high : 0.53373;
            min_pulse_width_low : 0.549023;
            internal_power () {
                when : "!D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0803862, 0.0791595, 0.0790647, 0.08265, 0.0971634");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.115742, 0.11521, 0.114985, 0.118894, 0.134802");
                }
            }
            internal_power () {
                when : "!D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0770664, 0.0761418, 0.0760374, 0.0795789, 0.0940326");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.118771, 0.118212, 0.117994, 0.121968, 0.137911");
                }
            }
            internal_power () {
                when : "!D&E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0804108, 0.0791841, 0.0790929, 0.0826776, 0.0971799");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.11575, 0.115218, 0.114993, 0.1189, 0.134806");
                }
            }
            internal_power () {
                when : "D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0803862, 0.0791595, 0.0790647, 0.08265, 0.0971634");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.115743, 0.11521, 0.114985, 0.118894, 0.134802");
                }
            }
            internal_power () {
                when : "D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0770664, 0.0761412, 0.0760371, 0.0795786, 0.094032");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.118771, 0.118212, 0.117993, 0.121968, 0.13791");
                }
            }
            internal_power () {
                when : "D&E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0785772, 0.0776223, 0.0774954, 0.0810363, 0.0955689");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.11372, 0.113176, 0.112924, 0.116714, 0.132422");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0128215;
            rise_capacitance : 0.0128215;
            fall_capacitance : 0.0128043;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0157764, -0.0159148, -0.0151728, -0.00816942, 0.0116839");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0640326, 0.0640488, 0.0641697, 0.0674184, 0.0804984");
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
            capacitance : 0.00818067;
            rise_capacitance : 0.00818067;
            fall_capacitance : 0.0081697;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0514056, 0.0509835, 0.0516759, 0.0576873, 0.0791481");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.135967, 0.135391, 0.135859, 0.142119, 0.165526");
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
                            "0.191057, 0.291403, 0.405888, 0.838781, 2.38499", \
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
