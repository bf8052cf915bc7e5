library ("kisym_edff_hand_ff_n40C_3v60") {
    comment : "EDFF010 case written for the test for the Verilog writer and its tests (issue 8): the agreed flop shape, numbers near a simulation of the source CDL, not a characterization.";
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
    lu_table_template ("del_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.3");
        index_2 ("0.005, 0.01, 0.03");
    }
    power_lut_template ("pwr_3x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.3");
        index_2 ("0.005, 0.01, 0.03");
    }
    power_lut_template ("pwr_3") {
        variable_1 : "input_transition_time";
        index_1 ("0.05, 0.1, 0.3");
    }
    lu_table_template ("cons_3x3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("0.05, 0.3, 1");
        index_2 ("0.05, 0.3, 1");
    }
    cell ("EDFF010") {
        area : 14.652;
        cell_footprint : "edff";
        cell_leakage_power : 0.0021;
        leakage_power () {
            when : "!CK&!D&!E&!IQ";
            value : 0.0019;
        }
        leakage_power () {
            when : "CK&D&E&IQ";
            value : 0.0023;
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
            capacitance : 0.00312;
            rise_capacitance : 0.00312;
            fall_capacitance : 0.00297;
            min_pulse_width_high : 0.17094;
            min_pulse_width_low : 0.20276;
            internal_power () {
                when : "!D&!E&!IQ";
                rise_power ("pwr_3") {
                    values ("0.0415, 0.042, 0.044");
                }
                fall_power ("pwr_3") {
                    values ("0.0525, 0.053, 0.055");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0021;
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    values ("0.111, 0.09805, 0.06179", \
                            "0.13135, 0.1184, 0.08214", \
                            "0.18833, 0.17538, 0.13912");
                }
                fall_constraint ("cons_3x3") {
                    values ("0.14282, 0.13357, 0.10767", \
                            "0.16687, 0.15762, 0.13172", \
                            "0.23421, 0.22496, 0.19906");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    values ("-0.04366, -0.03071, 0.00555", \
                            "-0.06401, -0.05106, -0.0148", \
                            "-0.12099, -0.10804, -0.07178");
                }
                fall_constraint ("cons_3x3") {
                    values ("-0.02886, -0.01961, 0.00629", \
                            "-0.05291, -0.04366, -0.01776", \
                            "-0.12025, -0.111, -0.0851");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0034;
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    values ("0.18056, 0.16761, 0.13135", \
                            "0.20091, 0.18796, 0.1517", \
                            "0.25789, 0.24494, 0.20868");
                }
                fall_constraint ("cons_3x3") {
                    values ("0.21016, 0.20091, 0.17501", \
                            "0.23421, 0.22496, 0.19906", \
                            "0.30155, 0.2923, 0.2664");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    values ("-0.0666, -0.05365, -0.01739", \
                            "-0.08695, -0.074, -0.03774", \
                            "-0.14393, -0.13098, -0.09472");
                }
                fall_constraint ("cons_3x3") {
                    values ("-0.04958, -0.04033, -0.01443", \
                            "-0.07363, -0.06438, -0.03848", \
                            "-0.14097, -0.13172, -0.10582");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.1;
            max_transition : 2.5;
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_3x3") {
                    values ("0.20026, 0.26316, 0.51476", \
                            "0.2121, 0.275, 0.5266", \
                            "0.25946, 0.32236, 0.57396");
                }
                rise_transition ("del_3x3") {
                    values ("0.14985, 0.22755, 0.53835", \
                            "0.1517, 0.2294, 0.5402", \
                            "0.1591, 0.2368, 0.5476");
                }
                cell_fall ("del_3x3") {
                    values ("0.21326, 0.27616, 0.52776", \
                            "0.2251, 0.288, 0.5396", \
                            "0.27246, 0.33536, 0.58696");
                }
                fall_transition ("del_3x3") {
                    values ("0.09805, 0.17575, 0.48655", \
                            "0.0999, 0.1776, 0.4884", \
                            "0.1073, 0.185, 0.4958");
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power ("pwr_3x3") {
                    values ("0.08318, 0.08328, 0.08368", \
                            "0.08338, 0.08348, 0.08388", \
                            "0.08418, 0.08428, 0.08468");
                }
                fall_power ("pwr_3x3") {
                    values ("0.08984, 0.08994, 0.09034", \
                            "0.09004, 0.09014, 0.09054", \
                            "0.09084, 0.09094, 0.09134");
                }
            }
        }
    }
}
