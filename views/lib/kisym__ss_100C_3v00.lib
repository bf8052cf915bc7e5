library ("kisym__ss_100C_3v00") {
    comment : "kisym ss_100C_3v00: process ss, 100 C, 3 V; characterized with ngspice on magic extraction with parasitics (rc); internal power in pJ";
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
        cell_leakage_power : 0.0801488;
        leakage_power () {
            when : "!A";
            value : 0.158136;
        }
        leakage_power () {
            when : "A";
            value : 0.00216196;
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
            capacitance : 0.0049004;
            rise_capacitance : 0.00490035;
            fall_capacitance : 0.0049004;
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
                    values ("0.037235, 0.0386826, 0.0393694, 0.0400838, 0.0403692", \
                            "0.0366524, 0.037859, 0.0386623, 0.0397117, 0.0402052", \
                            "0.0382721, 0.0380976, 0.0382996, 0.0391316, 0.0398587", \
                            "0.0465788, 0.0444804, 0.0431082, 0.0412564, 0.0406093", \
                            "0.0703291, 0.0657755, 0.0620646, 0.0545162, 0.0481416");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("-0.00757107, -0.00619202, -0.00556656, -0.00494168, -0.00470089", \
                            "-0.00841819, -0.00704632, -0.00623744, -0.00526784, -0.0048413", \
                            "-0.00759045, -0.00735156, -0.00688273, -0.00583887, -0.00514021", \
                            "0.000143656, -0.00182387, -0.00295061, -0.00417706, -0.00449804", \
                            "0.0236651, 0.0189131, 0.0150749, 0.00779687, 0.0022091");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.0684057, 0.113602, 0.167581, 0.378896, 0.90367", \
                            "0.0805074, 0.124997, 0.179167, 0.391149, 0.916352", \
                            "0.11868, 0.176282, 0.230386, 0.441706, 0.967356", \
                            "0.175347, 0.258831, 0.340982, 0.575508, 1.09819", \
                            "0.270659, 0.390115, 0.505029, 0.846123, 1.424");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.0846424, 0.176267, 0.291065, 0.750446, 1.89912", \
                            "0.0902946, 0.176416, 0.291058, 0.750433, 1.89911", \
                            "0.144734, 0.21646, 0.31736, 0.753724, 1.89912", \
                            "0.232906, 0.337486, 0.437075, 0.832632, 1.91579", \
                            "0.412553, 0.546118, 0.685662, 1.11465, 2.11032");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.0630617, 0.102345, 0.149215, 0.332813, 0.789062", \
                            "0.0729685, 0.112151, 0.159317, 0.34356, 0.800163", \
                            "0.0975718, 0.152559, 0.203529, 0.387681, 0.844727", \
                            "0.120527, 0.201448, 0.280073, 0.504221, 0.958883", \
                            "0.132272, 0.250089, 0.362913, 0.691348, 1.24354");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.0645152, 0.13639, 0.226832, 0.589185, 1.49527", \
                            "0.070306, 0.137767, 0.226871, 0.58919, 1.49527", \
                            "0.120568, 0.179933, 0.257053, 0.595929, 1.49527", \
                            "0.214096, 0.300827, 0.387564, 0.687808, 1.52452", \
                            "0.40721, 0.527209, 0.643702, 1.00438, 1.75522");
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
