library ("kisym__tt_025C_3v30") {
    comment : "kisym tt_025C_3v30: hand-written from the independent bench (tests/bench/seqcase.py) on the hand CDL of EDFF010, to build the sequential checks before the characterized file exists; constraint criterion: a capture within 10% of its settled CK->Q, or a wrong value";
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
        area : 58.608;
        cell_footprint : "edff";
        cell_leakage_power : 0.0456452;
        leakage_power () {
            when : "!CK&!D&!E&!IQ";
            value : 0.0446506;
        }
        leakage_power () {
            when : "!CK&!D&!E&IQ";
            value : 0.0603075;
        }
        leakage_power () {
            when : "!CK&!D&E&!IQ";
            value : 0.0328806;
        }
        leakage_power () {
            when : "!CK&!D&E&IQ";
            value : 0.0697237;
        }
        leakage_power () {
            when : "!CK&D&!E&!IQ";
            value : 0.0446176;
        }
        leakage_power () {
            when : "!CK&D&!E&IQ";
            value : 0.0489116;
        }
        leakage_power () {
            when : "!CK&D&E&!IQ";
            value : 0.0327189;
        }
        leakage_power () {
            when : "!CK&D&E&IQ";
            value : 0.0354707;
        }
        leakage_power () {
            when : "CK&!D&!E&!IQ";
            value : 0.0366742;
        }
        leakage_power () {
            when : "CK&!D&!E&IQ";
            value : 0.0682796;
        }
        leakage_power () {
            when : "CK&!D&E&!IQ";
            value : 0.024904;
        }
        leakage_power () {
            when : "CK&!D&E&IQ";
            value : 0.0678721;
        }
        leakage_power () {
            when : "CK&D&!E&!IQ";
            value : 0.0366412;
        }
        leakage_power () {
            when : "CK&D&!E&IQ";
            value : 0.0568837;
        }
        leakage_power () {
            when : "CK&D&E&!IQ";
            value : 0.0247722;
        }
        leakage_power () {
            when : "CK&D&E&IQ";
            value : 0.045014;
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
            capacitance : 0.00251334;
            rise_capacitance : 0.00250354;
            fall_capacitance : 0.00251334;
            min_pulse_width_high : 0.224472;
            min_pulse_width_low : 0.195586;
            internal_power () {
                when : "!D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0381556, 0.0375764, 0.0404002, 0.0536963, 0.0916902");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0621647, 0.0617516, 0.0647971, 0.0781143, 0.115673");
                }
            }
            internal_power () {
                when : "!D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0350787, 0.0341632, 0.0368603, 0.0500141, 0.0878674");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0654697, 0.065073, 0.0682311, 0.0816536, 0.119335");
                }
            }
            internal_power () {
                when : "!D&E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0382925, 0.0377068, 0.0404795, 0.0537194, 0.0916674");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0621717, 0.0617796, 0.0648212, 0.0781265, 0.115653");
                }
            }
            internal_power () {
                when : "D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0381384, 0.0375778, 0.0404002, 0.0536963, 0.0916902");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0620816, 0.0617513, 0.0647968, 0.0781146, 0.115673");
                }
            }
            internal_power () {
                when : "D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0350783, 0.0341632, 0.03686, 0.0500135, 0.0878674");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.06547, 0.0650727, 0.0682311, 0.0816539, 0.119335");
                }
            }
            internal_power () {
                when : "D&E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0364765, 0.036005, 0.0387483, 0.0520898, 0.0902359");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.059265, 0.0588364, 0.0616843, 0.0747961, 0.112376");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00699503;
            rise_capacitance : 0.00699503;
            fall_capacitance : 0.00698348;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.013323, -0.0133929, -0.00742843, 0.00945668, 0.0468102");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0444332, 0.0445404, 0.0472996, 0.0592611, 0.0943701");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.057813, 0.021875, -0.01875", \
                            "0.101562, 0.067188, 0.03125", \
                            "0.175, 0.14375, 0.123438");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.053125, 0.034375, 0.028125", \
                            "0.109375, 0.0875, 0.085938", \
                            "0.235937, 0.2125, 0.225");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.015625, 0.053125, 0.090625", \
                            "-0.003125, 0.025, 0.051562", \
                            "0.034375, 0.04375, 0.03125");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.01875, -0.001563, 0", \
                            "-0.053125, -0.051562, -0.05625", \
                            "-0.05, -0.067188, -0.140625");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00408188;
            rise_capacitance : 0.00408188;
            fall_capacitance : 0.00407961;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.033169, 0.0329715, 0.0385522, 0.058638, 0.114059");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0836118, 0.083785, 0.0869619, 0.108508, 0.166651");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.1, 0.064062, 0.042188", \
                            "0.14375, 0.107813, 0.073437", \
                            "0.173437, 0.1375, 0.09375");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.126562, 0.114063, 0.11875", \
                            "0.185938, 0.171875, 0.176563", \
                            "0.295312, 0.28125, 0.284375");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.05625, -0.040625, -0.00625", \
                            "-0.092188, -0.071875, -0.048438", \
                            "-0.103125, -0.078125, -0.073437");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.064062, -0.029687, 0.003125", \
                            "-0.123438, -0.089062, -0.054688", \
                            "-0.246875, -0.215625, -0.184375");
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
                    values ("0.108, 0.106514, 0.106432, 0.106828, 0.107653", \
                            "0.10754, 0.106091, 0.106004, 0.106633, 0.107488", \
                            "0.110676, 0.10925, 0.109126, 0.109728, 0.110534", \
                            "0.124737, 0.123287, 0.123178, 0.12375, 0.124598", \
                            "0.164055, 0.162621, 0.162489, 0.163007, 0.163888");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.10344, 0.0999946, 0.0993049, 0.0990974, 0.0993181", \
                            "0.103002, 0.0995217, 0.0988485, 0.098839, 0.0991063", \
                            "0.10548, 0.101952, 0.101222, 0.101206, 0.101587", \
                            "0.119213, 0.115449, 0.114679, 0.114573, 0.115355", \
                            "0.159875, 0.155755, 0.154656, 0.15429, 0.157922");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.263601, 0.3113, 0.359094, 0.519212, 1.04267", \
                            "0.272901, 0.32063, 0.368431, 0.528487, 1.05194", \
                            "0.306304, 0.354032, 0.401838, 0.561888, 1.08533", \
                            "0.345387, 0.393046, 0.440878, 0.600923, 1.12434", \
                            "0.375588, 0.423113, 0.470897, 0.630913, 1.15436");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0726873, 0.141304, 0.218105, 0.521744, 1.61891", \
                            "0.0725279, 0.14092, 0.21825, 0.521743, 1.61889", \
                            "0.0725894, 0.141233, 0.218231, 0.521755, 1.61892", \
                            "0.0732104, 0.141408, 0.218156, 0.521792, 1.61893", \
                            "0.0728369, 0.141236, 0.218117, 0.521863, 1.61896");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.270569, 0.326747, 0.379804, 0.536088, 0.997962", \
                            "0.279772, 0.335988, 0.38903, 0.545281, 1.00716", \
                            "0.31435, 0.370455, 0.423458, 0.579728, 1.0417", \
                            "0.357402, 0.413374, 0.466315, 0.622754, 1.08492", \
                            "0.396585, 0.452786, 0.505903, 0.662823, 1.12525");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0849046, 0.148067, 0.211725, 0.441369, 1.26696", \
                            "0.0845431, 0.147761, 0.211774, 0.441429, 1.26694", \
                            "0.0844087, 0.147911, 0.2118, 0.441486, 1.26695", \
                            "0.0854499, 0.148763, 0.212671, 0.442078, 1.26714", \
                            "0.0892167, 0.152507, 0.216132, 0.444302, 1.26787");
                }
            }
        }
    }
}
