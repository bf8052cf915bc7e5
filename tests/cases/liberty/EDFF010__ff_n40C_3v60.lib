library ("kisym__ff_n40C_3v60") {
    comment : "kisym ff_n40C_3v60: written from the independent bench (tests/bench/seqcase.py) on the Magic extraction with R and C of EDFF010, to build the sequential checks before the characterized file exists; constraint criterion: a data edge (a clock pulse) passes when Q ends at the value the flop should capture and its CK->Q is at most 10% over its settled value, or, where that value leaves Q still, Q moves at most 10% of vdd";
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
        cell_leakage_power : 0.00182612;
        leakage_power () {
            when : "!CK&!D&!E&!IQ";
            value : 0.00184149;
        }
        leakage_power () {
            when : "!CK&!D&!E&IQ";
            value : 0.00236797;
        }
        leakage_power () {
            when : "!CK&!D&E&!IQ";
            value : 0.00134178;
        }
        leakage_power () {
            when : "!CK&!D&E&IQ";
            value : 0.00268345;
        }
        leakage_power () {
            when : "!CK&D&!E&!IQ";
            value : 0.00184138;
        }
        leakage_power () {
            when : "!CK&D&!E&IQ";
            value : 0.00194637;
        }
        leakage_power () {
            when : "!CK&D&E&!IQ";
            value : 0.00135392;
        }
        leakage_power () {
            when : "!CK&D&E&IQ";
            value : 0.00141006;
        }
        leakage_power () {
            when : "CK&!D&!E&!IQ";
            value : 0.00148724;
        }
        leakage_power () {
            when : "CK&!D&!E&IQ";
            value : 0.00272018;
        }
        leakage_power () {
            when : "CK&!D&E&!IQ";
            value : 0.000989474;
        }
        leakage_power () {
            when : "CK&!D&E&IQ";
            value : 0.00265538;
        }
        leakage_power () {
            when : "CK&D&!E&!IQ";
            value : 0.00148712;
        }
        leakage_power () {
            when : "CK&D&!E&IQ";
            value : 0.00231012;
        }
        leakage_power () {
            when : "CK&D&E&!IQ";
            value : 0.000989077;
        }
        leakage_power () {
            when : "CK&D&E&IQ";
            value : 0.00179296;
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
            capacitance : 0.00380811;
            rise_capacitance : 0.00380811;
            fall_capacitance : 0.00380786;
            min_pulse_width_high : 0.265254;
            min_pulse_width_low : 0.28168;
            internal_power () {
                when : "!D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.114997, 0.113725, 0.118795, 0.141469, 0.208953");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.167866, 0.167608, 0.172969, 0.19883, 0.268703");
                }
            }
            internal_power () {
                when : "!D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.110053, 0.109183, 0.114196, 0.136744, 0.204061");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.172299, 0.172033, 0.177497, 0.2034, 0.273348");
                }
            }
            internal_power () {
                when : "!D&E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.11506, 0.113786, 0.118849, 0.141502, 0.208965");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.167882, 0.167623, 0.172982, 0.198836, 0.268701");
                }
            }
            internal_power () {
                when : "D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.114998, 0.113725, 0.118794, 0.141468, 0.208953");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.167866, 0.167608, 0.172969, 0.19883, 0.268703");
                }
            }
            internal_power () {
                when : "D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.110053, 0.109184, 0.114196, 0.136743, 0.204061");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.172297, 0.172033, 0.177497, 0.2034, 0.273348");
                }
            }
            internal_power () {
                when : "D&E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.112182, 0.111287, 0.11625, 0.138846, 0.206378");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.164711, 0.164438, 0.169741, 0.195366, 0.265184");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0126128;
            rise_capacitance : 0.0126128;
            fall_capacitance : 0.0125971;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.020079, -0.0196806, -0.0109867, 0.0177036, 0.0866297");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0910328, 0.0911333, 0.0953842, 0.116965, 0.183749");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.046875, 0.010937, -0.01875", \
                            "0.073437, 0.0375, 0.009375", \
                            "0.132812, 0.1, 0.089062");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.071875, 0.048438, 0.051562", \
                            "0.11875, 0.092188, 0.098438", \
                            "0.264062, 0.234375, 0.253125");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.032813, 0.071875, 0.101562", \
                            "0.026563, 0.059375, 0.08125", \
                            "0.082813, 0.101562, 0.09375");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.03125, -0.00625, -0.007812", \
                            "-0.06875, -0.05, -0.05625", \
                            "-0.090625, -0.090625, -0.165625");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00837797;
            rise_capacitance : 0.00837378;
            fall_capacitance : 0.00837797;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0723542, 0.0728708, 0.0820177, 0.117269, 0.219032");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.196517, 0.197038, 0.207082, 0.245419, 0.349979");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.104687, 0.06875, 0.070312", \
                            "0.153125, 0.117188, 0.10625", \
                            "0.20625, 0.16875, 0.134375");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.173437, 0.153125, 0.165625", \
                            "0.235937, 0.217188, 0.229687", \
                            "0.375, 0.353125, 0.364062");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.078125, -0.053125, -0.021875", \
                            "-0.117188, -0.092188, -0.070312", \
                            "-0.140625, -0.1125, -0.1125");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.079687, -0.045312, -0.020312", \
                            "-0.142187, -0.107813, -0.082813", \
                            "-0.295312, -0.2625, -0.239063");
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
                    values ("0.262946, 0.259382, 0.257357, 0.254509, 0.252839", \
                            "0.263022, 0.259448, 0.257429, 0.254574, 0.252904", \
                            "0.268525, 0.264946, 0.262926, 0.260064, 0.258379", \
                            "0.292551, 0.28889, 0.286895, 0.284018, 0.282312", \
                            "0.362966, 0.359428, 0.357448, 0.354614, 0.35285");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.261833, 0.256382, 0.253516, 0.250318, 0.24843", \
                            "0.261837, 0.256379, 0.253507, 0.250313, 0.248421", \
                            "0.26696, 0.261462, 0.25856, 0.255324, 0.253417", \
                            "0.291012, 0.285431, 0.282442, 0.279048, 0.277033", \
                            "0.363769, 0.357859, 0.354561, 0.350571, 0.348127");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.366734, 0.402932, 0.441847, 0.575434, 0.997044", \
                            "0.375552, 0.411764, 0.450686, 0.584275, 1.00588", \
                            "0.409559, 0.445792, 0.484713, 0.618301, 1.0399", \
                            "0.445896, 0.48207, 0.521012, 0.65459, 1.07618", \
                            "0.449771, 0.485991, 0.524897, 0.658461, 1.07997");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0968612, 0.151247, 0.214848, 0.461447, 1.34277", \
                            "0.0972095, 0.150943, 0.214857, 0.461521, 1.34275", \
                            "0.0971838, 0.150751, 0.214913, 0.461546, 1.34275", \
                            "0.0968582, 0.151267, 0.214957, 0.461492, 1.34278", \
                            "0.0967996, 0.151011, 0.214927, 0.461565, 1.34283");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.351679, 0.393894, 0.436965, 0.575561, 0.963144", \
                            "0.360417, 0.402585, 0.445688, 0.584275, 0.971866", \
                            "0.393932, 0.436037, 0.479088, 0.617645, 1.00523", \
                            "0.430543, 0.472647, 0.515618, 0.654093, 1.04164", \
                            "0.435686, 0.47759, 0.520407, 0.65873, 1.04626");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.108685, 0.156407, 0.210452, 0.403052, 1.05916", \
                            "0.108808, 0.156544, 0.210691, 0.403117, 1.05911", \
                            "0.109189, 0.15656, 0.210732, 0.403183, 1.05915", \
                            "0.109065, 0.157107, 0.211209, 0.403425, 1.05933", \
                            "0.11226, 0.159162, 0.213084, 0.404924, 1.06011");
                }
            }
        }
    }
}
