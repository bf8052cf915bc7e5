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
            capacitance : 0.0025131;
            rise_capacitance : 0.00250347;
            fall_capacitance : 0.0025131;
            min_pulse_width_high : 0.224472;
            min_pulse_width_low : 0.195586;
            internal_power () {
                when : "(!E) | (D&IQ) | (!D&!IQ)";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.03687, 0.0361987, 0.0389581, 0.0522049, 0.0901697");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0627705, 0.0623774, 0.065427, 0.0787432, 0.116341");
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
                    values ("-0.00614852, -0.0062157, -0.00473038, -0.000509057, 0.00883027");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0139918, 0.0140288, 0.0147083, 0.0177017, 0.0264812");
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
            capacitance : 0.00409012;
            rise_capacitance : 0.00409012;
            fall_capacitance : 0.00408036;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.00547949, -0.00569646, -0.0020586, 0.0114379, 0.0475201");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0453594, 0.0458498, 0.0503859, 0.0644044, 0.100838");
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
                    values ("0.126562, 0.114063, 0.117188", \
                            "0.184375, 0.171875, 0.176563", \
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
                    values ("0.107982, 0.106567, 0.106417, 0.106841, 0.107715", \
                            "0.10756, 0.10613, 0.106018, 0.106659, 0.107563", \
                            "0.110694, 0.109252, 0.10914, 0.109728, 0.110586", \
                            "0.124751, 0.123301, 0.12319, 0.123757, 0.124628", \
                            "0.164065, 0.16263, 0.162498, 0.163013, 0.163898");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.103488, 0.100023, 0.0993316, 0.0991155, 0.099326", \
                            "0.103034, 0.099561, 0.098873, 0.0988696, 0.0991218", \
                            "0.10551, 0.101978, 0.101245, 0.10122, 0.101595", \
                            "0.119238, 0.115472, 0.114699, 0.114588, 0.115363", \
                            "0.159893, 0.155771, 0.154671, 0.154301, 0.157928");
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
