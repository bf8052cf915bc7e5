library ("kisym__ss_100C_3v00") {
    comment : "kisym ss_100C_3v00: written from the independent bench (tests/bench/seqcase.py) on the source CDL of SDFFR010, to build the sequential checks before the characterized file exists; constraint criterion: a data edge (a clock pulse) passes when Q ends at the value the flop should capture and its CK->Q is at most 10% over its settled value, or, where that value leaves Q still, Q moves at most 10% of vdd";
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
    cell ("SDFFR010") {
        area : 74.2368;
        cell_footprint : "sdffr";
        cell_leakage_power : 0.44969;
        leakage_power () {
            when : "!CK&!D&!SI&!SE&!RN&!IQ";
            value : 0.322519;
        }
        leakage_power () {
            when : "!CK&!D&!SI&!SE&RN&!IQ";
            value : 0.524444;
        }
        leakage_power () {
            when : "!CK&!D&!SI&!SE&RN&IQ";
            value : 0.827539;
        }
        leakage_power () {
            when : "!CK&!D&!SI&SE&!RN&!IQ";
            value : 0.208504;
        }
        leakage_power () {
            when : "!CK&!D&!SI&SE&RN&!IQ";
            value : 0.41043;
        }
        leakage_power () {
            when : "!CK&!D&!SI&SE&RN&IQ";
            value : 0.713525;
        }
        leakage_power () {
            when : "!CK&!D&SI&!SE&!RN&!IQ";
            value : 0.322488;
        }
        leakage_power () {
            when : "!CK&!D&SI&!SE&RN&!IQ";
            value : 0.524414;
        }
        leakage_power () {
            when : "!CK&!D&SI&!SE&RN&IQ";
            value : 0.827508;
        }
        leakage_power () {
            when : "!CK&!D&SI&SE&!RN&!IQ";
            value : 0.306122;
        }
        leakage_power () {
            when : "!CK&!D&SI&SE&RN&!IQ";
            value : 0.383412;
        }
        leakage_power () {
            when : "!CK&!D&SI&SE&RN&IQ";
            value : 0.43418;
        }
        leakage_power () {
            when : "!CK&D&!SI&!SE&!RN&!IQ";
            value : 0.420136;
        }
        leakage_power () {
            when : "!CK&D&!SI&!SE&RN&!IQ";
            value : 0.497426;
        }
        leakage_power () {
            when : "!CK&D&!SI&!SE&RN&IQ";
            value : 0.548194;
        }
        leakage_power () {
            when : "!CK&D&!SI&SE&!RN&!IQ";
            value : 0.208474;
        }
        leakage_power () {
            when : "!CK&D&!SI&SE&RN&!IQ";
            value : 0.4104;
        }
        leakage_power () {
            when : "!CK&D&!SI&SE&RN&IQ";
            value : 0.713494;
        }
        leakage_power () {
            when : "!CK&D&SI&!SE&!RN&!IQ";
            value : 0.420106;
        }
        leakage_power () {
            when : "!CK&D&SI&!SE&RN&!IQ";
            value : 0.497397;
        }
        leakage_power () {
            when : "!CK&D&SI&!SE&RN&IQ";
            value : 0.548164;
        }
        leakage_power () {
            when : "!CK&D&SI&SE&!RN&!IQ";
            value : 0.306092;
        }
        leakage_power () {
            when : "!CK&D&SI&SE&RN&!IQ";
            value : 0.383383;
        }
        leakage_power () {
            when : "!CK&D&SI&SE&RN&IQ";
            value : 0.43415;
        }
        leakage_power () {
            when : "CK&!D&!SI&!SE&!RN&!IQ";
            value : 0.315458;
        }
        leakage_power () {
            when : "CK&!D&!SI&!SE&RN&!IQ";
            value : 0.450979;
        }
        leakage_power () {
            when : "CK&!D&!SI&!SE&RN&IQ";
            value : 0.76697;
        }
        leakage_power () {
            when : "CK&!D&!SI&SE&!RN&!IQ";
            value : 0.201444;
        }
        leakage_power () {
            when : "CK&!D&!SI&SE&RN&!IQ";
            value : 0.336965;
        }
        leakage_power () {
            when : "CK&!D&!SI&SE&RN&IQ";
            value : 0.652956;
        }
        leakage_power () {
            when : "CK&!D&SI&!SE&!RN&!IQ";
            value : 0.315427;
        }
        leakage_power () {
            when : "CK&!D&SI&!SE&RN&!IQ";
            value : 0.450949;
        }
        leakage_power () {
            when : "CK&!D&SI&!SE&RN&IQ";
            value : 0.766939;
        }
        leakage_power () {
            when : "CK&!D&SI&SE&!RN&!IQ";
            value : 0.201323;
        }
        leakage_power () {
            when : "CK&!D&SI&SE&RN&!IQ";
            value : 0.336845;
        }
        leakage_power () {
            when : "CK&!D&SI&SE&RN&IQ";
            value : 0.526673;
        }
        leakage_power () {
            when : "CK&D&!SI&!SE&!RN&!IQ";
            value : 0.315337;
        }
        leakage_power () {
            when : "CK&D&!SI&!SE&RN&!IQ";
            value : 0.450859;
        }
        leakage_power () {
            when : "CK&D&!SI&!SE&RN&IQ";
            value : 0.640688;
        }
        leakage_power () {
            when : "CK&D&!SI&SE&!RN&!IQ";
            value : 0.201413;
        }
        leakage_power () {
            when : "CK&D&!SI&SE&RN&!IQ";
            value : 0.336934;
        }
        leakage_power () {
            when : "CK&D&!SI&SE&RN&IQ";
            value : 0.652925;
        }
        leakage_power () {
            when : "CK&D&SI&!SE&!RN&!IQ";
            value : 0.315308;
        }
        leakage_power () {
            when : "CK&D&SI&!SE&RN&!IQ";
            value : 0.45083;
        }
        leakage_power () {
            when : "CK&D&SI&!SE&RN&IQ";
            value : 0.640658;
        }
        leakage_power () {
            when : "CK&D&SI&SE&!RN&!IQ";
            value : 0.201293;
        }
        leakage_power () {
            when : "CK&D&SI&SE&RN&!IQ";
            value : 0.336816;
        }
        leakage_power () {
            when : "CK&D&SI&SE&RN&IQ";
            value : 0.526644;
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
            capacitance : 0.0026529;
            rise_capacitance : 0.0026529;
            fall_capacitance : 0.00264868;
            min_pulse_width_high : 0.299804;
            min_pulse_width_low : 0.314531;
            internal_power () {
                when : "!D&!SI&!SE&RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0320058, 0.0310638, 0.0315456, 0.0373437, 0.0562524");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0530139, 0.0525093, 0.053256, 0.0597024, 0.0784677");
                }
            }
            internal_power () {
                when : "!D&!SI&SE&RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0320076, 0.0310647, 0.0315453, 0.0373431, 0.0562515");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0530145, 0.0525093, 0.0532551, 0.0597021, 0.0784662");
                }
            }
            internal_power () {
                when : "!D&SI&!SE&RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0320058, 0.0310635, 0.0315453, 0.0373437, 0.0562524");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0530142, 0.0525093, 0.053256, 0.0597027, 0.0784674");
                }
            }
            internal_power () {
                when : "!D&SI&SE&RN&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0305403, 0.0298948, 0.030315, 0.0361614, 0.0551982");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0506475, 0.0501342, 0.0508035, 0.0570675, 0.0758496");
                }
            }
            internal_power () {
                when : "D&!SI&!SE&RN&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0305448, 0.0299016, 0.0303186, 0.0361686, 0.0552006");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0506475, 0.0501339, 0.0508035, 0.0570666, 0.0758487");
                }
            }
            internal_power () {
                when : "D&!SI&SE&RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0320076, 0.0310647, 0.0315453, 0.0373431, 0.0562515");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0530145, 0.0525093, 0.0532551, 0.0597021, 0.0784659");
                }
            }
            internal_power () {
                when : "D&SI&!SE&RN&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0305433, 0.0299013, 0.0303186, 0.0361683, 0.0552");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0506478, 0.0501342, 0.0508035, 0.0570663, 0.075849");
                }
            }
            internal_power () {
                when : "D&SI&SE&RN&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0305394, 0.029894, 0.030315, 0.0361617, 0.0551979");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0506475, 0.0501342, 0.0508038, 0.0570675, 0.0758496");
                }
            }
            internal_power () {
                when : "!RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0552087, 0.0541527, 0.0546012, 0.060474, 0.0796077");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0530292, 0.0525201, 0.0532644, 0.0596952, 0.0784521");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00738017;
            rise_capacitance : 0.00738017;
            fall_capacitance : 0.00736447;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0188009, -0.0189008, -0.0168093, -0.00752337, 0.013785");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0465366, 0.0465795, 0.0470763, 0.0521289, 0.0687831");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.121875, 0.079687, 0.039062", \
                            "0.164062, 0.123438, 0.082813", \
                            "0.30625, 0.264062, 0.235937");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.132812, 0.104687, 0.10625", \
                            "0.182812, 0.151562, 0.151562", \
                            "0.353125, 0.317187, 0.323438");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.001563, 0.042188, 0.082813", \
                            "-0.028125, 0.007812, 0.042188", \
                            "-0.00625, 0.004688, -0.007812");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.065625, -0.048438, -0.057813", \
                            "-0.109375, -0.090625, -0.1", \
                            "-0.146875, -0.151562, -0.217188");
                }
            }
        }
        pin ("SI") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0073787;
            rise_capacitance : 0.0073787;
            fall_capacitance : 0.00736443;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0116665, -0.0117375, -0.00967704, -0.000344457, 0.020997");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0393777, 0.0394392, 0.0400062, 0.0450774, 0.0617424");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.132812, 0.090625, 0.05", \
                            "0.170313, 0.129688, 0.089062", \
                            "0.310937, 0.26875, 0.240625");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.121875, 0.09375, 0.095312", \
                            "0.176563, 0.145313, 0.146875", \
                            "0.348437, 0.314063, 0.320312");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.009375, 0.032813, 0.073437", \
                            "-0.035937, 0.001563, 0.035937", \
                            "-0.010937, 0, -0.0125");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.054688, -0.0375, -0.048438", \
                            "-0.103125, -0.085938, -0.095312", \
                            "-0.142187, -0.146875, -0.214062");
                }
            }
        }
        pin ("SE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0039844;
            rise_capacitance : 0.00395693;
            fall_capacitance : 0.0039844;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0333273, 0.0329373, 0.0340344, 0.0401022, 0.0568728");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0698265, 0.0696936, 0.0707871, 0.0755307, 0.0893076");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.190625, 0.148438, 0.110937", \
                            "0.24375, 0.203125, 0.160938", \
                            "0.310937, 0.270312, 0.226562");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.209375, 0.179688, 0.18125", \
                            "0.273438, 0.245312, 0.245312", \
                            "0.3875, 0.357812, 0.357812");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.067188, -0.025, 0.017188", \
                            "-0.115625, -0.079687, -0.0375", \
                            "-0.167187, -0.145313, -0.1");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.040625, -0.001563, 0.04375", \
                            "-0.103125, -0.0625, -0.01875", \
                            "-0.221875, -0.182812, -0.14375");
                }
            }
        }
        pin ("RN") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0031487;
            rise_capacitance : 0.0031487;
            fall_capacitance : 0.00314362;
            min_pulse_width_low : 0.713281;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.000639792, 0.000333324, 0.000462354, 0.00303315, 0.0126337");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0336501, 0.0333483, 0.0337332, 0.0370737, 0.0474222");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "recovery_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.057813, -0.1125, -0.16875", \
                            "-0.040625, -0.092188, -0.148438", \
                            "0.00625, -0.05, -0.10625");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "removal_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.123438, 0.171875, 0.225", \
                            "0.107813, 0.15625, 0.207813", \
                            "0.10625, 0.153125, 0.201563");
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
                    values ("0.0867432, 0.0852207, 0.0850083, 0.085413, 0.086115", \
                            "0.0862605, 0.0847491, 0.0845298, 0.084936, 0.085638", \
                            "0.086853, 0.0853311, 0.0851241, 0.085509, 0.086208", \
                            "0.0931248, 0.0915807, 0.0913692, 0.091731, 0.092424", \
                            "0.112909, 0.111377, 0.111159, 0.111483, 0.11217");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0836745, 0.0812358, 0.0809079, 0.0811623, 0.0814494", \
                            "0.0832704, 0.0808155, 0.0804912, 0.0807276, 0.0810288", \
                            "0.083619, 0.0811008, 0.0807681, 0.080997, 0.0813024", \
                            "0.0892179, 0.0866205, 0.0862188, 0.0864441, 0.0867768", \
                            "0.108736, 0.10593, 0.105379, 0.105475, 0.105868");
                }
            }
            internal_power () {
                related_pin : "RN";
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.131201, 0.125455, 0.12269, 0.119489, 0.117815", \
                            "0.130833, 0.125086, 0.122321, 0.119132, 0.117472", \
                            "0.130743, 0.124986, 0.122219, 0.119014, 0.117369", \
                            "0.132843, 0.127043, 0.124219, 0.120856, 0.1192", \
                            "0.147433, 0.141119, 0.137714, 0.13304, 0.130327");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.366069, 0.438448, 0.509222, 0.733874, 1.43985", \
                            "0.376609, 0.449007, 0.51978, 0.744432, 1.4504", \
                            "0.414675, 0.487085, 0.557867, 0.782497, 1.48847", \
                            "0.459301, 0.531715, 0.602483, 0.827101, 1.53309", \
                            "0.48914, 0.561502, 0.632296, 0.856939, 1.56294");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.113207, 0.212622, 0.319708, 0.729428, 2.20829", \
                            "0.11317, 0.212579, 0.319746, 0.729419, 2.20829", \
                            "0.1131, 0.212641, 0.319629, 0.729499, 2.2083", \
                            "0.11278, 0.212428, 0.319729, 0.729554, 2.20834", \
                            "0.112282, 0.212271, 0.319728, 0.729736, 2.2084");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.366836, 0.446675, 0.520472, 0.736367, 1.37043", \
                            "0.377454, 0.457282, 0.53108, 0.746979, 1.38104", \
                            "0.416602, 0.496395, 0.570199, 0.786143, 1.42024", \
                            "0.465592, 0.545238, 0.619008, 0.8351, 1.46931", \
                            "0.503297, 0.582677, 0.65635, 0.872704, 1.50726");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.123342, 0.212484, 0.302576, 0.628381, 1.80071", \
                            "0.12338, 0.212466, 0.302571, 0.628396, 1.8007", \
                            "0.123025, 0.212774, 0.302819, 0.628382, 1.80074", \
                            "0.123855, 0.213409, 0.303528, 0.628926, 1.80081", \
                            "0.125681, 0.215359, 0.305367, 0.630185, 1.8013");
                }
            }
            timing () {
                related_pin : "RN";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.767333, 0.872593, 0.960082, 1.19754, 1.8425", \
                            "0.777316, 0.882555, 0.970056, 1.20752, 1.85248", \
                            "0.806751, 0.912034, 0.999482, 1.23692, 1.88188", \
                            "0.882433, 0.987629, 1.07505, 1.31226, 1.95715", \
                            "1.13988, 1.2355, 1.31216, 1.53238, 2.17563");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.268311, 0.358478, 0.441072, 0.731586, 1.84766", \
                            "0.268328, 0.358414, 0.441112, 0.731578, 1.84766", \
                            "0.26808, 0.358595, 0.441048, 0.731615, 1.8477", \
                            "0.26828, 0.358558, 0.44132, 0.731958, 1.84779", \
                            "0.289681, 0.377733, 0.458105, 0.742067, 1.85044");
                }
            }
        }
    }
}
