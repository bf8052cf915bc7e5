library ("kisym__tt_025C_3v30") {
    comment : "kisym tt_025C_3v30: process tt, 25 C, 3.3 V; characterized with ngspice on magic extraction with parasitics (rc); internal power in pJ";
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
        index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
    }
    power_lut_template ("pwr_5x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.3, 0.8, 2");
        index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
    }
    cell ("INV010") {
        area : 5.8608;
        cell_footprint : "inv";
        cell_leakage_power : 0.00595021;
        leakage_power () {
            when : "!A";
            value : 0.0118799;
        }
        leakage_power () {
            when : "A";
            value : 0.0000204768;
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
            capacitance : 0.00498772;
            rise_capacitance : 0.00498772;
            fall_capacitance : 0.00498693;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.1;
            max_transition : 2.5;
            function : "!A";
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.0444439, 0.0462184, 0.0472479, 0.0484678, 0.0490007", \
                            "0.0444628, 0.0454649, 0.0463897, 0.0479001, 0.0487322", \
                            "0.0496102, 0.0483932, 0.0478849, 0.0479002, 0.0485004", \
                            "0.0676697, 0.0637305, 0.0607851, 0.0555096, 0.0520957", \
                            "0.115634, 0.108518, 0.102218, 0.0879764, 0.0733518");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("-0.0105468, -0.00880525, -0.00791644, -0.00695513, -0.00655952", \
                            "-0.0110137, -0.0096481, -0.0086871, -0.00738225, -0.00675062", \
                            "-0.00705978, -0.00782728, -0.0079134, -0.00742205, -0.00685869", \
                            "0.0102253, 0.00605706, 0.00319034, -0.00120117, -0.00378867", \
                            "0.0577575, 0.0499047, 0.0429298, 0.0279931, 0.0145996");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.0533971, 0.0875871, 0.128591, 0.288442, 0.684464", \
                            "0.0661692, 0.0991346, 0.139929, 0.30011, 0.696514", \
                            "0.0989588, 0.14653, 0.191946, 0.349918, 0.745908", \
                            "0.157308, 0.223543, 0.288813, 0.483857, 0.875168", \
                            "0.262253, 0.359027, 0.451017, 0.721476, 1.20022");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.0621103, 0.130819, 0.216943, 0.561622, 1.42345", \
                            "0.0726321, 0.134552, 0.217303, 0.561621, 1.42345", \
                            "0.121225, 0.178923, 0.252457, 0.572031, 1.42345", \
                            "0.201682, 0.28402, 0.370664, 0.663679, 1.45965", \
                            "0.376561, 0.48153, 0.588625, 0.942025, 1.68075");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.0476581, 0.0766642, 0.11126, 0.246347, 0.581515", \
                            "0.0563418, 0.0857401, 0.120371, 0.255831, 0.591267", \
                            "0.0688904, 0.114662, 0.158834, 0.295878, 0.631114", \
                            "0.0737525, 0.140306, 0.20448, 0.393813, 0.735034", \
                            "0.0503716, 0.146813, 0.239355, 0.507841, 0.973496");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.045145, 0.0961388, 0.160655, 0.418918, 1.06473", \
                            "0.0559632, 0.101409, 0.162494, 0.418918, 1.06473", \
                            "0.102377, 0.152916, 0.204251, 0.436194, 1.06473", \
                            "0.19456, 0.262171, 0.331322, 0.550576, 1.12326", \
                            "0.382609, 0.482411, 0.575458, 0.858912, 1.40397");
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
}
