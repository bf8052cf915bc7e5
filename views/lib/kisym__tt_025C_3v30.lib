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
            capacitance : 0.00498745;
            rise_capacitance : 0.00498705;
            fall_capacitance : 0.00498745;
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
                    values ("0.0445024, 0.0462717, 0.0472899, 0.0484902, 0.0490136", \
                            "0.0445007, 0.0455009, 0.0464213, 0.0479185, 0.048741", \
                            "0.0496262, 0.0484123, 0.0479028, 0.0479149, 0.0485119", \
                            "0.0676764, 0.0637357, 0.0607897, 0.0555189, 0.0521045", \
                            "0.115638, 0.108519, 0.102219, 0.0879773, 0.0733602");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("-0.0104688, -0.00874627, -0.00787324, -0.00693335, -0.00655048", \
                            "-0.0109584, -0.00960391, -0.00865272, -0.0073651, -0.00674331", \
                            "-0.00704362, -0.00781162, -0.00789902, -0.00741313, -0.00685517", \
                            "0.0102274, 0.00605803, 0.00319386, -0.00119637, -0.00378635", \
                            "0.057757, 0.0498967, 0.0429223, 0.0279928, 0.0146011");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.0534589, 0.087494, 0.128462, 0.288256, 0.68425", \
                            "0.0661952, 0.0991532, 0.139909, 0.300039, 0.696414", \
                            "0.0989429, 0.146525, 0.191961, 0.349918, 0.745886", \
                            "0.157251, 0.223523, 0.288798, 0.483857, 0.875164", \
                            "0.262219, 0.358996, 0.450994, 0.721476, 1.20023");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.06235, 0.131047, 0.216986, 0.561682, 1.42348", \
                            "0.0729343, 0.135092, 0.217487, 0.561676, 1.42348", \
                            "0.121815, 0.179369, 0.252642, 0.572191, 1.42346", \
                            "0.202254, 0.284339, 0.370866, 0.663804, 1.45971", \
                            "0.376758, 0.481722, 0.588834, 0.942083, 1.68079");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.0476849, 0.0765591, 0.111152, 0.246183, 0.581335", \
                            "0.05634, 0.0857279, 0.120343, 0.255756, 0.591178", \
                            "0.0688268, 0.1146, 0.158802, 0.295861, 0.631081", \
                            "0.0736526, 0.140209, 0.204434, 0.393788, 0.73502", \
                            "0.0502638, 0.146752, 0.239304, 0.507827, 0.973488");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.0459256, 0.0964981, 0.160752, 0.419027, 1.06477", \
                            "0.0571599, 0.102014, 0.162774, 0.419013, 1.06477", \
                            "0.103529, 0.1536, 0.20471, 0.436355, 1.06475", \
                            "0.194957, 0.262606, 0.331654, 0.550774, 1.12332", \
                            "0.382942, 0.482579, 0.575628, 0.859048, 1.40403");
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
