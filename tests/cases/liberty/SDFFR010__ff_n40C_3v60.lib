library ("kisym__ff_n40C_3v60") {
    comment : "kisym ff_n40C_3v60: written from the independent bench (tests/bench/seqcase.py) on the source CDL of SDFFR010, to build the sequential checks before the characterized file exists; constraint criterion: a data edge (a clock pulse) passes when Q ends at the value the flop should capture and its CK->Q is at most 10% over its settled value, or, where that value leaves Q still, Q moves at most 10% of vdd";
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
    cell ("SDFFR010") {
        area : 74.2368;
        cell_footprint : "sdffr";
        cell_leakage_power : 0.00190526;
        leakage_power () {
            when : "!CK&!D&!SI&!SE&!RN&!IQ";
            value : 0.00169178;
        }
        leakage_power () {
            when : "!CK&!D&!SI&!SE&RN&!IQ";
            value : 0.00225437;
        }
        leakage_power () {
            when : "!CK&!D&!SI&!SE&RN&IQ";
            value : 0.00316765;
        }
        leakage_power () {
            when : "!CK&!D&!SI&SE&!RN&!IQ";
            value : 0.00118972;
        }
        leakage_power () {
            when : "!CK&!D&!SI&SE&RN&!IQ";
            value : 0.00175235;
        }
        leakage_power () {
            when : "!CK&!D&!SI&SE&RN&IQ";
            value : 0.00266571;
        }
        leakage_power () {
            when : "!CK&!D&SI&!SE&!RN&!IQ";
            value : 0.00165562;
        }
        leakage_power () {
            when : "!CK&!D&SI&!SE&RN&!IQ";
            value : 0.00221798;
        }
        leakage_power () {
            when : "!CK&!D&SI&!SE&RN&IQ";
            value : 0.003131;
        }
        leakage_power () {
            when : "!CK&!D&SI&SE&!RN&!IQ";
            value : 0.00123653;
        }
        leakage_power () {
            when : "!CK&!D&SI&SE&RN&!IQ";
            value : 0.00164939;
        }
        leakage_power () {
            when : "!CK&!D&SI&SE&RN&IQ";
            value : 0.00171326;
        }
        leakage_power () {
            when : "!CK&D&!SI&!SE&!RN&!IQ";
            value : 0.00173751;
        }
        leakage_power () {
            when : "!CK&D&!SI&!SE&RN&!IQ";
            value : 0.00215043;
        }
        leakage_power () {
            when : "!CK&D&!SI&!SE&RN&IQ";
            value : 0.0022143;
        }
        leakage_power () {
            when : "!CK&D&!SI&SE&!RN&!IQ";
            value : 0.00115141;
        }
        leakage_power () {
            when : "!CK&D&!SI&SE&RN&!IQ";
            value : 0.00171374;
        }
        leakage_power () {
            when : "!CK&D&!SI&SE&RN&IQ";
            value : 0.00262728;
        }
        leakage_power () {
            when : "!CK&D&SI&!SE&!RN&!IQ";
            value : 0.00170201;
        }
        leakage_power () {
            when : "!CK&D&SI&!SE&RN&!IQ";
            value : 0.00211526;
        }
        leakage_power () {
            when : "!CK&D&SI&!SE&RN&IQ";
            value : 0.00217919;
        }
        leakage_power () {
            when : "!CK&D&SI&SE&!RN&!IQ";
            value : 0.0012011;
        }
        leakage_power () {
            when : "!CK&D&SI&SE&RN&!IQ";
            value : 0.00161422;
        }
        leakage_power () {
            when : "!CK&D&SI&SE&RN&IQ";
            value : 0.00167873;
        }
        leakage_power () {
            when : "CK&!D&!SI&!SE&!RN&!IQ";
            value : 0.00169161;
        }
        leakage_power () {
            when : "CK&!D&!SI&!SE&RN&!IQ";
            value : 0.00195779;
        }
        leakage_power () {
            when : "CK&!D&!SI&!SE&RN&IQ";
            value : 0.00321691;
        }
        leakage_power () {
            when : "CK&!D&!SI&SE&!RN&!IQ";
            value : 0.00118937;
        }
        leakage_power () {
            when : "CK&!D&!SI&SE&RN&!IQ";
            value : 0.00145579;
        }
        leakage_power () {
            when : "CK&!D&!SI&SE&RN&IQ";
            value : 0.00271491;
        }
        leakage_power () {
            when : "CK&!D&SI&!SE&!RN&!IQ";
            value : 0.00165523;
        }
        leakage_power () {
            when : "CK&!D&SI&!SE&RN&!IQ";
            value : 0.00192166;
        }
        leakage_power () {
            when : "CK&!D&SI&!SE&RN&IQ";
            value : 0.0031795;
        }
        leakage_power () {
            when : "CK&!D&SI&SE&!RN&!IQ";
            value : 0.00104572;
        }
        leakage_power () {
            when : "CK&!D&SI&SE&RN&!IQ";
            value : 0.00131191;
        }
        leakage_power () {
            when : "CK&!D&SI&SE&RN&IQ";
            value : 0.00214718;
        }
        leakage_power () {
            when : "CK&D&!SI&!SE&!RN&!IQ";
            value : 0.00154676;
        }
        leakage_power () {
            when : "CK&D&!SI&!SE&RN&!IQ";
            value : 0.00181295;
        }
        leakage_power () {
            when : "CK&D&!SI&!SE&RN&IQ";
            value : 0.00264821;
        }
        leakage_power () {
            when : "CK&D&!SI&SE&!RN&!IQ";
            value : 0.00115124;
        }
        leakage_power () {
            when : "CK&D&!SI&SE&RN&!IQ";
            value : 0.00141743;
        }
        leakage_power () {
            when : "CK&D&!SI&SE&RN&IQ";
            value : 0.00267654;
        }
        leakage_power () {
            when : "CK&D&SI&!SE&!RN&!IQ";
            value : 0.00151159;
        }
        leakage_power () {
            when : "CK&D&SI&!SE&RN&!IQ";
            value : 0.00177777;
        }
        leakage_power () {
            when : "CK&D&SI&!SE&RN&IQ";
            value : 0.00261302;
        }
        leakage_power () {
            when : "CK&D&SI&SE&!RN&!IQ";
            value : 0.00101031;
        }
        leakage_power () {
            when : "CK&D&SI&SE&RN&!IQ";
            value : 0.00127674;
        }
        leakage_power () {
            when : "CK&D&SI&SE&RN&IQ";
            value : 0.002112;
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
            next_state : "(D&!SE)|(SI&SE)";
            clear : "!RN";
        }
        pin ("CK") {
            direction : "input";
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00279544;
            rise_capacitance : 0.00279544;
            fall_capacitance : 0.00279114;
            min_pulse_width_high : 0.14291;
            min_pulse_width_low : 0.163867;
            internal_power () {
                when : "!D&!SI&!SE&RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0474613, 0.0469408, 0.0555642, 0.085743, 0.165899");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0798206, 0.0803696, 0.0901886, 0.120739, 0.200962");
                }
            }
            internal_power () {
                when : "!D&!SI&SE&RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0474599, 0.0469393, 0.0555624, 0.0857444, 0.165899");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0798185, 0.0803678, 0.0901915, 0.120737, 0.200964");
                }
            }
            internal_power () {
                when : "!D&SI&!SE&RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0474613, 0.0469408, 0.0555642, 0.085743, 0.165899");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0798206, 0.0803696, 0.0901886, 0.120739, 0.200962");
                }
            }
            internal_power () {
                when : "!D&SI&SE&RN&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0451922, 0.0450155, 0.0535414, 0.0838048, 0.164115");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0762196, 0.0766994, 0.0864446, 0.116934, 0.197631");
                }
            }
            internal_power () {
                when : "D&!SI&!SE&RN&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0452077, 0.0450191, 0.0535464, 0.0838037, 0.164113");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0762246, 0.0767002, 0.0864418, 0.116932, 0.19763");
                }
            }
            internal_power () {
                when : "D&!SI&SE&RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0474599, 0.0469393, 0.0555624, 0.0857444, 0.165899");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0798185, 0.0803678, 0.0901915, 0.120737, 0.200964");
                }
            }
            internal_power () {
                when : "D&SI&!SE&RN&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0452074, 0.0450187, 0.053546, 0.0838033, 0.164113");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0762242, 0.0767002, 0.0864418, 0.116932, 0.19763");
                }
            }
            internal_power () {
                when : "D&SI&SE&RN&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0451919, 0.0450155, 0.053541, 0.0838044, 0.164114");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0762196, 0.0766991, 0.0864446, 0.116934, 0.197631");
                }
            }
            internal_power () {
                when : "!RN&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0816808, 0.0811177, 0.0898373, 0.120423, 0.201024");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0798455, 0.0803963, 0.0901858, 0.12072, 0.200916");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00759247;
            rise_capacitance : 0.00759247;
            fall_capacitance : 0.00758539;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0266858, -0.025206, -0.0130037, 0.0179785, 0.0899165");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0693814, 0.0696996, 0.0765335, 0.103119, 0.174562");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.042188, 0.023438, 0.03125", \
                            "0.079687, 0.065625, 0.079687", \
                            "0.120312, 0.104687, 0.123438");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.05625, 0.053125, 0.090625", \
                            "0.107813, 0.1, 0.14375", \
                            "0.226562, 0.220312, 0.273438");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.0125, 0.034375, 0.029687", \
                            "0.007812, 0.017188, -0.001563", \
                            "0.060937, 0.053125, 0.007812");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.028125, -0.028125, -0.067188", \
                            "-0.051562, -0.06875, -0.120312", \
                            "-0.048438, -0.08125, -0.185938");
                }
            }
        }
        pin ("SI") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00759031;
            rise_capacitance : 0.00758997;
            fall_capacitance : 0.00759031;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0155439, -0.0140552, -0.00178278, 0.0291699, 0.101004");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0583232, 0.058702, 0.0657259, 0.0923512, 0.163728");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.046875, 0.028125, 0.035937", \
                            "0.082813, 0.06875, 0.08125", \
                            "0.121875, 0.104687, 0.125");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.051562, 0.048438, 0.085938", \
                            "0.10625, 0.098438, 0.142187", \
                            "0.225, 0.21875, 0.271875");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.007812, 0.029687, 0.026563", \
                            "0.00625, 0.014063, -0.003125", \
                            "0.060937, 0.053125, 0.007812");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.023438, -0.023438, -0.0625", \
                            "-0.048438, -0.065625, -0.120312", \
                            "-0.046875, -0.08125, -0.185938");
                }
            }
        }
        pin ("SE") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00417614;
            rise_capacitance : 0.00417614;
            fall_capacitance : 0.00416739;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0491087, 0.0502193, 0.0595775, 0.0877356, 0.157472");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.104308, 0.10529, 0.113367, 0.136862, 0.19732");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.082813, 0.064062, 0.096875", \
                            "0.115625, 0.096875, 0.11875", \
                            "0.125, 0.10625, 0.128125");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.1, 0.096875, 0.134375", \
                            "0.157812, 0.154688, 0.190625", \
                            "0.267188, 0.260938, 0.296875");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.029687, -0.00625, -0.009375", \
                            "-0.05625, -0.0375, -0.039062", \
                            "-0.053125, -0.04375, -0.04375");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.01875, 0.004688, 0.004688", \
                            "-0.073437, -0.051562, -0.053125", \
                            "-0.1875, -0.170313, -0.175");
                }
            }
        }
        pin ("RN") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00331786;
            rise_capacitance : 0.00331786;
            fall_capacitance : 0.00331322;
            min_pulse_width_low : 0.351348;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("3.31494e-05, 0.000174649, 0.00434725, 0.0208144, 0.0664218");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0498092, 0.0503734, 0.0558191, 0.0733392, 0.119391");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "recovery_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.042188, -0.070312, -0.070312", \
                            "-0.0375, -0.0625, -0.060937", \
                            "-0.014063, -0.051562, -0.051562");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "removal_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.067188, 0.09375, 0.095312", \
                            "0.067188, 0.090625, 0.090625", \
                            "0.107813, 0.129688, 0.123438");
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
                    values ("0.133854, 0.130472, 0.129548, 0.129524, 0.130313", \
                            "0.134402, 0.130831, 0.130015, 0.129924, 0.130734", \
                            "0.143269, 0.139972, 0.139125, 0.138978, 0.13977", \
                            "0.174815, 0.171531, 0.170622, 0.170449, 0.171212", \
                            "0.257388, 0.253902, 0.253094, 0.252846, 0.253598");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.12883, 0.124158, 0.123067, 0.122716, 0.122633", \
                            "0.12903, 0.124313, 0.123207, 0.122826, 0.122763", \
                            "0.137387, 0.132619, 0.131423, 0.131044, 0.131004", \
                            "0.168362, 0.163406, 0.162052, 0.161539, 0.161583", \
                            "0.253364, 0.247862, 0.246021, 0.245016, 0.244972");
                }
            }
            internal_power () {
                related_pin : "RN";
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.205755, 0.195897, 0.190743, 0.184217, 0.180054", \
                            "0.205982, 0.196178, 0.190994, 0.184454, 0.180302", \
                            "0.209301, 0.199455, 0.194231, 0.187602, 0.183462", \
                            "0.231436, 0.221279, 0.215479, 0.20739, 0.202055", \
                            "0.323481, 0.309331, 0.300222, 0.287161, 0.277157");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.195569, 0.230893, 0.267566, 0.389321, 0.783772", \
                            "0.203942, 0.239357, 0.276015, 0.397758, 0.79222", \
                            "0.221675, 0.256982, 0.293646, 0.415377, 0.809823", \
                            "0.226554, 0.261835, 0.298512, 0.420238, 0.814668", \
                            "0.183543, 0.218735, 0.255349, 0.376975, 0.771355");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0574972, 0.108939, 0.166656, 0.391683, 1.20301", \
                            "0.058121, 0.108463, 0.166465, 0.391602, 1.20301", \
                            "0.0572869, 0.108847, 0.166633, 0.391704, 1.20302", \
                            "0.0573825, 0.108936, 0.16654, 0.391747, 1.20301", \
                            "0.0568849, 0.108417, 0.166435, 0.39167, 1.20298");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.187212, 0.228572, 0.268278, 0.387577, 0.747814", \
                            "0.195646, 0.237059, 0.276744, 0.396036, 0.756279", \
                            "0.215025, 0.256298, 0.295926, 0.415258, 0.775539", \
                            "0.222758, 0.263887, 0.303439, 0.422832, 0.783248", \
                            "0.185894, 0.227051, 0.266713, 0.386556, 0.747337");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0604185, 0.107149, 0.154803, 0.328094, 0.952932", \
                            "0.0610918, 0.106967, 0.154839, 0.328186, 0.952967", \
                            "0.0605843, 0.107461, 0.155103, 0.328279, 0.952958", \
                            "0.0619007, 0.107803, 0.155702, 0.328788, 0.953136", \
                            "0.0647155, 0.11113, 0.158897, 0.330911, 0.953998");
                }
            }
            timing () {
                related_pin : "RN";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.366196, 0.418501, 0.462823, 0.588659, 0.949831", \
                            "0.372437, 0.424826, 0.469172, 0.594976, 0.956149", \
                            "0.400147, 0.452541, 0.496742, 0.622482, 0.983609", \
                            "0.509968, 0.557711, 0.597821, 0.721578, 1.08192", \
                            "0.811472, 0.859397, 0.89886, 1.01245, 1.36497");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.137452, 0.183354, 0.224747, 0.376369, 0.971596", \
                            "0.138039, 0.18317, 0.224896, 0.37643, 0.971582", \
                            "0.137692, 0.183356, 0.224871, 0.376559, 0.971577", \
                            "0.144178, 0.188978, 0.23005, 0.379629, 0.972417", \
                            "0.163281, 0.207238, 0.247292, 0.391993, 0.976538");
                }
            }
        }
    }
}
