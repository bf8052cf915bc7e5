library ("kisym__tt_025C_3v30") {
    comment : "kisym tt_025C_3v30: written from the independent bench (tests/bench/seqcase.py) on the Magic extraction with R and C of EDFF010, to build the sequential checks before the characterized file exists; constraint criterion: a data edge (a clock pulse) passes when Q ends at the value the flop should capture and its CK->Q is at most 10% over its settled value, or, where that value leaves Q still, Q moves at most 10% of vdd";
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
        cell_leakage_power : 0.0455174;
        leakage_power () {
            when : "!CK&!D&!E&!IQ";
            value : 0.0444627;
        }
        leakage_power () {
            when : "!CK&!D&!E&IQ";
            value : 0.0601144;
        }
        leakage_power () {
            when : "!CK&!D&E&!IQ";
            value : 0.0326989;
        }
        leakage_power () {
            when : "!CK&!D&E&IQ";
            value : 0.069578;
        }
        leakage_power () {
            when : "!CK&D&!E&!IQ";
            value : 0.0444627;
        }
        leakage_power () {
            when : "!CK&D&!E&IQ";
            value : 0.0487632;
        }
        leakage_power () {
            when : "!CK&D&E&!IQ";
            value : 0.0327427;
        }
        leakage_power () {
            when : "!CK&D&E&IQ";
            value : 0.0355421;
        }
        leakage_power () {
            when : "CK&!D&!E&!IQ";
            value : 0.0364477;
        }
        leakage_power () {
            when : "CK&!D&!E&IQ";
            value : 0.0681389;
        }
        leakage_power () {
            when : "CK&!D&E&!IQ";
            value : 0.0246839;
        }
        leakage_power () {
            when : "CK&!D&E&IQ";
            value : 0.0677351;
        }
        leakage_power () {
            when : "CK&D&!E&!IQ";
            value : 0.0364477;
        }
        leakage_power () {
            when : "CK&D&!E&IQ";
            value : 0.0567701;
        }
        leakage_power () {
            when : "CK&D&E&!IQ";
            value : 0.0246837;
        }
        leakage_power () {
            when : "CK&D&E&IQ";
            value : 0.0450063;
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
            capacitance : 0.00373209;
            rise_capacitance : 0.00373091;
            fall_capacitance : 0.00373209;
            min_pulse_width_high : 0.368906;
            min_pulse_width_low : 0.384199;
            internal_power () {
                when : "!D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0967781, 0.0954347, 0.0966398, 0.106343, 0.138203");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.140421, 0.139849, 0.140998, 0.152087, 0.186028");
                }
            }
            internal_power () {
                when : "!D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0926983, 0.0917337, 0.0929128, 0.102537, 0.134293");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.144087, 0.143506, 0.144688, 0.155856, 0.189837");
                }
            }
            internal_power () {
                when : "!D&E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0968171, 0.0954746, 0.0966817, 0.106375, 0.138218");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.140431, 0.13986, 0.141008, 0.152094, 0.18603");
                }
            }
            internal_power () {
                when : "D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0967784, 0.0954343, 0.0966398, 0.106343, 0.138203");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.14042, 0.139848, 0.140998, 0.152086, 0.186028");
                }
            }
            internal_power () {
                when : "D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0926983, 0.0917337, 0.0929128, 0.102537, 0.134293");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.144088, 0.143506, 0.144688, 0.155856, 0.189837");
                }
            }
            internal_power () {
                when : "D&E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0944915, 0.0934963, 0.0946338, 0.104288, 0.136173");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.137872, 0.137298, 0.138395, 0.149305, 0.183074");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0127081;
            rise_capacitance : 0.0127081;
            fall_capacitance : 0.0126892;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0179543, -0.0180324, -0.01473, 0.000603715, 0.0374702");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0767339, 0.0767692, 0.0777615, 0.0864715, 0.116701");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.085938, 0.042188, -0.015625", \
                            "0.110937, 0.067188, 0.007812", \
                            "0.217188, 0.176563, 0.134375");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.115625, 0.079687, 0.060937", \
                            "0.160938, 0.125, 0.104687", \
                            "0.33125, 0.289062, 0.278125");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.028125, 0.073437, 0.129688", \
                            "0.01875, 0.060937, 0.1125", \
                            "0.054688, 0.08125, 0.095312");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.054688, -0.020312, -0.001563", \
                            "-0.096875, -0.0625, -0.04375", \
                            "-0.154688, -0.140625, -0.184375");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00826852;
            rise_capacitance : 0.00826488;
            fall_capacitance : 0.00826852;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0611708, 0.0609738, 0.0640616, 0.0793393, 0.127402");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.164668, 0.164239, 0.167423, 0.184036, 0.234432");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.157812, 0.114063, 0.082813", \
                            "0.2125, 0.170313, 0.128125", \
                            "0.303125, 0.257812, 0.195312");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.253125, 0.223438, 0.217188", \
                            "0.317187, 0.2875, 0.28125", \
                            "0.465625, 0.435937, 0.426562");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.1125, -0.08125, -0.032813", \
                            "-0.160938, -0.128125, -0.0875", \
                            "-0.221875, -0.185938, -0.164062");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.126562, -0.085938, -0.0375", \
                            "-0.1875, -0.146875, -0.098438", \
                            "-0.346875, -0.30625, -0.259375");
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
                    values ("0.216819, 0.214469, 0.213207, 0.211652, 0.211009", \
                            "0.216635, 0.214287, 0.213026, 0.211471, 0.21083", \
                            "0.217967, 0.215613, 0.21435, 0.212797, 0.212157", \
                            "0.228393, 0.226034, 0.224766, 0.223192, 0.222542", \
                            "0.261887, 0.259525, 0.258261, 0.256681, 0.256011");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.216644, 0.212875, 0.210992, 0.20902, 0.208026", \
                            "0.216481, 0.212684, 0.210797, 0.208824, 0.207832", \
                            "0.217618, 0.213763, 0.211854, 0.209858, 0.208861", \
                            "0.227731, 0.223781, 0.221818, 0.219745, 0.218711", \
                            "0.261545, 0.257438, 0.255335, 0.253022, 0.251839");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.494528, 0.545105, 0.598313, 0.777124, 1.33318", \
                            "0.504293, 0.554887, 0.608104, 0.786913, 1.34298", \
                            "0.544453, 0.595029, 0.648241, 0.827058, 1.38311", \
                            "0.605742, 0.656307, 0.70952, 0.888329, 1.44439", \
                            "0.64943, 0.700032, 0.753273, 0.932111, 1.48819");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.132726, 0.205923, 0.290601, 0.61569, 1.77797", \
                            "0.132715, 0.206063, 0.290796, 0.615659, 1.77796", \
                            "0.133058, 0.205986, 0.290807, 0.615648, 1.77796", \
                            "0.132846, 0.205936, 0.29071, 0.615709, 1.77799", \
                            "0.133037, 0.206024, 0.290888, 0.615744, 1.77802");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.482744, 0.539866, 0.597576, 0.780031, 1.27896", \
                            "0.492474, 0.549624, 0.607308, 0.789764, 1.28869", \
                            "0.531924, 0.588976, 0.646652, 0.829092, 1.32802", \
                            "0.592943, 0.649938, 0.707534, 0.889867, 1.38878", \
                            "0.63707, 0.693906, 0.751326, 0.93354, 1.43252");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.149262, 0.214015, 0.286358, 0.539872, 1.39772", \
                            "0.149745, 0.214083, 0.286388, 0.539893, 1.39775", \
                            "0.149688, 0.214042, 0.286395, 0.539825, 1.39773", \
                            "0.149705, 0.214377, 0.286686, 0.540055, 1.39779", \
                            "0.151636, 0.215757, 0.287781, 0.541, 1.39837");
                }
            }
        }
    }
}
