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
            capacitance : 0.00346883;
            rise_capacitance : 0.00346387;
            fall_capacitance : 0.00346883;
            min_pulse_width_high : 0.614727;
            min_pulse_width_low : 0.490117;
            internal_power () {
                when : "!D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0901269, 0.0784995, 0.0785811, 0.0819687, 0.0956919");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.11251, 0.11178, 0.111701, 0.115071, 0.129301");
                }
            }
            internal_power () {
                when : "!D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0793143, 0.0772056, 0.0773037, 0.0803085, 0.0933369");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.112928, 0.112731, 0.113017, 0.117124, 0.13219");
                }
            }
            internal_power () {
                when : "!D&E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0898842, 0.0786459, 0.078729, 0.0820875, 0.0957438");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.112373, 0.11165, 0.111611, 0.115042, 0.129308");
                }
            }
            internal_power () {
                when : "D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0906654, 0.0785046, 0.0785811, 0.0819684, 0.0956916");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.112529, 0.111781, 0.111701, 0.115072, 0.129301");
                }
            }
            internal_power () {
                when : "D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0791535, 0.0772065, 0.0773043, 0.0803076, 0.0933351");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.11292, 0.112729, 0.113016, 0.117124, 0.13219");
                }
            }
            internal_power () {
                when : "D&E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0765618, 0.0766047, 0.0767856, 0.0801429, 0.0939558");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.110419, 0.110195, 0.109902, 0.112979, 0.126882");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0124596;
            rise_capacitance : 0.012451;
            fall_capacitance : 0.0124596;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0180413, -0.0145304, -0.0144225, -0.00783135, 0.0117848");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0645999, 0.063018, 0.0635106, 0.0671424, 0.080421");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.110937, 0.059375, -0.060937", \
                            "0.13125, 0.079687, -0.04375", \
                            "0.285937, 0.23125, 0.1125");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.14375, 0.096875, 0.014063", \
                            "0.1875, 0.140625, 0.05625", \
                            "0.378125, 0.31875, 0.240625");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.060937, 0.1125, 0.23125", \
                            "0.053125, 0.103125, 0.21875", \
                            "0.03125, 0.065625, 0.145313");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.034375, 0, 0.076563", \
                            "-0.070312, -0.039062, 0.0375", \
                            "-0.04375, -0.10625, -0.13125");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00802167;
            rise_capacitance : 0.00802167;
            fall_capacitance : 0.0080168;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.061962, 0.0519195, 0.0561762, 0.0669201, 0.0881499");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.115808, 0.116346, 0.120145, 0.131992, 0.162296");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.210938, 0.159375, 0.042188", \
                            "0.270312, 0.21875, 0.096875", \
                            "0.40625, 0.354688, 0.229687");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.290625, 0.284375, 0.240625", \
                            "0.354688, 0.348437, 0.304688", \
                            "0.501563, 0.501563, 0.465625");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.135937, -0.09375, -0.001563", \
                            "-0.189062, -0.148438, -0.0625", \
                            "-0.285937, -0.246875, -0.171875");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.153125, -0.110937, -0.00625", \
                            "-0.203125, -0.165625, -0.0625", \
                            "-0.315625, -0.31875, -0.228125");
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
                    values ("0.176098, 0.174693, 0.174033, 0.173634, 0.167622", \
                            "0.176023, 0.174607, 0.173953, 0.173541, 0.167559", \
                            "0.176395, 0.174962, 0.174329, 0.173859, 0.167919", \
                            "0.180976, 0.17953, 0.17893, 0.178686, 0.172854", \
                            "0.196526, 0.195068, 0.19448, 0.194421, 0.190308");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.175061, 0.173388, 0.172839, 0.172178, 0.171662", \
                            "0.17505, 0.1733, 0.172704, 0.171973, 0.171436", \
                            "0.17544, 0.173443, 0.172682, 0.171869, 0.171086", \
                            "0.179664, 0.177276, 0.176249, 0.175536, 0.17428", \
                            "0.195117, 0.192366, 0.19107, 0.190038, 0.188732");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.739974, 0.812339, 0.886899, 1.13342, 1.87756", \
                            "0.750727, 0.823096, 0.89767, 1.14379, 1.88787", \
                            "0.795991, 0.868388, 0.943009, 1.18813, 1.93196", \
                            "0.904563, 0.977002, 1.0517, 1.29661, 2.0393", \
                            "1.0581, 1.13056, 1.20531, 1.45041, 2.1927");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.189546, 0.29012, 0.404736, 0.838217, 2.38511", \
                            "0.189492, 0.290058, 0.404674, 0.83821, 2.3851", \
                            "0.189357, 0.289901, 0.404503, 0.838164, 2.38507", \
                            "0.188841, 0.289506, 0.404285, 0.837982, 2.38502", \
                            "0.189107, 0.289723, 0.404359, 0.838085, 2.38501");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.751684, 0.832122, 0.913152, 1.16732, 1.85163", \
                            "0.762158, 0.842586, 0.923611, 1.17761, 1.86192", \
                            "0.806081, 0.886511, 0.967537, 1.22116, 1.90549", \
                            "0.912252, 0.992619, 1.0736, 1.32698, 2.01126", \
                            "1.06842, 1.14873, 1.22965, 1.48305, 2.16734");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.213346, 0.305712, 0.408181, 0.764643, 1.96655", \
                            "0.213126, 0.30568, 0.408287, 0.764648, 1.96656", \
                            "0.213306, 0.305702, 0.408163, 0.764652, 1.96656", \
                            "0.213368, 0.305745, 0.408362, 0.764716, 1.96659", \
                            "0.214994, 0.307386, 0.409815, 0.76591, 1.96716");
                }
            }
        }
    }
}
