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
            capacitance : 0.00490056;
            rise_capacitance : 0.00490056;
            fall_capacitance : 0.00490026;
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
                    values ("0.0371869, 0.0386483, 0.039345, 0.0400699, 0.0403588", \
                            "0.0366292, 0.037835, 0.0386443, 0.0397033, 0.0401981", \
                            "0.0382592, 0.038084, 0.0382876, 0.0391212, 0.0398483", \
                            "0.0465762, 0.0444777, 0.0431041, 0.041249, 0.040601", \
                            "0.0703264, 0.0657738, 0.062062, 0.0545112, 0.0481376");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("-0.00762784, -0.00622731, -0.00559205, -0.00495465, -0.00470971", \
                            "-0.00844649, -0.0070703, -0.00625631, -0.00527574, -0.00484572", \
                            "-0.00760252, -0.0073621, -0.00689184, -0.00584156, -0.00514196", \
                            "0.000144931, -0.00182366, -0.00295389, -0.00418006, -0.00449859", \
                            "0.0236665, 0.0189197, 0.0150789, 0.00779831, 0.00220962");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.0683733, 0.113713, 0.167745, 0.379101, 0.903907", \
                            "0.0803804, 0.125004, 0.179212, 0.391235, 0.916471", \
                            "0.118688, 0.176278, 0.230364, 0.441721, 0.967388", \
                            "0.175363, 0.258853, 0.341001, 0.575505, 1.0982", \
                            "0.270696, 0.390143, 0.505031, 0.846132, 1.424");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.0845232, 0.176179, 0.290973, 0.750404, 1.8991", \
                            "0.0898624, 0.17628, 0.290974, 0.750404, 1.8991", \
                            "0.144321, 0.216207, 0.317125, 0.753582, 1.8991", \
                            "0.232581, 0.337135, 0.436891, 0.832508, 1.91575", \
                            "0.412281, 0.545884, 0.685467, 1.11453, 2.11028");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.063056, 0.102448, 0.149357, 0.333001, 0.78927", \
                            "0.0729155, 0.11215, 0.159364, 0.343644, 0.800263", \
                            "0.0975819, 0.152607, 0.203534, 0.387707, 0.844766", \
                            "0.120666, 0.201532, 0.28014, 0.504231, 0.95889", \
                            "0.132379, 0.250158, 0.362957, 0.691379, 1.24355");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.08");
                    values ("0.0639199, 0.136193, 0.226731, 0.589125, 1.49526", \
                            "0.069656, 0.137283, 0.226726, 0.589127, 1.49526", \
                            "0.119648, 0.179502, 0.256742, 0.595776, 1.49526", \
                            "0.213717, 0.300405, 0.387384, 0.687719, 1.52449", \
                            "0.406934, 0.527051, 0.643595, 1.00427, 1.75518");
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
