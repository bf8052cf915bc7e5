library ("kisym__tt_025C_3v30") {
    comment : "kisym tt_025C_3v30: written from the independent bench (tests/bench/seqcase.py) on the source CDL of SDFFR010, to build the sequential checks before the characterized file exists; constraint criterion: a data edge (a clock pulse) passes when Q ends at the value the flop should capture and its CK->Q is at most 10% over its settled value, or, where that value leaves Q still, Q moves at most 10% of vdd";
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
    cell ("SDFFR010") {
        area : 74.2368;
        cell_footprint : "sdffr";
        cell_leakage_power : 0.0378299;
        leakage_power () {
            when : "!CK&!D&!SI&!SE&!RN&!IQ";
            value : 0.027207;
        }
        leakage_power () {
            when : "!CK&!D&!SI&!SE&RN&!IQ";
            value : 0.0454336;
        }
        leakage_power () {
            when : "!CK&!D&!SI&!SE&RN&IQ";
            value : 0.0709782;
        }
        leakage_power () {
            when : "!CK&!D&!SI&SE&!RN&!IQ";
            value : 0.0154359;
        }
        leakage_power () {
            when : "!CK&!D&!SI&SE&RN&!IQ";
            value : 0.0336626;
        }
        leakage_power () {
            when : "!CK&!D&!SI&SE&RN&IQ";
            value : 0.0592064;
        }
        leakage_power () {
            when : "!CK&!D&SI&!SE&!RN&!IQ";
            value : 0.0271717;
        }
        leakage_power () {
            when : "!CK&!D&SI&!SE&RN&!IQ";
            value : 0.0453983;
        }
        leakage_power () {
            when : "!CK&!D&SI&!SE&RN&IQ";
            value : 0.070942;
        }
        leakage_power () {
            when : "!CK&!D&SI&SE&!RN&!IQ";
            value : 0.0232176;
        }
        leakage_power () {
            when : "!CK&!D&SI&SE&RN&!IQ";
            value : 0.0330668;
        }
        leakage_power () {
            when : "!CK&!D&SI&SE&RN&IQ";
            value : 0.0358858;
        }
        leakage_power () {
            when : "!CK&D&!SI&!SE&!RN&!IQ";
            value : 0.0349915;
        }
        leakage_power () {
            when : "!CK&D&!SI&!SE&RN&!IQ";
            value : 0.0448406;
        }
        leakage_power () {
            when : "!CK&D&!SI&!SE&RN&IQ";
            value : 0.0476602;
        }
        leakage_power () {
            when : "!CK&D&!SI&SE&!RN&!IQ";
            value : 0.0154008;
        }
        leakage_power () {
            when : "!CK&D&!SI&SE&RN&!IQ";
            value : 0.0336272;
        }
        leakage_power () {
            when : "!CK&D&!SI&SE&RN&IQ";
            value : 0.0591714;
        }
        leakage_power () {
            when : "!CK&D&SI&!SE&!RN&!IQ";
            value : 0.0349594;
        }
        leakage_power () {
            when : "!CK&D&SI&!SE&RN&!IQ";
            value : 0.0448086;
        }
        leakage_power () {
            when : "!CK&D&SI&!SE&RN&IQ";
            value : 0.0476276;
        }
        leakage_power () {
            when : "!CK&D&SI&SE&!RN&!IQ";
            value : 0.0231852;
        }
        leakage_power () {
            when : "!CK&D&SI&SE&RN&!IQ";
            value : 0.0330348;
        }
        leakage_power () {
            when : "!CK&D&SI&SE&RN&IQ";
            value : 0.0358529;
        }
        leakage_power () {
            when : "CK&!D&!SI&!SE&!RN&!IQ";
            value : 0.0266196;
        }
        leakage_power () {
            when : "CK&!D&!SI&!SE&RN&!IQ";
            value : 0.0374595;
        }
        leakage_power () {
            when : "CK&!D&!SI&!SE&RN&IQ";
            value : 0.068644;
        }
        leakage_power () {
            when : "CK&!D&!SI&SE&!RN&!IQ";
            value : 0.0148485;
        }
        leakage_power () {
            when : "CK&!D&!SI&SE&RN&!IQ";
            value : 0.0256887;
        }
        leakage_power () {
            when : "CK&!D&!SI&SE&RN&IQ";
            value : 0.0568722;
        }
        leakage_power () {
            when : "CK&!D&SI&!SE&!RN&!IQ";
            value : 0.0265851;
        }
        leakage_power () {
            when : "CK&!D&SI&!SE&RN&!IQ";
            value : 0.0374252;
        }
        leakage_power () {
            when : "CK&!D&SI&!SE&RN&IQ";
            value : 0.0686118;
        }
        leakage_power () {
            when : "CK&!D&SI&SE&!RN&!IQ";
            value : 0.0147119;
        }
        leakage_power () {
            when : "CK&!D&SI&SE&RN&!IQ";
            value : 0.0255518;
        }
        leakage_power () {
            when : "CK&!D&SI&SE&RN&IQ";
            value : 0.0453771;
        }
        leakage_power () {
            when : "CK&D&!SI&!SE&!RN&!IQ";
            value : 0.0264857;
        }
        leakage_power () {
            when : "CK&D&!SI&!SE&RN&!IQ";
            value : 0.0373256;
        }
        leakage_power () {
            when : "CK&D&!SI&!SE&RN&IQ";
            value : 0.0571509;
        }
        leakage_power () {
            when : "CK&D&!SI&SE&!RN&!IQ";
            value : 0.0148136;
        }
        leakage_power () {
            when : "CK&D&!SI&SE&RN&!IQ";
            value : 0.0256535;
        }
        leakage_power () {
            when : "CK&D&!SI&SE&RN&IQ";
            value : 0.0568371;
        }
        leakage_power () {
            when : "CK&D&SI&!SE&!RN&!IQ";
            value : 0.0264535;
        }
        leakage_power () {
            when : "CK&D&SI&!SE&RN&!IQ";
            value : 0.0372934;
        }
        leakage_power () {
            when : "CK&D&SI&!SE&RN&IQ";
            value : 0.0571186;
        }
        leakage_power () {
            when : "CK&D&SI&SE&!RN&!IQ";
            value : 0.0146797;
        }
        leakage_power () {
            when : "CK&D&SI&SE&RN&!IQ";
            value : 0.0255196;
        }
        leakage_power () {
            when : "CK&D&SI&SE&RN&IQ";
            value : 0.0453448;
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
            capacitance : 0.00272352;
            rise_capacitance : 0.00271218;
            fall_capacitance : 0.00272352;
            min_pulse_width_high : 0.20295;
            min_pulse_width_low : 0.220507;
            internal_power () {
                when : "!D&!SI&!SE&RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0391106, 0.0381193, 0.041054, 0.0547688, 0.0942688");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0653377, 0.0651337, 0.0686308, 0.082963, 0.122191");
                }
            }
            internal_power () {
                when : "!D&!SI&SE&RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0391146, 0.038119, 0.0410536, 0.0547698, 0.0942685");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.065337, 0.0651328, 0.0686308, 0.082965, 0.122192");
                }
            }
            internal_power () {
                when : "!D&SI&!SE&RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0391109, 0.0381196, 0.0410536, 0.0547688, 0.0942685");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0653377, 0.0651337, 0.0686308, 0.082963, 0.122191");
                }
            }
            internal_power () {
                when : "!D&SI&SE&RN&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.037261, 0.0366105, 0.0394795, 0.0532561, 0.0929181");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0624106, 0.0621905, 0.065573, 0.0797465, 0.119169");
                }
            }
            internal_power () {
                when : "D&!SI&!SE&RN&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0372689, 0.0366181, 0.0394815, 0.053259, 0.0929191");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0624113, 0.0621905, 0.0655726, 0.0797465, 0.11917");
                }
            }
            internal_power () {
                when : "D&!SI&SE&RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0391146, 0.038119, 0.0410536, 0.0547694, 0.0942685");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.065337, 0.0651328, 0.0686308, 0.082965, 0.122192");
                }
            }
            internal_power () {
                when : "D&SI&!SE&RN&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0372682, 0.0366175, 0.0394812, 0.0532587, 0.0929188");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0624109, 0.0621905, 0.0655726, 0.0797461, 0.11917");
                }
            }
            internal_power () {
                when : "D&SI&SE&RN&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0372606, 0.0366102, 0.0394792, 0.0532561, 0.0929178");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0624103, 0.0621905, 0.065573, 0.0797465, 0.119169");
                }
            }
            internal_power () {
                when : "!RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0674289, 0.0663676, 0.0692825, 0.0832669, 0.123086");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0653628, 0.0651569, 0.0686383, 0.0829504, 0.122168");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00747239;
            rise_capacitance : 0.00747239;
            fall_capacitance : 0.00745342;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0226585, -0.022364, -0.016548, 0.000935045, 0.0391165");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0569943, 0.0570121, 0.0593139, 0.070918, 0.105997");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.070312, 0.042188, 0.03125", \
                            "0.115625, 0.089062, 0.079687", \
                            "0.195312, 0.170313, 0.173437");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.084375, 0.070312, 0.095312", \
                            "0.1375, 0.11875, 0.145313", \
                            "0.276563, 0.257812, 0.292188");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.007812, 0.039062, 0.051562", \
                            "-0.009375, 0.009375, 0.010937", \
                            "0.034375, 0.034375, 0");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.042188, -0.035937, -0.064062", \
                            "-0.079687, -0.08125, -0.1125", \
                            "-0.092188, -0.1125, -0.203125");
                }
            }
        }
        pin ("SI") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00747097;
            rise_capacitance : 0.00747097;
            fall_capacitance : 0.00745594;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0136773, -0.0133546, -0.00752704, 0.0100037, 0.0481493");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0480942, 0.0481239, 0.0505088, 0.0621489, 0.0972249");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.078125, 0.05, 0.039062", \
                            "0.11875, 0.092188, 0.082813", \
                            "0.198437, 0.171875, 0.176563");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.076563, 0.064062, 0.0875", \
                            "0.134375, 0.115625, 0.142187", \
                            "0.275, 0.25625, 0.290625");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.001563, 0.03125, 0.045312", \
                            "-0.014063, 0.004688, 0.007812", \
                            "0.034375, 0.032813, -0.001563");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.035937, -0.029687, -0.05625", \
                            "-0.076563, -0.078125, -0.109375", \
                            "-0.089062, -0.109375, -0.2");
                }
            }
        }
        pin ("SE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00409285;
            rise_capacitance : 0.00409285;
            fall_capacitance : 0.00406552;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0404085, 0.0404059, 0.0441177, 0.0575441, 0.0923043");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0855205, 0.0857188, 0.0890657, 0.099861, 0.129323");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.121875, 0.09375, 0.1", \
                            "0.165625, 0.1375, 0.132812", \
                            "0.195312, 0.16875, 0.1625");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.142187, 0.126562, 0.15", \
                            "0.203125, 0.189062, 0.210938", \
                            "0.314063, 0.298438, 0.320312");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.04375, -0.0125, 0.003125", \
                            "-0.08125, -0.054688, -0.039062", \
                            "-0.1, -0.084375, -0.065625");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.028125, 0.001563, 0.01875", \
                            "-0.0875, -0.057813, -0.040625", \
                            "-0.203125, -0.176563, -0.1625");
                }
            }
        }
        pin ("RN") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00321803;
            rise_capacitance : 0.00321803;
            fall_capacitance : 0.00321676;
            min_pulse_width_low : 0.491816;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.000399587, 0.000182283, 0.00132486, 0.00832696, 0.0298334");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0410635, 0.0409048, 0.0429327, 0.0508909, 0.0730174");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "recovery_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.05, -0.089062, -0.1125", \
                            "-0.039062, -0.076563, -0.098438", \
                            "-0.007812, -0.051562, -0.075");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "removal_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.089062, 0.125, 0.148438", \
                            "0.08125, 0.117188, 0.139063", \
                            "0.104687, 0.1375, 0.151562");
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
                    values ("0.107623, 0.10545, 0.105028, 0.105362, 0.106184", \
                            "0.107225, 0.10508, 0.1047, 0.105019, 0.105831", \
                            "0.110464, 0.108292, 0.107878, 0.108191, 0.109006", \
                            "0.124939, 0.122818, 0.122415, 0.122671, 0.123473", \
                            "0.165822, 0.163683, 0.163293, 0.163508, 0.1643");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.104446, 0.101023, 0.10037, 0.100371, 0.100486", \
                            "0.104062, 0.10065, 0.0999884, 0.0999557, 0.100094", \
                            "0.106718, 0.103192, 0.10251, 0.102496, 0.102646", \
                            "0.120497, 0.116818, 0.11603, 0.115955, 0.116178", \
                            "0.161926, 0.15796, 0.156842, 0.15654, 0.156766");
                }
            }
            internal_power () {
                related_pin : "RN";
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.163851, 0.156314, 0.152538, 0.14801, 0.145353", \
                            "0.163706, 0.156182, 0.152385, 0.147858, 0.145208", \
                            "0.164581, 0.157025, 0.153237, 0.148646, 0.146017", \
                            "0.172189, 0.164523, 0.160526, 0.155438, 0.152539", \
                            "0.210224, 0.199384, 0.192789, 0.183917, 0.178174");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.261879, 0.311901, 0.362255, 0.52603, 1.05081", \
                            "0.271471, 0.321483, 0.371835, 0.535612, 1.06038", \
                            "0.298567, 0.348599, 0.398965, 0.56273, 1.08751", \
                            "0.319195, 0.36922, 0.419594, 0.583335, 1.10811", \
                            "0.305263, 0.355094, 0.405416, 0.569112, 1.09387");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0791224, 0.14997, 0.228029, 0.530708, 1.62293", \
                            "0.0790877, 0.149963, 0.227877, 0.53069, 1.62294", \
                            "0.0790952, 0.149956, 0.228067, 0.530734, 1.62294", \
                            "0.079041, 0.149961, 0.227952, 0.53077, 1.62296", \
                            "0.077967, 0.149149, 0.227895, 0.530714, 1.62299");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.255887, 0.312534, 0.365446, 0.521294, 0.983388", \
                            "0.265412, 0.322094, 0.37499, 0.530857, 0.992954", \
                            "0.294298, 0.350867, 0.403714, 0.559609, 1.02175", \
                            "0.318229, 0.374673, 0.427436, 0.583502, 1.04578", \
                            "0.31128, 0.367713, 0.420562, 0.57709, 1.03969");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0848659, 0.148093, 0.21135, 0.440854, 1.26684", \
                            "0.0849727, 0.148122, 0.21153, 0.44085, 1.26686", \
                            "0.0845293, 0.14799, 0.21154, 0.440869, 1.26685", \
                            "0.0853684, 0.148459, 0.212288, 0.441316, 1.26702", \
                            "0.0884702, 0.151463, 0.215057, 0.443296, 1.26775");
                }
            }
            timing () {
                related_pin : "RN";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.523215, 0.596269, 0.657205, 0.825401, 1.29235", \
                            "0.531541, 0.604538, 0.665512, 0.833718, 1.30068", \
                            "0.558374, 0.631359, 0.6923, 0.860424, 1.32737", \
                            "0.645871, 0.718633, 0.779409, 0.947196, 1.41385", \
                            "0.935802, 1.00314, 1.05699, 1.20774, 1.66201");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.189704, 0.25173, 0.30818, 0.51026, 1.2964", \
                            "0.190007, 0.251815, 0.308327, 0.510369, 1.2964", \
                            "0.189835, 0.251655, 0.30823, 0.510372, 1.29642", \
                            "0.190256, 0.252715, 0.309525, 0.511684, 1.29677", \
                            "0.215955, 0.275824, 0.330346, 0.524961, 1.30084");
                }
            }
        }
    }
}
