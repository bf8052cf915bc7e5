library ("kisym__tt_025C_3v30") {
    comment : "kisym tt_025C_3v30: hand-written from the independent bench (tests/bench/seqcase.py) on the Magic extraction with R and C of EDFF010, to build the sequential checks before the characterized file exists; constraint criterion: a data edge (a clock pulse) passes when Q ends at the value the flop should capture and its CK->Q is at most 10% over its settled value, or, where that value leaves Q still, Q moves at most 10% of vdd";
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
        cell_leakage_power : 0.0452295;
        leakage_power () {
            when : "!CK&!D&!E&!IQ";
            value : 0.0441735;
        }
        leakage_power () {
            when : "!CK&!D&!E&IQ";
            value : 0.0598346;
        }
        leakage_power () {
            when : "!CK&!D&E&!IQ";
            value : 0.0324009;
        }
        leakage_power () {
            when : "!CK&!D&E&IQ";
            value : 0.0692898;
        }
        leakage_power () {
            when : "!CK&D&!E&!IQ";
            value : 0.0441735;
        }
        leakage_power () {
            when : "!CK&D&!E&IQ";
            value : 0.0484658;
        }
        leakage_power () {
            when : "!CK&D&E&!IQ";
            value : 0.0324535;
        }
        leakage_power () {
            when : "!CK&D&E&IQ";
            value : 0.0352625;
        }
        leakage_power () {
            when : "CK&!D&!E&!IQ";
            value : 0.0361584;
        }
        leakage_power () {
            when : "CK&!D&!E&IQ";
            value : 0.0678589;
        }
        leakage_power () {
            when : "CK&!D&E&!IQ";
            value : 0.0243859;
        }
        leakage_power () {
            when : "CK&!D&E&IQ";
            value : 0.0674464;
        }
        leakage_power () {
            when : "CK&D&!E&!IQ";
            value : 0.0361584;
        }
        leakage_power () {
            when : "CK&D&!E&IQ";
            value : 0.0564986;
        }
        leakage_power () {
            when : "CK&D&E&!IQ";
            value : 0.0243857;
        }
        leakage_power () {
            when : "CK&D&E&IQ";
            value : 0.0447262;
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
            capacitance : 0.00353121;
            rise_capacitance : 0.0035297;
            fall_capacitance : 0.00353121;
            min_pulse_width_high : 0.421015;
            min_pulse_width_low : 0.358145;
            internal_power () {
                when : "!D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0981235, 0.095044, 0.0958584, 0.105243, 0.136195");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.136421, 0.135955, 0.136984, 0.147, 0.178715");
                }
            }
            internal_power () {
                when : "!D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.094879, 0.0920713, 0.0928594, 0.101964, 0.132492");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.139016, 0.138663, 0.139964, 0.15044, 0.182491");
                }
            }
            internal_power () {
                when : "!D&E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0984591, 0.0951027, 0.0959158, 0.105282, 0.136208");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.136412, 0.135949, 0.136986, 0.147008, 0.178721");
                }
            }
            internal_power () {
                when : "D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0981522, 0.0950436, 0.0958581, 0.105243, 0.136195");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.136421, 0.135956, 0.136984, 0.147, 0.178715");
                }
            }
            internal_power () {
                when : "D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0948628, 0.092071, 0.092859, 0.101963, 0.132491");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.139016, 0.138664, 0.139965, 0.15044, 0.18249");
                }
            }
            internal_power () {
                when : "D&E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.09299, 0.092965, 0.0937711, 0.103139, 0.13419");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.13395, 0.133518, 0.134433, 0.144185, 0.175601");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0126514;
            rise_capacitance : 0.0126514;
            fall_capacitance : 0.0126435;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.00684714, -0.0178316, -0.0146235, 0.000632739, 0.0374811");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.076695, 0.0765372, 0.0776173, 0.0864026, 0.116678");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.059375, 0.014063, -0.071875", \
                            "0.084375, 0.039062, -0.046875", \
                            "0.190625, 0.15, 0.08125");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.085938, 0.048438, -0.001563", \
                            "0.13125, 0.092188, 0.042188", \
                            "0.295312, 0.251563, 0.217188");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.054688, 0.1, 0.18125", \
                            "0.042188, 0.0875, 0.164062", \
                            "0.0625, 0.096875, 0.132812");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.029687, 0.009375, 0.057813", \
                            "-0.070312, -0.034375, 0.015625", \
                            "-0.115625, -0.114063, -0.1375");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00821709;
            rise_capacitance : 0.00821485;
            fall_capacitance : 0.00821709;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0644695, 0.0620436, 0.0675979, 0.0845183, 0.130738");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.154795, 0.15501, 0.160292, 0.180387, 0.233709");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.13125, 0.085938, 0.020312", \
                            "0.1875, 0.142187, 0.065625", \
                            "0.276563, 0.229687, 0.1375");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.228125, 0.196875, 0.160938", \
                            "0.292188, 0.260938, 0.225", \
                            "0.435937, 0.407813, 0.370313");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.089062, -0.053125, 0.020312", \
                            "-0.135937, -0.1, -0.035937", \
                            "-0.192188, -0.154688, -0.10625");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.103125, -0.060937, 0.0125", \
                            "-0.164062, -0.120312, -0.048438", \
                            "-0.323438, -0.28125, -0.210938");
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
                    values ("0.215275, 0.213028, 0.211863, 0.210675, 0.20957", \
                            "0.215038, 0.212795, 0.211632, 0.210441, 0.209349", \
                            "0.216074, 0.213831, 0.212673, 0.2115, 0.210335", \
                            "0.226379, 0.224133, 0.222978, 0.221767, 0.220602", \
                            "0.259008, 0.256752, 0.255595, 0.25439, 0.253318");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.216406, 0.212671, 0.21085, 0.208958, 0.207915", \
                            "0.21618, 0.212438, 0.210606, 0.208694, 0.207661", \
                            "0.216989, 0.213198, 0.211334, 0.209434, 0.208324", \
                            "0.226987, 0.223092, 0.221158, 0.219257, 0.218033", \
                            "0.260255, 0.256188, 0.254103, 0.251938, 0.250578");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.525273, 0.575866, 0.629106, 0.808076, 1.36435", \
                            "0.534528, 0.585136, 0.638387, 0.817316, 1.3736", \
                            "0.575052, 0.625649, 0.678899, 0.857777, 1.41401", \
                            "0.655548, 0.706135, 0.75939, 0.93827, 1.49438", \
                            "0.745784, 0.796343, 0.849593, 1.02849, 1.58461");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.131328, 0.204735, 0.289551, 0.615036, 1.77779", \
                            "0.131108, 0.204716, 0.289674, 0.615022, 1.77778", \
                            "0.13167, 0.204736, 0.289784, 0.615023, 1.77777", \
                            "0.131532, 0.204764, 0.289679, 0.615054, 1.77781", \
                            "0.13152, 0.204732, 0.28967, 0.615125, 1.77788");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.522254, 0.579662, 0.63761, 0.820468, 1.31962", \
                            "0.531495, 0.588915, 0.646851, 0.829688, 1.32883", \
                            "0.571405, 0.628761, 0.686689, 0.8695, 1.36866", \
                            "0.652312, 0.709602, 0.767459, 0.950177, 1.44934", \
                            "0.745843, 0.803073, 0.860849, 1.04357, 1.54283");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.14856, 0.213833, 0.286544, 0.540358, 1.39796", \
                            "0.148855, 0.213887, 0.286576, 0.540388, 1.39799", \
                            "0.148781, 0.213764, 0.286514, 0.540278, 1.39798", \
                            "0.148869, 0.21408, 0.28679, 0.540521, 1.39804", \
                            "0.151202, 0.216004, 0.28838, 0.541805, 1.39876");
                }
            }
        }
    }
}
