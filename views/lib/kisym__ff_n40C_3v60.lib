library ("kisym__ff_n40C_3v60") {
    comment : "kisym ff_n40C_3v60: process ff, -40 C, 3.6 V; characterized with ngspice on magic extraction with parasitics (rc); internal power in pJ; setup, hold and min_pulse_width: a data edge (a clock pulse) passes when the flop captures the value it should and its CK->Q is at most 10 % over its settled value (data far from the clock); where that value leaves Q still, Q moves at most 10 % of vdd; the constraint is the boundary, searched to 1 ps (its passing end; at most 12 bracket doublings and as many halvings) at the figure load 0.01 pF";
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
    lu_table_template ("del_5x5_x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.3, 0.8, 2");
        index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
    }
    power_lut_template ("pwr_5x5_x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.3, 0.8, 2");
        index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
    }
    lu_table_template ("del_5x5_x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.3, 0.8, 2");
        index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
    }
    power_lut_template ("pwr_5x5_x4") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.3, 0.8, 2");
        index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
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
    cell ("INV010") {
        area : 5.8608;
        cell_footprint : "inv";
        cell_leakage_power : 0.000173871;
        leakage_power () {
            when : "!A";
            value : 0.000347659;
        }
        leakage_power () {
            when : "A";
            value : 0.0000000821666;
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
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00512943;
            rise_capacitance : 0.00512943;
            fall_capacitance : 0.00512831;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0985;
            max_transition : 2.5;
            function : "!A";
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0532284, 0.0550411, 0.0563649, 0.0582024, 0.0592287", \
                            "0.0548008, 0.0551138, 0.0558359, 0.0575519, 0.0589254", \
                            "0.0671104, 0.0642701, 0.0624506, 0.0601825, 0.0595656", \
                            "0.104039, 0.0976131, 0.0923129, 0.0812081, 0.0697867", \
                            "0.197585, 0.187683, 0.178108, 0.154043, 0.118543");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("-0.0140355, -0.0120696, -0.010914, -0.00953587, -0.00884679", \
                            "-0.0133864, -0.0124228, -0.0114961, -0.00998115, -0.00902665", \
                            "-0.00284714, -0.00548942, -0.0068051, -0.00805159, -0.008395", \
                            "0.0328811, 0.0255037, 0.0196377, 0.00906349, -0.000199159", \
                            "0.12554, 0.11371, 0.102443, 0.0748611, 0.040356");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0430857, 0.0688646, 0.100194, 0.222374, 0.645103", \
                            "0.0547996, 0.0807567, 0.111492, 0.233497, 0.656507", \
                            "0.0854223, 0.123246, 0.161377, 0.282654, 0.703781", \
                            "0.143678, 0.198127, 0.250066, 0.409237, 0.829664", \
                            "0.252161, 0.333168, 0.409402, 0.627053, 1.14807");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0486244, 0.0984954, 0.163811, 0.425313, 1.34074", \
                            "0.0606723, 0.106226, 0.167103, 0.425313, 1.34074", \
                            "0.102277, 0.152953, 0.206677, 0.443947, 1.34074", \
                            "0.183714, 0.245993, 0.315474, 0.543925, 1.38223", \
                            "0.357404, 0.442001, 0.526407, 0.804121, 1.60333");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0384958, 0.0612082, 0.0884671, 0.194782, 0.563426", \
                            "0.0442062, 0.0697173, 0.096746, 0.203125, 0.571965", \
                            "0.0501472, 0.0886028, 0.126599, 0.239586, 0.607228", \
                            "0.0439666, 0.0998608, 0.153776, 0.314123, 0.701007", \
                            "0.000618563, 0.0812136, 0.158621, 0.383857, 0.908913");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0362014, 0.0730074, 0.121917, 0.318785, 1.00799", \
                            "0.0495671, 0.0820727, 0.126996, 0.318778, 1.00799", \
                            "0.093436, 0.134691, 0.176789, 0.346131, 1.00872", \
                            "0.186476, 0.242952, 0.298056, 0.476814, 1.07499", \
                            "0.377006, 0.463131, 0.542514, 0.771116, 1.37139");
                }
            }
        }
    }
    cell ("TAP") {
        area : 3.9072;
        dont_use : true;
        dont_touch : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
    }
    cell ("FILL") {
        area : 1.9536;
        dont_use : true;
        dont_touch : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
    }
    cell ("CLKBUF010") {
        area : 9.768;
        cell_footprint : "clkbuf";
        is_clock_cell : true;
        cell_leakage_power : 0.00042225;
        leakage_power () {
            when : "!A";
            value : 0.000447541;
        }
        leakage_power () {
            when : "A";
            value : 0.000396959;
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
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004217;
            rise_capacitance : 0.004217;
            fall_capacitance : 0.00421682;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0986;
            max_transition : 2.5;
            function : "A";
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0305184, 0.0309002, 0.0311348, 0.0312336, 0.0311443", \
                            "0.0305718, 0.0307937, 0.0310264, 0.0312274, 0.0312032", \
                            "0.0397969, 0.039065, 0.0388645, 0.0387255, 0.0385753", \
                            "0.0711516, 0.0688576, 0.0677341, 0.0662715, 0.0651776", \
                            "0.155547, 0.150191, 0.146546, 0.140279, 0.136025");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0817549, 0.0828783, 0.083435, 0.0839263, 0.0840753", \
                            "0.0822622, 0.0831826, 0.083784, 0.0844493, 0.0847043", \
                            "0.0917155, 0.0917156, 0.0919999, 0.092616, 0.0929793", \
                            "0.123438, 0.121548, 0.120843, 0.120313, 0.120177", \
                            "0.208908, 0.204083, 0.200591, 0.194427, 0.191818");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.10163, 0.129768, 0.160879, 0.280565, 0.697426", \
                            "0.110007, 0.138005, 0.169111, 0.288881, 0.705797", \
                            "0.137778, 0.166589, 0.198014, 0.317598, 0.734308", \
                            "0.174895, 0.20583, 0.237791, 0.356986, 0.773285", \
                            "0.21864, 0.253798, 0.289279, 0.411909, 0.827232");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.05601, 0.104023, 0.165794, 0.419948, 1.32256", \
                            "0.0562369, 0.104235, 0.165889, 0.419965, 1.32256", \
                            "0.0641192, 0.110563, 0.170451, 0.421506, 1.32259", \
                            "0.079091, 0.123505, 0.180712, 0.426302, 1.32396", \
                            "0.106577, 0.153029, 0.208506, 0.445228, 1.33019");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0958415, 0.12792, 0.164122, 0.304027, 0.79054", \
                            "0.107567, 0.13946, 0.175719, 0.315814, 0.802446", \
                            "0.143212, 0.175801, 0.21257, 0.352685, 0.839378", \
                            "0.200711, 0.234791, 0.2717, 0.411915, 0.89857", \
                            "0.288341, 0.327406, 0.367231, 0.511689, 0.998539");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.049437, 0.0996953, 0.163512, 0.423727, 1.34326", \
                            "0.0499282, 0.100024, 0.163691, 0.423751, 1.34326", \
                            "0.0567784, 0.105789, 0.167866, 0.425235, 1.34328", \
                            "0.0724755, 0.118601, 0.177729, 0.430382, 1.34503", \
                            "0.103649, 0.150625, 0.207864, 0.450877, 1.35348");
                }
            }
        }
    }
    cell ("CLKBUF020") {
        area : 13.6752;
        cell_footprint : "clkbuf";
        is_clock_cell : true;
        cell_leakage_power : 0.00064875;
        leakage_power () {
            when : "!A";
            value : 0.000447624;
        }
        leakage_power () {
            when : "A";
            value : 0.000849877;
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
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00430762;
            rise_capacitance : 0.00430762;
            fall_capacitance : 0.00430753;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.1785;
            max_transition : 2.5;
            function : "A";
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.07023, 0.0687077, 0.0686605, 0.0687826, 0.0687776", \
                            "0.0699298, 0.0682743, 0.0681914, 0.0683978, 0.0684717", \
                            "0.0804167, 0.076572, 0.0753629, 0.074549, 0.0743072", \
                            "0.117342, 0.109251, 0.105777, 0.101776, 0.09966", \
                            "0.214011, 0.198067, 0.189938, 0.178267, 0.170503");
                }
                fall_power ("pwr_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.112179, 0.113217, 0.114357, 0.115817, 0.116503", \
                            "0.112335, 0.113085, 0.114203, 0.115844, 0.116676", \
                            "0.122713, 0.12108, 0.121115, 0.122175, 0.12313", \
                            "0.158396, 0.152877, 0.150591, 0.148696, 0.14849", \
                            "0.255234, 0.242033, 0.234809, 0.224708, 0.219538");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.126877, 0.159694, 0.193573, 0.316309, 0.737955", \
                            "0.134931, 0.167673, 0.201528, 0.324296, 0.745976", \
                            "0.170099, 0.202989, 0.236769, 0.359161, 0.780601", \
                            "0.219861, 0.255109, 0.29037, 0.413227, 0.833884", \
                            "0.283648, 0.324183, 0.362818, 0.489038, 0.907553");
                }
                rise_transition ("del_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.0606168, 0.11076, 0.172854, 0.428856, 1.34962", \
                            "0.0606616, 0.110832, 0.172908, 0.428865, 1.34962", \
                            "0.068239, 0.116573, 0.176964, 0.430231, 1.34969", \
                            "0.086593, 0.13405, 0.191725, 0.438282, 1.35133", \
                            "0.122979, 0.16907, 0.225007, 0.459512, 1.35704");
                }
                cell_fall ("del_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.117605, 0.155724, 0.196522, 0.349366, 0.877282", \
                            "0.129575, 0.167496, 0.208268, 0.361202, 0.889199", \
                            "0.174259, 0.21218, 0.252652, 0.405222, 0.933217", \
                            "0.246764, 0.286211, 0.327295, 0.479816, 1.00701", \
                            "0.35914, 0.40388, 0.448156, 0.602566, 1.12801");
                }
                fall_transition ("del_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.0536714, 0.108909, 0.177889, 0.461894, 1.47407", \
                            "0.053811, 0.109062, 0.177974, 0.461909, 1.47407", \
                            "0.0606292, 0.114334, 0.181643, 0.462842, 1.4741", \
                            "0.0781984, 0.130137, 0.194468, 0.469376, 1.47553", \
                            "0.115462, 0.167666, 0.228987, 0.490114, 1.48167");
                }
            }
        }
    }
    cell ("CLKBUF040") {
        area : 19.536;
        cell_footprint : "clkbuf";
        is_clock_cell : true;
        cell_leakage_power : 0.00118147;
        leakage_power () {
            when : "!A";
            value : 0.000499832;
        }
        leakage_power () {
            when : "A";
            value : 0.00186312;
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
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00381063;
            rise_capacitance : 0.00381063;
            fall_capacitance : 0.00381037;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.315;
            max_transition : 2.5;
            function : "A";
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.183127, 0.165669, 0.160644, 0.156308, 0.154396", \
                            "0.182878, 0.16537, 0.160306, 0.155984, 0.15412", \
                            "0.190077, 0.171396, 0.165286, 0.159779, 0.157628", \
                            "0.244314, 0.214705, 0.202353, 0.187922, 0.180225", \
                            "0.368127, 0.323666, 0.299977, 0.269145, 0.248097");
                }
                fall_power ("pwr_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.190151, 0.180959, 0.179311, 0.179558, 0.180562", \
                            "0.190215, 0.180899, 0.179178, 0.179454, 0.18055", \
                            "0.197466, 0.18674, 0.183815, 0.183024, 0.184265", \
                            "0.244983, 0.225082, 0.216796, 0.208043, 0.205352", \
                            "0.364085, 0.328434, 0.311138, 0.286557, 0.271321");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.192209, 0.230859, 0.270251, 0.40274, 0.835066", \
                            "0.200115, 0.238743, 0.278122, 0.410611, 0.842947", \
                            "0.237835, 0.276129, 0.315252, 0.447489, 0.879733", \
                            "0.309366, 0.350845, 0.390951, 0.524165, 0.954902", \
                            "0.399105, 0.446733, 0.490284, 0.627998, 1.05693");
                }
                rise_transition ("del_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.0893424, 0.140983, 0.205216, 0.464151, 1.40363", \
                            "0.0893609, 0.141, 0.205242, 0.464155, 1.40363", \
                            "0.0906633, 0.142256, 0.206297, 0.464654, 1.40371", \
                            "0.119079, 0.166592, 0.227376, 0.47632, 1.40634", \
                            "0.166466, 0.211554, 0.269814, 0.506146, 1.41625");
                }
                cell_fall ("del_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.187963, 0.234583, 0.283214, 0.455804, 1.03978", \
                            "0.19967, 0.246239, 0.294837, 0.467428, 1.05143", \
                            "0.250267, 0.296306, 0.344498, 0.516708, 1.10071", \
                            "0.354882, 0.40185, 0.450462, 0.621659, 1.20382", \
                            "0.522157, 0.573521, 0.624453, 0.796334, 1.37498");
                }
                fall_transition ("del_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.0813359, 0.144394, 0.219894, 0.529303, 1.65157", \
                            "0.0813372, 0.144419, 0.21993, 0.529316, 1.65157", \
                            "0.0820936, 0.145484, 0.220896, 0.529728, 1.65161", \
                            "0.104295, 0.164685, 0.236875, 0.537641, 1.65261", \
                            "0.148677, 0.206933, 0.275998, 0.562033, 1.65903");
                }
            }
        }
    }
    cell ("EDFF010") {
        area : 54.7008;
        cell_footprint : "edff";
        cell_leakage_power : 0.0016413;
        leakage_power () {
            when : "!D&!E&!CK&!Q";
            value : 0.00167805;
        }
        leakage_power () {
            when : "!D&!E&!CK&Q";
            value : 0.0021674;
        }
        leakage_power () {
            when : "!D&!E&CK&!Q";
            value : 0.00131988;
        }
        leakage_power () {
            when : "!D&!E&CK&Q";
            value : 0.00252554;
        }
        leakage_power () {
            when : "!D&E&!CK&!Q";
            value : 0.00117869;
        }
        leakage_power () {
            when : "!D&E&!CK&Q";
            value : 0.00247626;
        }
        leakage_power () {
            when : "!D&E&CK&!Q";
            value : 0.000820521;
        }
        leakage_power () {
            when : "!D&E&CK&Q";
            value : 0.00245089;
        }
        leakage_power () {
            when : "D&!E&!CK&!Q";
            value : 0.001678;
        }
        leakage_power () {
            when : "D&!E&!CK&Q";
            value : 0.00174252;
        }
        leakage_power () {
            when : "D&!E&CK&!Q";
            value : 0.00131984;
        }
        leakage_power () {
            when : "D&!E&CK&Q";
            value : 0.00210066;
        }
        leakage_power () {
            when : "D&E&!CK&!Q";
            value : 0.00117895;
        }
        leakage_power () {
            when : "D&E&!CK&Q";
            value : 0.001202;
        }
        leakage_power () {
            when : "D&E&CK&!Q";
            value : 0.00082042;
        }
        leakage_power () {
            when : "D&E&CK&Q";
            value : 0.00160114;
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
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0126116;
            rise_capacitance : 0.0126116;
            fall_capacitance : 0.0126018;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.019621, -0.0190123, -0.0103375, 0.0182907, 0.0872033");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0909777, 0.0910533, 0.0953302, 0.116932, 0.183736");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.048863, 0.013084, -0.016213", \
                            "0.075406, 0.040549, 0.01289", \
                            "0.133535, 0.102162, 0.093825");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.072336, 0.048275, 0.050508", \
                            "0.117776, 0.091204, 0.09825", \
                            "0.263954, 0.234997, 0.253025");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.033346, 0.072134, 0.101537", \
                            "0.029149, 0.062627, 0.082979", \
                            "0.092573, 0.112526, 0.10289");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.031146, -0.006146, -0.006778", \
                            "-0.069121, -0.049862, -0.055247", \
                            "-0.088151, -0.088838, -0.164719");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00840928;
            rise_capacitance : 0.00840928;
            fall_capacitance : 0.00840863;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0727323, 0.0736047, 0.0827523, 0.117994, 0.219744");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.196688, 0.197158, 0.207052, 0.245394, 0.349964");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.106509, 0.070302, 0.07037", \
                            "0.155673, 0.12008, 0.106286", \
                            "0.208794, 0.170825, 0.136719");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.172491, 0.152826, 0.165661", \
                            "0.235266, 0.215601, 0.228436", \
                            "0.37304, 0.352375, 0.36321");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.078906, -0.055781, -0.02681", \
                            "-0.117656, -0.092531, -0.075078", \
                            "-0.141406, -0.113281, -0.113406");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.076701, -0.042635, -0.018568", \
                            "-0.139474, -0.104781, -0.08004", \
                            "-0.292248, -0.258447, -0.236086");
                }
            }
        }
        pin ("CK") {
            direction : "input";
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00382195;
            rise_capacitance : 0.00382195;
            fall_capacitance : 0.00382142;
            min_pulse_width_high : 0.26494;
            min_pulse_width_low : 0.282089;
            internal_power () {
                when : "!D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.113775, 0.113741, 0.118887, 0.141554, 0.209049");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.168022, 0.167713, 0.172997, 0.198825, 0.268706");
                }
            }
            internal_power () {
                when : "!D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.109256, 0.109225, 0.114314, 0.13686, 0.204191");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.172452, 0.172151, 0.17754, 0.203421, 0.273372");
                }
            }
            internal_power () {
                when : "!D&E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.113822, 0.113791, 0.118931, 0.141578, 0.209055");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.168034, 0.167724, 0.173006, 0.198831, 0.268707");
                }
            }
            internal_power () {
                when : "D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.113773, 0.113739, 0.118885, 0.141552, 0.209047");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.168022, 0.167713, 0.172997, 0.198825, 0.268706");
                }
            }
            internal_power () {
                when : "D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.109257, 0.109226, 0.114315, 0.136861, 0.204192");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.172453, 0.172151, 0.17754, 0.203421, 0.273372");
                }
            }
            internal_power () {
                when : "D&E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.111351, 0.111301, 0.116342, 0.138941, 0.206495");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.164868, 0.164546, 0.169774, 0.195376, 0.265202");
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
                    values ("0.263198, 0.259642, 0.257625, 0.254769, 0.253075", \
                            "0.263182, 0.259621, 0.257602, 0.254745, 0.253054", \
                            "0.268756, 0.265183, 0.26316, 0.260294, 0.25859", \
                            "0.292762, 0.289174, 0.287144, 0.284257, 0.282535", \
                            "0.363189, 0.359641, 0.357658, 0.354822, 0.353046");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.262021, 0.256836, 0.254061, 0.250883, 0.248953", \
                            "0.262012, 0.25678, 0.253985, 0.250795, 0.248865", \
                            "0.267363, 0.26198, 0.259113, 0.255869, 0.253923", \
                            "0.291574, 0.286003, 0.283012, 0.279592, 0.277532", \
                            "0.364384, 0.358474, 0.355163, 0.351141, 0.34864");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.366679, 0.40287, 0.441797, 0.575429, 0.997074", \
                            "0.375516, 0.411694, 0.450621, 0.584251, 1.0059", \
                            "0.409501, 0.445682, 0.484608, 0.618237, 1.03987", \
                            "0.445754, 0.481947, 0.520899, 0.654518, 1.07614", \
                            "0.449646, 0.485807, 0.524728, 0.658331, 1.07989");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0963693, 0.150634, 0.214549, 0.46146, 1.34276", \
                            "0.0962371, 0.150611, 0.214641, 0.461444, 1.34276", \
                            "0.0962776, 0.150663, 0.214626, 0.461459, 1.34276", \
                            "0.096359, 0.150705, 0.214604, 0.461512, 1.34277", \
                            "0.0963636, 0.150566, 0.214591, 0.461463, 1.34283");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.351813, 0.393989, 0.437055, 0.57565, 0.96324", \
                            "0.360541, 0.402689, 0.445766, 0.584357, 0.971948", \
                            "0.393905, 0.436028, 0.47906, 0.617615, 1.00521", \
                            "0.430346, 0.47242, 0.515357, 0.653845, 1.04141", \
                            "0.435141, 0.477086, 0.519885, 0.658208, 1.04576");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.108212, 0.156069, 0.210209, 0.402958, 1.0591", \
                            "0.108148, 0.155977, 0.210297, 0.402959, 1.05911", \
                            "0.108352, 0.15619, 0.210316, 0.403006, 1.05912", \
                            "0.108916, 0.156654, 0.210808, 0.403348, 1.05928", \
                            "0.111354, 0.158942, 0.212821, 0.404804, 1.06006");
                }
            }
        }
    }
}
