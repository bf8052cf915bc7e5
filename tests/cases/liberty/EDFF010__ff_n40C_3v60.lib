library ("kisym__ff_n40C_3v60") {
    comment : "kisym ff_n40C_3v60: hand-written from the independent bench (tests/bench/seqcase.py) on the Magic extraction with R and C of EDFF010, to build the sequential checks before the characterized file exists; constraint criterion: a data edge (a clock pulse) passes when Q ends at the value the flop should capture and its CK->Q is at most 10% over its settled value, or, where that value leaves Q still, Q moves at most 10% of vdd";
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
    nom_temperature : -40;
    nom_voltage : 3.6;
    operating_conditions ("ff_n40C_3v60") {
        process : 1;
        temperature : -40;
        voltage : 3.6;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ff_n40C_3v60";
    voltage_map (VPWR, 3.6);
    voltage_map (VGND, 0);
    voltage_map (VPB, 3.6);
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
        cell_leakage_power : 0.00190014;
        leakage_power () {
            when : "!CK&!D&!E&!IQ";
            value : 0.00190954;
        }
        leakage_power () {
            when : "!CK&!D&!E&IQ";
            value : 0.00244626;
        }
        leakage_power () {
            when : "!CK&!D&E&!IQ";
            value : 0.00141156;
        }
        leakage_power () {
            when : "!CK&!D&E&IQ";
            value : 0.00275232;
        }
        leakage_power () {
            when : "!CK&D&!E&!IQ";
            value : 0.00190956;
        }
        leakage_power () {
            when : "!CK&D&!E&IQ";
            value : 0.00202487;
        }
        leakage_power () {
            when : "!CK&D&E&!IQ";
            value : 0.00141199;
        }
        leakage_power () {
            when : "!CK&D&E&IQ";
            value : 0.00148856;
        }
        leakage_power () {
            when : "CK&!D&!E&!IQ";
            value : 0.00154551;
        }
        leakage_power () {
            when : "CK&!D&!E&IQ";
            value : 0.00281015;
        }
        leakage_power () {
            when : "CK&!D&E&!IQ";
            value : 0.00106667;
        }
        leakage_power () {
            when : "CK&!D&E&IQ";
            value : 0.00273354;
        }
        leakage_power () {
            when : "CK&D&!E&!IQ";
            value : 0.00154552;
        }
        leakage_power () {
            when : "CK&D&!E&IQ";
            value : 0.00239832;
        }
        leakage_power () {
            when : "CK&D&E&!IQ";
            value : 0.00106677;
        }
        leakage_power () {
            when : "CK&D&E&IQ";
            value : 0.00188117;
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
            capacitance : 0.00359453;
            rise_capacitance : 0.00359453;
            fall_capacitance : 0.00358764;
            min_pulse_width_high : 0.30207;
            min_pulse_width_low : 0.266953;
            internal_power () {
                when : "!D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.114517, 0.113237, 0.117605, 0.139926, 0.205451");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.163108, 0.162964, 0.167901, 0.191793, 0.258493");
                }
            }
            internal_power () {
                when : "!D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.109492, 0.108953, 0.113256, 0.135343, 0.20057");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.167297, 0.167155, 0.172281, 0.196363, 0.263207");
                }
            }
            internal_power () {
                when : "!D&E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.114576, 0.113298, 0.117657, 0.139955, 0.205458");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.163125, 0.16298, 0.167916, 0.191804, 0.258496");
                }
            }
            internal_power () {
                when : "D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.114517, 0.113237, 0.117605, 0.139926, 0.205451");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.163108, 0.162963, 0.167901, 0.191793, 0.258493");
                }
            }
            internal_power () {
                when : "D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.109492, 0.108952, 0.113256, 0.135342, 0.20057");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.167297, 0.167155, 0.172281, 0.196363, 0.263207");
                }
            }
            internal_power () {
                when : "D&E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.11178, 0.110854, 0.115134, 0.137411, 0.203033");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.160069, 0.159892, 0.164706, 0.18824, 0.254731");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0126076;
            rise_capacitance : 0.0126076;
            fall_capacitance : 0.0125906;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0200424, -0.0196604, -0.0109864, 0.0176998, 0.0866268");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0909187, 0.0910447, 0.0953089, 0.116941, 0.183744");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.025, -0.014063, -0.073437", \
                            "0.053125, 0.0125, -0.04375", \
                            "0.110937, 0.075, 0.035937");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.051562, 0.021875, -0.007812", \
                            "0.095312, 0.065625, 0.039062", \
                            "0.235937, 0.201563, 0.19375");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.05, 0.092188, 0.148438", \
                            "0.039062, 0.078125, 0.126562", \
                            "0.076563, 0.104687, 0.11875");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.015625, 0.01875, 0.048438", \
                            "-0.054688, -0.026563, 0", \
                            "-0.084375, -0.076563, -0.121875");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00838194;
            rise_capacitance : 0.00838194;
            fall_capacitance : 0.00835169;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0723089, 0.0733986, 0.0835394, 0.118964, 0.219793");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.193075, 0.193919, 0.204929, 0.244554, 0.349853");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.082813, 0.042188, 0.010937", \
                            "0.132812, 0.092188, 0.046875", \
                            "0.185938, 0.142187, 0.078125");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.159375, 0.13125, 0.110937", \
                            "0.221875, 0.19375, 0.175", \
                            "0.359375, 0.329688, 0.309375");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.060937, -0.028125, 0.029687", \
                            "-0.1, -0.067188, -0.01875", \
                            "-0.121875, -0.0875, -0.057813");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.065625, -0.026563, 0.023438", \
                            "-0.128125, -0.089062, -0.0375", \
                            "-0.282813, -0.24375, -0.195312");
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
                    values ("0.260942, 0.257513, 0.255618, 0.253004, 0.251503", \
                            "0.260891, 0.257442, 0.255535, 0.252918, 0.251417", \
                            "0.265625, 0.262173, 0.260266, 0.257641, 0.256133", \
                            "0.289216, 0.28583, 0.283932, 0.281282, 0.279745", \
                            "0.357764, 0.354344, 0.352451, 0.349787, 0.34817");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.260986, 0.255657, 0.252849, 0.249767, 0.247989", \
                            "0.260914, 0.255561, 0.252753, 0.24967, 0.247885", \
                            "0.265251, 0.25988, 0.25705, 0.253939, 0.252144", \
                            "0.289195, 0.283744, 0.280824, 0.277545, 0.275635", \
                            "0.36018, 0.354428, 0.351215, 0.347409, 0.345101");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.38877, 0.425013, 0.463942, 0.597595, 1.01931", \
                            "0.39716, 0.433334, 0.472281, 0.60593, 1.02765", \
                            "0.433768, 0.469956, 0.5089, 0.642544, 1.06426", \
                            "0.490304, 0.526558, 0.565498, 0.699123, 1.12081", \
                            "0.543483, 0.579637, 0.618559, 0.752161, 1.1738");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0958181, 0.150065, 0.214002, 0.460948, 1.34259", \
                            "0.0957844, 0.150157, 0.213969, 0.460876, 1.34259", \
                            "0.0958237, 0.15022, 0.213925, 0.460859, 1.3426", \
                            "0.095672, 0.149802, 0.214095, 0.460983, 1.34259", \
                            "0.095857, 0.149968, 0.213907, 0.460964, 1.34268");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.379653, 0.421922, 0.465195, 0.604048, 0.991807", \
                            "0.388003, 0.430202, 0.473439, 0.612312, 1.00008", \
                            "0.424174, 0.466377, 0.509604, 0.648449, 1.03621", \
                            "0.482367, 0.524566, 0.567719, 0.706525, 1.09425", \
                            "0.539291, 0.581467, 0.624588, 0.763304, 1.15104");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.107469, 0.155787, 0.21031, 0.40317, 1.05926", \
                            "0.107878, 0.15563, 0.210267, 0.403269, 1.05925", \
                            "0.107857, 0.15584, 0.210404, 0.403304, 1.05924", \
                            "0.108222, 0.156399, 0.210677, 0.403634, 1.05948", \
                            "0.110572, 0.158913, 0.213044, 0.405187, 1.06023");
                }
            }
        }
    }
}
