library ("kisym__tt_025C_3v30") {
    comment : "kisym tt_025C_3v30: process tt, 25 C, 3.3 V; characterized with ngspice on magic extraction with parasitics (rc); internal power in pJ; setup, hold and min_pulse_width: a data edge (a clock pulse) passes when the flop captures the value it should and its CK->Q is at most 10 % over its settled value (data far from the clock); where that value leaves Q still, Q moves at most 10 % of vdd; the constraint is the boundary, searched to 1 ps (its passing end; at most 12 bracket doublings and as many halvings) at the figure load 0.01 pF";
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
        cell_leakage_power : 0.00592349;
        leakage_power () {
            when : "!A";
            value : 0.0118266;
        }
        leakage_power () {
            when : "A";
            value : 0.0000203499;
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
            capacitance : 0.00502975;
            rise_capacitance : 0.00502975;
            fall_capacitance : 0.00502895;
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
                    values ("0.0447967, 0.0465978, 0.0476435, 0.0488833, 0.0494963", \
                            "0.0447983, 0.0458236, 0.0467659, 0.0483038, 0.0492711", \
                            "0.0499246, 0.0487235, 0.0482278, 0.0482735, 0.0490375", \
                            "0.0679649, 0.0640412, 0.0611061, 0.0558528, 0.0519706", \
                            "0.115911, 0.10881, 0.102521, 0.0882985, 0.0706426");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("-0.0106129, -0.00885108, -0.00795083, -0.00697656, -0.00652498", \
                            "-0.0110948, -0.00970911, -0.00873454, -0.00741077, -0.00668327", \
                            "-0.00716755, -0.00791682, -0.0079892, -0.00747132, -0.00678947", \
                            "0.010093, 0.00594298, 0.00308853, -0.00127724, -0.004235", \
                            "0.0576052, 0.0497686, 0.0428054, 0.027892, 0.0118833");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0537251, 0.0879528, 0.128982, 0.288861, 0.8431", \
                            "0.0664794, 0.0994736, 0.140295, 0.300514, 0.855206", \
                            "0.0993753, 0.146901, 0.192272, 0.350281, 0.904584", \
                            "0.157816, 0.223958, 0.289198, 0.484199, 1.03291", \
                            "0.262938, 0.35955, 0.451466, 0.721855, 1.35643");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0624371, 0.131152, 0.217269, 0.561949, 1.76851", \
                            "0.0728733, 0.134809, 0.217578, 0.56195, 1.76851", \
                            "0.121651, 0.179168, 0.252719, 0.572309, 1.76851", \
                            "0.202105, 0.284409, 0.371014, 0.663941, 1.7907", \
                            "0.377117, 0.481951, 0.589007, 0.94236, 1.98798");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0479709, 0.0770042, 0.111613, 0.246717, 0.715822", \
                            "0.0566952, 0.0860626, 0.12071, 0.256193, 0.725612", \
                            "0.0692991, 0.115022, 0.159173, 0.296215, 0.765447", \
                            "0.074269, 0.140724, 0.204858, 0.394152, 0.86865", \
                            "0.0510564, 0.147342, 0.239812, 0.508214, 1.12365");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0453405, 0.0963825, 0.160899, 0.419165, 1.3233", \
                            "0.056126, 0.101595, 0.162691, 0.419164, 1.3233", \
                            "0.102629, 0.153133, 0.204414, 0.436394, 1.32331", \
                            "0.194909, 0.262427, 0.331548, 0.550735, 1.36532", \
                            "0.383158, 0.482767, 0.575737, 0.859128, 1.61982");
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
        cell_leakage_power : 0.0113763;
        leakage_power () {
            when : "!A";
            value : 0.0114601;
        }
        leakage_power () {
            when : "A";
            value : 0.0112925;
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
            capacitance : 0.0041328;
            rise_capacitance : 0.0041328;
            fall_capacitance : 0.00413226;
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
                    values ("0.0265759, 0.0271764, 0.0274844, 0.0276874, 0.0276854", \
                            "0.0258694, 0.0264022, 0.0267322, 0.0270177, 0.0270607", \
                            "0.0289183, 0.0288989, 0.0290688, 0.0293831, 0.0295082", \
                            "0.0437823, 0.0428672, 0.042547, 0.0423263, 0.0422244", \
                            "0.0859928, 0.0832401, 0.0816568, 0.0796556, 0.0784382");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0687311, 0.0698638, 0.0703962, 0.070868, 0.0710218", \
                            "0.0683007, 0.069373, 0.0699685, 0.070576, 0.0708021", \
                            "0.071484, 0.0720151, 0.0725361, 0.0733452, 0.0737733", \
                            "0.0860778, 0.0856547, 0.0856855, 0.0861272, 0.0865776", \
                            "0.128313, 0.125928, 0.124463, 0.123012, 0.122664");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.133523, 0.171032, 0.212154, 0.369707, 0.917819", \
                            "0.142051, 0.179466, 0.220618, 0.37828, 0.926452", \
                            "0.177266, 0.21544, 0.256672, 0.414344, 0.962581", \
                            "0.225984, 0.267199, 0.309765, 0.468151, 1.01616", \
                            "0.290725, 0.33771, 0.384331, 0.545015, 1.09251");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0755749, 0.13906, 0.220715, 0.556529, 1.74912", \
                            "0.0756664, 0.139157, 0.220762, 0.556531, 1.74912", \
                            "0.0830764, 0.144419, 0.224223, 0.557305, 1.74913", \
                            "0.0994722, 0.15926, 0.236282, 0.563156, 1.75044", \
                            "0.129854, 0.191221, 0.264814, 0.579399, 1.75455");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.124686, 0.166276, 0.212983, 0.393096, 1.01911", \
                            "0.136636, 0.178137, 0.224941, 0.405265, 1.0314", \
                            "0.177906, 0.220201, 0.267196, 0.447846, 1.0743", \
                            "0.240427, 0.284237, 0.332119, 0.514318, 1.14066", \
                            "0.334416, 0.383894, 0.434579, 0.618284, 1.24575");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.066654, 0.133028, 0.217367, 0.561081, 1.77564", \
                            "0.0668958, 0.133185, 0.217443, 0.561085, 1.77564", \
                            "0.0737003, 0.138159, 0.220731, 0.561771, 1.77564", \
                            "0.0880582, 0.150497, 0.23076, 0.567466, 1.7772", \
                            "0.120383, 0.182137, 0.258279, 0.582498, 1.7824");
                }
            }
        }
    }
    cell ("CLKBUF020") {
        area : 13.6752;
        cell_footprint : "clkbuf";
        is_clock_cell : true;
        cell_leakage_power : 0.0170816;
        leakage_power () {
            when : "!A";
            value : 0.0114804;
        }
        leakage_power () {
            when : "A";
            value : 0.0226829;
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
            capacitance : 0.00422322;
            rise_capacitance : 0.00422322;
            fall_capacitance : 0.00422305;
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
                    values ("0.0576954, 0.057474, 0.0578785, 0.0584256, 0.0586354", \
                            "0.0569656, 0.0566683, 0.0570669, 0.057677, 0.0579287", \
                            "0.059947, 0.058596, 0.058551, 0.0590156, 0.0593726", \
                            "0.0776716, 0.0735751, 0.0721479, 0.0710754, 0.0708449", \
                            "0.126034, 0.117258, 0.11334, 0.108676, 0.106179");
                }
                fall_power ("pwr_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.0927886, 0.0944128, 0.09569, 0.0972273, 0.0979397", \
                            "0.0924144, 0.0938884, 0.0951748, 0.0968272, 0.0976158", \
                            "0.0955797, 0.0957131, 0.0965587, 0.0983157, 0.0994493", \
                            "0.11188, 0.109524, 0.109008, 0.109515, 0.110559", \
                            "0.15897, 0.152215, 0.14907, 0.145886, 0.145076");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.164527, 0.209168, 0.254203, 0.415778, 0.969224", \
                            "0.172943, 0.217513, 0.262542, 0.424155, 0.977629", \
                            "0.213252, 0.257333, 0.302188, 0.46372, 1.01723", \
                            "0.278099, 0.326054, 0.373222, 0.536178, 1.0889", \
                            "0.365243, 0.419109, 0.47082, 0.637232, 1.1893");
                }
                rise_transition ("del_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.080696, 0.147137, 0.228682, 0.564919, 1.77467", \
                            "0.0806906, 0.147187, 0.228714, 0.56492, 1.77467", \
                            "0.0849011, 0.150023, 0.230567, 0.565472, 1.7747", \
                            "0.106451, 0.170993, 0.248311, 0.57435, 1.77608", \
                            "0.143307, 0.208274, 0.282644, 0.595424, 1.78129");
                }
                cell_fall ("del_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.152852, 0.202927, 0.255985, 0.453897, 1.13671", \
                            "0.164947, 0.214876, 0.267933, 0.465934, 1.14881", \
                            "0.214321, 0.263448, 0.316218, 0.51428, 1.19744", \
                            "0.29504, 0.346905, 0.400865, 0.599669, 1.28227", \
                            "0.416757, 0.474204, 0.531019, 0.730133, 1.41262");
                }
                fall_transition ("del_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.0714487, 0.144524, 0.235773, 0.611325, 1.94932", \
                            "0.0714742, 0.144612, 0.235823, 0.61133, 1.94932", \
                            "0.0756049, 0.147499, 0.237614, 0.611751, 1.94933", \
                            "0.0939499, 0.16447, 0.25184, 0.618238, 1.95022", \
                            "0.130613, 0.200382, 0.28253, 0.634838, 1.95495");
                }
            }
        }
    }
    cell ("CLKBUF040") {
        area : 19.536;
        cell_footprint : "clkbuf";
        is_clock_cell : true;
        cell_leakage_power : 0.0290581;
        leakage_power () {
            when : "!A";
            value : 0.0118837;
        }
        leakage_power () {
            when : "A";
            value : 0.0462325;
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
            capacitance : 0.00373913;
            rise_capacitance : 0.00373913;
            fall_capacitance : 0.00373888;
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
                    values ("0.142505, 0.132487, 0.130172, 0.128778, 0.128397", \
                            "0.142051, 0.132005, 0.129676, 0.128306, 0.127948", \
                            "0.143111, 0.132676, 0.130037, 0.128553, 0.128394", \
                            "0.168355, 0.151701, 0.145579, 0.139675, 0.137435", \
                            "0.233146, 0.205044, 0.192472, 0.177446, 0.169145");
                }
                fall_power ("pwr_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.151765, 0.147126, 0.147132, 0.149097, 0.150889", \
                            "0.151551, 0.146851, 0.146829, 0.148822, 0.150658", \
                            "0.152823, 0.147574, 0.147121, 0.149023, 0.151273", \
                            "0.17414, 0.163721, 0.160071, 0.158005, 0.159127", \
                            "0.23273, 0.21252, 0.203496, 0.192625, 0.188388");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.247612, 0.301129, 0.354454, 0.529487, 1.0953", \
                            "0.25629, 0.309782, 0.3631, 0.538142, 1.10396", \
                            "0.29616, 0.349466, 0.402659, 0.57766, 1.14354", \
                            "0.388154, 0.443533, 0.497673, 0.673098, 1.23801", \
                            "0.50815, 0.570921, 0.629826, 0.813533, 1.37835");
                }
                rise_transition ("del_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.115867, 0.187237, 0.271782, 0.609174, 1.83432", \
                            "0.11585, 0.187244, 0.271788, 0.609176, 1.83432", \
                            "0.115996, 0.187628, 0.272172, 0.609341, 1.83434", \
                            "0.141652, 0.209316, 0.289951, 0.618402, 1.83585", \
                            "0.192471, 0.258109, 0.337834, 0.652897, 1.84736");
                }
                cell_fall ("del_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.24581, 0.308084, 0.372066, 0.597009, 1.35556", \
                            "0.257879, 0.320112, 0.384079, 0.609033, 1.3676", \
                            "0.309106, 0.371046, 0.434783, 0.659657, 1.4184", \
                            "0.427174, 0.489396, 0.55306, 0.776508, 1.53429", \
                            "0.608254, 0.675144, 0.742098, 0.967983, 1.72329");
                }
                fall_transition ("del_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.106908, 0.191621, 0.29174, 0.701276, 2.18582", \
                            "0.106917, 0.191629, 0.291768, 0.701281, 2.18582", \
                            "0.107011, 0.192015, 0.292181, 0.701441, 2.18583", \
                            "0.125305, 0.207458, 0.304304, 0.706688, 2.18631", \
                            "0.16944, 0.25003, 0.343591, 0.731527, 2.19251");
                }
            }
        }
    }
    cell ("EDFF010") {
        area : 54.7008;
        cell_footprint : "edff";
        cell_leakage_power : 0.0453583;
        leakage_power () {
            when : "!D&!E&!CK&!Q";
            value : 0.0443262;
        }
        leakage_power () {
            when : "!D&!E&!CK&Q";
            value : 0.059944;
        }
        leakage_power () {
            when : "!D&!E&CK&!Q";
            value : 0.036309;
        }
        leakage_power () {
            when : "!D&!E&CK&Q";
            value : 0.0679612;
        }
        leakage_power () {
            when : "!D&E&!CK&!Q";
            value : 0.0325559;
        }
        leakage_power () {
            when : "!D&E&!CK&Q";
            value : 0.0694006;
        }
        leakage_power () {
            when : "!D&E&CK&!Q";
            value : 0.0245387;
        }
        leakage_power () {
            when : "!D&E&CK&Q";
            value : 0.0675539;
        }
        leakage_power () {
            when : "D&!E&!CK&!Q";
            value : 0.0443262;
        }
        leakage_power () {
            when : "D&!E&!CK&Q";
            value : 0.0485808;
        }
        leakage_power () {
            when : "D&!E&CK&!Q";
            value : 0.036309;
        }
        leakage_power () {
            when : "D&!E&CK&Q";
            value : 0.0565979;
        }
        leakage_power () {
            when : "D&E&!CK&!Q";
            value : 0.0326045;
        }
        leakage_power () {
            when : "D&E&!CK&Q";
            value : 0.0353593;
        }
        leakage_power () {
            when : "D&E&CK&!Q";
            value : 0.0245387;
        }
        leakage_power () {
            when : "D&E&CK&Q";
            value : 0.0448273;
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
            capacitance : 0.0127142;
            rise_capacitance : 0.0127142;
            fall_capacitance : 0.0126987;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0175814, -0.0174944, -0.0141879, 0.00108763, 0.0379326");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0767438, 0.0767488, 0.0777465, 0.0864561, 0.116695");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.088915, 0.046249, -0.011542", \
                            "0.114615, 0.070466, 0.012119", \
                            "0.221266, 0.181117, 0.140058");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.115862, 0.08042, 0.060578", \
                            "0.161131, 0.12469, 0.105552", \
                            "0.331162, 0.289128, 0.278216");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.030097, 0.075329, 0.131244", \
                            "0.022016, 0.064769, 0.11464", \
                            "0.066347, 0.094288, 0.107508");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.053336, -0.019155, -0.000028", \
                            "-0.095743, -0.062319, -0.043192", \
                            "-0.152225, -0.137921, -0.183763");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00830194;
            rise_capacitance : 0.00830194;
            fall_capacitance : 0.00830158;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.061513, 0.0615434, 0.0646454, 0.0799058, 0.127958");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.164903, 0.164413, 0.1675, 0.184098, 0.23448");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.16195, 0.11859, 0.082464", \
                            "0.216458, 0.173098, 0.128011", \
                            "0.306118, 0.261795, 0.198834");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.251783, 0.222387, 0.215782", \
                            "0.315806, 0.286411, 0.279805", \
                            "0.46483, 0.434435, 0.425829");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.113461, -0.081586, -0.038254", \
                            "-0.160961, -0.12814, -0.093254", \
                            "-0.222268, -0.185947, -0.165171");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.122016, -0.081943, -0.033789", \
                            "-0.182484, -0.141284, -0.093913", \
                            "-0.341056, -0.300737, -0.25486");
                }
            }
        }
        pin ("CK") {
            direction : "input";
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00374969;
            rise_capacitance : 0.00374969;
            fall_capacitance : 0.00374954;
            min_pulse_width_high : 0.36915;
            min_pulse_width_low : 0.383769;
            internal_power () {
                when : "!D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0957415, 0.0954796, 0.0967566, 0.106457, 0.138331");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.140512, 0.139927, 0.141013, 0.152095, 0.186035");
                }
            }
            internal_power () {
                when : "!D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0920757, 0.0918138, 0.0930696, 0.102695, 0.134472");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.144183, 0.143594, 0.144722, 0.155888, 0.189867");
                }
            }
            internal_power () {
                when : "!D&E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0957801, 0.0955195, 0.0967981, 0.106489, 0.138346");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.140523, 0.139938, 0.141023, 0.152102, 0.186037");
                }
            }
            internal_power () {
                when : "D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0957403, 0.0954784, 0.0967553, 0.106456, 0.13833");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.140512, 0.139927, 0.141013, 0.152095, 0.186035");
                }
            }
            internal_power () {
                when : "D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0920764, 0.0918146, 0.0930702, 0.102696, 0.134472");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.144183, 0.143594, 0.144722, 0.155888, 0.189867");
                }
            }
            internal_power () {
                when : "D&E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.093846, 0.0935776, 0.0947909, 0.104447, 0.136352");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.137967, 0.137371, 0.13841, 0.149317, 0.18309");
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
                    values ("0.21679, 0.214699, 0.213528, 0.211997, 0.2113", \
                            "0.216582, 0.214455, 0.213272, 0.211736, 0.211041", \
                            "0.21811, 0.215889, 0.214673, 0.213121, 0.212428", \
                            "0.228651, 0.226342, 0.225091, 0.223505, 0.222809", \
                            "0.262161, 0.25983, 0.258571, 0.256973, 0.256273");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.21455, 0.212205, 0.211087, 0.20955, 0.208525", \
                            "0.214591, 0.212076, 0.21087, 0.209279, 0.208251", \
                            "0.216653, 0.213612, 0.21213, 0.210369, 0.209331", \
                            "0.227901, 0.224151, 0.222287, 0.220252, 0.219166", \
                            "0.262122, 0.257999, 0.255882, 0.253532, 0.252287");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.494625, 0.545219, 0.598464, 0.777353, 1.33345", \
                            "0.504388, 0.554983, 0.608224, 0.787113, 1.34321", \
                            "0.544498, 0.595088, 0.648328, 0.827214, 1.38331", \
                            "0.605728, 0.656324, 0.709569, 0.888445, 1.44455", \
                            "0.649416, 0.700016, 0.753278, 0.932181, 1.48831");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.132493, 0.205808, 0.290696, 0.615724, 1.77801", \
                            "0.132456, 0.205746, 0.29064, 0.615738, 1.778", \
                            "0.132457, 0.205747, 0.290639, 0.615733, 1.778", \
                            "0.13237, 0.205678, 0.290643, 0.615757, 1.77802", \
                            "0.132427, 0.205781, 0.290688, 0.615765, 1.77807");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.483105, 0.540231, 0.59793, 0.780395, 1.27931", \
                            "0.492802, 0.54994, 0.607629, 0.790095, 1.28901", \
                            "0.532102, 0.589202, 0.64687, 0.829317, 1.32825", \
                            "0.592872, 0.649867, 0.707455, 0.889801, 1.38873", \
                            "0.636581, 0.693404, 0.750833, 0.933062, 1.43208");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.149257, 0.213807, 0.286227, 0.539795, 1.39772", \
                            "0.14915, 0.213781, 0.286194, 0.53982, 1.39772", \
                            "0.149248, 0.213853, 0.286237, 0.539844, 1.39773", \
                            "0.149661, 0.214203, 0.286527, 0.539942, 1.39779", \
                            "0.150995, 0.21535, 0.287684, 0.54096, 1.39833");
                }
            }
        }
    }
}
