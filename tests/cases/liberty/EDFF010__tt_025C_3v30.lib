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
            capacitance : 0.0035297;
            rise_capacitance : 0.0035297;
            fall_capacitance : 0.00352248;
            min_pulse_width_high : 0.421015;
            min_pulse_width_low : 0.361543;
            internal_power () {
                when : "!D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0961693, 0.0949063, 0.0957706, 0.105182, 0.136163");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.136236, 0.135848, 0.136914, 0.146934, 0.178659");
                }
            }
            internal_power () {
                when : "!D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0920469, 0.0920957, 0.0928679, 0.101966, 0.132493");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.139079, 0.138661, 0.139979, 0.150445, 0.182494");
                }
            }
            internal_power () {
                when : "!D&E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0962046, 0.0949641, 0.0958277, 0.105221, 0.136176");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.136224, 0.13584, 0.136915, 0.146942, 0.178665");
                }
            }
            internal_power () {
                when : "D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0961693, 0.094906, 0.0957703, 0.105182, 0.136163");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.136237, 0.135848, 0.136914, 0.146934, 0.178659");
                }
            }
            internal_power () {
                when : "D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0920469, 0.0920951, 0.0928676, 0.101965, 0.132493");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.13908, 0.138661, 0.139979, 0.150445, 0.182494");
                }
            }
            internal_power () {
                when : "D&E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0939196, 0.0929811, 0.0937784, 0.103141, 0.134192");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.133966, 0.133505, 0.134442, 0.144187, 0.175603");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0126513;
            rise_capacitance : 0.0126513;
            fall_capacitance : 0.0126351;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0177098, -0.0178298, -0.0146235, 0.000632343, 0.0374682");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0764478, 0.0765227, 0.0776084, 0.0863947, 0.116678");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.05625, 0.010937, -0.075", \
                            "0.08125, 0.035937, -0.051562", \
                            "0.1875, 0.145313, 0.076563");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.085938, 0.048438, -0.003125", \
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
                    values ("0.051562, 0.098438, 0.179688", \
                            "0.039062, 0.084375, 0.160938", \
                            "0.05, 0.082813, 0.121875");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.032813, 0.00625, 0.05625", \
                            "-0.075, -0.035937, 0.014063", \
                            "-0.146875, -0.125, -0.139063");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00821458;
            rise_capacitance : 0.00821458;
            fall_capacitance : 0.00818545;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0610969, 0.0620416, 0.0675979, 0.0845123, 0.130736");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.154697, 0.154962, 0.160308, 0.180387, 0.233711");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.129688, 0.082813, 0.01875", \
                            "0.184375, 0.139063, 0.065625", \
                            "0.273438, 0.226562, 0.134375");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.234375, 0.198437, 0.160938", \
                            "0.298438, 0.2625, 0.225", \
                            "0.446875, 0.410937, 0.371875");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.090625, -0.053125, 0.023438", \
                            "-0.1375, -0.1, -0.03125", \
                            "-0.196875, -0.15625, -0.10625");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.109375, -0.065625, 0.007812", \
                            "-0.16875, -0.126562, -0.053125", \
                            "-0.33125, -0.2875, -0.215625");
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
                    values ("0.215156, 0.212922, 0.211757, 0.210378, 0.20984", \
                            "0.214873, 0.21264, 0.211476, 0.210098, 0.209563", \
                            "0.215808, 0.213568, 0.212402, 0.211022, 0.210491", \
                            "0.226007, 0.223759, 0.222588, 0.221186, 0.220638", \
                            "0.258597, 0.256337, 0.255159, 0.253734, 0.253163");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.215813, 0.212124, 0.210279, 0.208362, 0.207428", \
                            "0.215553, 0.211852, 0.210001, 0.208079, 0.207141", \
                            "0.216317, 0.212559, 0.210686, 0.208751, 0.207808", \
                            "0.226314, 0.222438, 0.220508, 0.218498, 0.217521", \
                            "0.259592, 0.255542, 0.253468, 0.251193, 0.250044");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.525186, 0.575748, 0.628954, 0.807782, 1.36393", \
                            "0.534405, 0.584981, 0.638196, 0.817021, 1.37317", \
                            "0.57483, 0.625393, 0.678604, 0.857438, 1.41359", \
                            "0.6552, 0.705752, 0.758964, 0.937789, 1.49393", \
                            "0.745457, 0.795982, 0.84919, 1.02803, 1.58419");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.13119, 0.204544, 0.289337, 0.614862, 1.77774", \
                            "0.131011, 0.204527, 0.289476, 0.614843, 1.77773", \
                            "0.131559, 0.204581, 0.289581, 0.614851, 1.77772", \
                            "0.131395, 0.204608, 0.289473, 0.614903, 1.77776", \
                            "0.131408, 0.204601, 0.289491, 0.614997, 1.77784");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.522221, 0.579616, 0.637557, 0.820356, 1.31949", \
                            "0.53145, 0.588857, 0.646785, 0.829581, 1.32871", \
                            "0.571375, 0.62872, 0.686641, 0.869435, 1.36857", \
                            "0.652542, 0.709822, 0.767673, 0.950387, 1.44951", \
                            "0.74647, 0.803715, 0.861483, 1.0442, 1.54342");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.148497, 0.213766, 0.286478, 0.540316, 1.39794", \
                            "0.14879, 0.213818, 0.286508, 0.540337, 1.39797", \
                            "0.148713, 0.213694, 0.286456, 0.540234, 1.39796", \
                            "0.148821, 0.214024, 0.28674, 0.540489, 1.39803", \
                            "0.151225, 0.215987, 0.288405, 0.541813, 1.39876");
                }
            }
        }
    }
}
