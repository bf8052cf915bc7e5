library ("kisym__ss_100C_3v00") {
    comment : "kisym ss_100C_3v00: hand-written from the independent bench (tests/bench/seqcase.py) on the hand CDL of EDFF010, to build the sequential checks before the characterized file exists; constraint criterion: a capture within 10% of its settled CK->Q, or a wrong value";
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
        area : 58.608;
        cell_footprint : "edff";
        cell_leakage_power : 0.49904;
        leakage_power () {
            when : "!CK&!D&!E&!IQ";
            value : 0.466473;
        }
        leakage_power () {
            when : "!CK&!D&!E&IQ";
            value : 0.666558;
        }
        leakage_power () {
            when : "!CK&!D&E&!IQ";
            value : 0.352461;
        }
        leakage_power () {
            when : "!CK&!D&E&IQ";
            value : 0.780075;
        }
        leakage_power () {
            when : "!CK&D&!E&!IQ";
            value : 0.466446;
        }
        leakage_power () {
            when : "!CK&D&!E&IQ";
            value : 0.540363;
        }
        leakage_power () {
            when : "!CK&D&E&!IQ";
            value : 0.356769;
        }
        leakage_power () {
            when : "!CK&D&E&IQ";
            value : 0.405894;
        }
        leakage_power () {
            when : "CK&!D&!E&!IQ";
            value : 0.393009;
        }
        leakage_power () {
            when : "CK&!D&!E&IQ";
            value : 0.740022;
        }
        leakage_power () {
            when : "CK&!D&E&!IQ";
            value : 0.278995;
        }
        leakage_power () {
            when : "CK&!D&E&IQ";
            value : 0.752169;
        }
        leakage_power () {
            when : "CK&D&!E&!IQ";
            value : 0.392979;
        }
        leakage_power () {
            when : "CK&D&!E&IQ";
            value : 0.61383;
        }
        leakage_power () {
            when : "CK&D&E&!IQ";
            value : 0.278875;
        }
        leakage_power () {
            when : "CK&D&E&IQ";
            value : 0.499725;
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
            capacitance : 0.00245294;
            rise_capacitance : 0.00245175;
            fall_capacitance : 0.00245294;
            min_pulse_width_high : 0.331523;
            min_pulse_width_low : 0.275449;
            internal_power () {
                when : "!D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0308883, 0.0304581, 0.0309, 0.0365229, 0.0544611");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0502446, 0.0498165, 0.0503286, 0.0559827, 0.073431");
                }
            }
            internal_power () {
                when : "!D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0290108, 0.0278577, 0.0282347, 0.0337014, 0.0514623");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.052857, 0.0524337, 0.0530391, 0.058809, 0.0764115");
                }
            }
            internal_power () {
                when : "!D&E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0310308, 0.0305448, 0.0309759, 0.0365646, 0.0544614");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0502722, 0.0498474, 0.0503481, 0.0560079, 0.0734295");
                }
            }
            internal_power () {
                when : "D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0308886, 0.0304584, 0.0308997, 0.0365229, 0.0544611");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0502443, 0.0498168, 0.0503283, 0.0559833, 0.073431");
                }
            }
            internal_power () {
                when : "D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0290095, 0.0278562, 0.0282337, 0.0337011, 0.051462");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0528582, 0.0524325, 0.0530397, 0.0588075, 0.0764109");
                }
            }
            internal_power () {
                when : "D&E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0296005, 0.0292918, 0.0296606, 0.0353019, 0.0533562");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0479826, 0.0475401, 0.0478926, 0.0533235, 0.0706701");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0068989;
            rise_capacitance : 0.0068989;
            fall_capacitance : 0.00688667;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0115345, -0.0118467, -0.00968349, -0.000612999, 0.0196044");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0362988, 0.0363636, 0.0371997, 0.0423759, 0.0588318");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.1, 0.054688, -0.017188", \
                            "0.142187, 0.096875, 0.025", \
                            "0.278125, 0.234375, 0.18125");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.082813, 0.053125, 0.025", \
                            "0.139063, 0.10625, 0.078125", \
                            "0.296875, 0.259375, 0.24375");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.0125, 0.060937, 0.125", \
                            "-0.017188, 0.026563, 0.089062", \
                            "-0.004688, 0.01875, 0.029687");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.028125, -0.001563, 0.01875", \
                            "-0.073437, -0.05, -0.029687", \
                            "-0.079687, -0.084375, -0.139063");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00396067;
            rise_capacitance : 0.00394883;
            fall_capacitance : 0.00396067;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0269925, 0.0267363, 0.029064, 0.037911, 0.0637137");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0677964, 0.06762, 0.0687681, 0.076251, 0.104365");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.154688, 0.109375, 0.04375", \
                            "0.210938, 0.165625, 0.092188", \
                            "0.276563, 0.23125, 0.15625");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.1875, 0.164062, 0.15", \
                            "0.248438, 0.225, 0.210938", \
                            "0.360938, 0.3375, 0.321875");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.082813, -0.057813, -0.009375", \
                            "-0.132812, -0.103125, -0.064062", \
                            "-0.182812, -0.148438, -0.120312");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.098438, -0.05625, 0.004688", \
                            "-0.15625, -0.114063, -0.053125", \
                            "-0.282813, -0.242188, -0.185938");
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
                    values ("0.0872451, 0.0862467, 0.0862578, 0.086832, 0.085887", \
                            "0.0867642, 0.0857757, 0.0857841, 0.086409, 0.085548", \
                            "0.0872223, 0.0862461, 0.086265, 0.086883, 0.08619", \
                            "0.0932907, 0.0923163, 0.0923229, 0.092907, 0.092673", \
                            "0.112118, 0.111079, 0.111066, 0.111606, 0.112014");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.083043, 0.0805881, 0.0802332, 0.0804066, 0.0806253", \
                            "0.0826239, 0.0801366, 0.0797946, 0.0800085, 0.0802542", \
                            "0.0828162, 0.0802947, 0.079947, 0.080157, 0.0803844", \
                            "0.0884298, 0.0857943, 0.0853368, 0.0855144, 0.0857697", \
                            "0.107284, 0.104458, 0.103852, 0.10389, 0.104178");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.369683, 0.438447, 0.505355, 0.724223, 1.42773", \
                            "0.379638, 0.448389, 0.515294, 0.734127, 1.43763", \
                            "0.4218, 0.490535, 0.557451, 0.776282, 1.4798", \
                            "0.486549, 0.555273, 0.622188, 0.841039, 1.54461", \
                            "0.562203, 0.630891, 0.697836, 0.916721, 1.62037");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.104388, 0.199323, 0.304917, 0.71581, 2.20178", \
                            "0.104273, 0.19945, 0.304951, 0.715807, 2.20178", \
                            "0.104178, 0.199679, 0.304929, 0.71584, 2.20177", \
                            "0.104122, 0.199553, 0.30503, 0.715933, 2.20183", \
                            "0.103835, 0.199701, 0.305189, 0.716171, 2.20187");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.390545, 0.469697, 0.543608, 0.760132, 1.39413", \
                            "0.400507, 0.479657, 0.553558, 0.770051, 1.40406", \
                            "0.442846, 0.521918, 0.595785, 0.812307, 1.44639", \
                            "0.512601, 0.591592, 0.665416, 0.882, 1.51634", \
                            "0.598039, 0.676901, 0.75068, 0.967625, 1.60233");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.123012, 0.212546, 0.303091, 0.629169, 1.80083", \
                            "0.123154, 0.212448, 0.303045, 0.629177, 1.80082", \
                            "0.12344, 0.212396, 0.303062, 0.62928, 1.8008", \
                            "0.12399, 0.213491, 0.303943, 0.62972, 1.80091", \
                            "0.126643, 0.216118, 0.306431, 0.631307, 1.80151");
                }
            }
        }
    }
}
