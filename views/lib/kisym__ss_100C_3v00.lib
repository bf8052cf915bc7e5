library ("kisym__ss_100C_3v00") {
    comment : "kisym ss_100C_3v00: process ss, 100 C, 3 V; characterized with ngspice on magic extraction with parasitics (rc); internal power in pJ; setup, hold and min_pulse_width: a data edge (a clock pulse) passes when the flop captures the value it should and its CK->Q is at most 10 % over its settled value (data far from the clock); where that value leaves Q still, Q moves at most 10 % of vdd; the constraint is the boundary, searched to 1 ps (its passing end; at most 12 bracket doublings and as many halvings) at the figure load 0.01 pF";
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
        cell_leakage_power : 0.0801269;
        leakage_power () {
            when : "!A";
            value : 0.158092;
        }
        leakage_power () {
            when : "A";
            value : 0.00216201;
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
            capacitance : 0.00494257;
            rise_capacitance : 0.00494257;
            fall_capacitance : 0.00494228;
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
                    values ("0.0374904, 0.0389733, 0.0396809, 0.0404178, 0.040749", \
                            "0.0369189, 0.0381448, 0.0389674, 0.0400445, 0.0406154", \
                            "0.0385294, 0.0383681, 0.0385841, 0.0394427, 0.0403108", \
                            "0.0468309, 0.0447447, 0.0433797, 0.0415456, 0.0408798", \
                            "0.0705652, 0.0660256, 0.0623224, 0.0547878, 0.0472894");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("-0.00767604, -0.00625963, -0.0056162, -0.00497037, -0.00469114", \
                            "-0.00850697, -0.00711431, -0.00628976, -0.00529595, -0.00480303", \
                            "-0.00768449, -0.00742922, -0.00694704, -0.00587585, -0.00505497", \
                            "0.0000435415, -0.00191124, -0.00303148, -0.00423548, -0.00454971", \
                            "0.023548, 0.0188145, 0.014983, 0.00772127, 0.00117271");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0688374, 0.114219, 0.168278, 0.379664, 1.11422", \
                            "0.0808124, 0.125479, 0.17972, 0.391783, 1.12684", \
                            "0.119253, 0.176764, 0.230818, 0.442228, 1.17785", \
                            "0.176027, 0.259418, 0.341522, 0.575964, 1.30825", \
                            "0.271562, 0.390824, 0.50563, 0.846645, 1.63187");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0849617, 0.17662, 0.291415, 0.750844, 2.35902", \
                            "0.0901516, 0.176689, 0.291416, 0.750844, 2.35902", \
                            "0.144571, 0.216518, 0.317453, 0.75397, 2.35902", \
                            "0.233169, 0.33762, 0.437225, 0.832844, 2.36537", \
                            "0.412989, 0.546442, 0.685977, 1.11488, 2.52921");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0634922, 0.102917, 0.149841, 0.333504, 0.972144", \
                            "0.0733262, 0.112596, 0.159832, 0.344138, 0.983184", \
                            "0.0981149, 0.153078, 0.203961, 0.388174, 1.02776", \
                            "0.121318, 0.202076, 0.280642, 0.50466, 1.14156", \
                            "0.133236, 0.250831, 0.363543, 0.691878, 1.42421");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0642711, 0.13655, 0.227079, 0.589475, 1.85807", \
                            "0.0699046, 0.137571, 0.227073, 0.589474, 1.85807", \
                            "0.120014, 0.179731, 0.256983, 0.596072, 1.85807", \
                            "0.214163, 0.300747, 0.387671, 0.687956, 1.87407", \
                            "0.407571, 0.527485, 0.643965, 1.00454, 2.07476");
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
        cell_leakage_power : 0.127891;
        leakage_power () {
            when : "!A";
            value : 0.123775;
        }
        leakage_power () {
            when : "A";
            value : 0.132006;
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
            capacitance : 0.00405895;
            rise_capacitance : 0.00405895;
            fall_capacitance : 0.00405855;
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
                    values ("0.0229872, 0.023602, 0.0238966, 0.0241126, 0.0241455", \
                            "0.0221623, 0.0227487, 0.0230602, 0.0233182, 0.0233695", \
                            "0.0223686, 0.0226952, 0.0229906, 0.0233819, 0.0235361", \
                            "0.0287585, 0.0285149, 0.0285626, 0.0288069, 0.028983", \
                            "0.0488175, 0.0476227, 0.0471226, 0.0466822, 0.0465404");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0570256, 0.0580823, 0.058574, 0.0590025, 0.0591524", \
                            "0.0565143, 0.0575504, 0.0580814, 0.0585792, 0.0587616", \
                            "0.0568626, 0.0576342, 0.0582124, 0.0589731, 0.0593451", \
                            "0.0628338, 0.0630168, 0.0633665, 0.0641284, 0.0646753", \
                            "0.0823724, 0.0815016, 0.0812067, 0.081305, 0.0817267");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.185027, 0.236239, 0.291507, 0.501248, 1.2296", \
                            "0.193658, 0.244805, 0.30011, 0.509941, 1.23833", \
                            "0.236374, 0.287308, 0.342667, 0.552782, 1.28139", \
                            "0.308138, 0.363884, 0.421327, 0.632822, 1.3612", \
                            "0.412098, 0.475153, 0.536826, 0.750347, 1.47973");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.105462, 0.190358, 0.299136, 0.746663, 2.33886", \
                            "0.105534, 0.190429, 0.299156, 0.74666, 2.33886", \
                            "0.109222, 0.192613, 0.300416, 0.74692, 2.33886", \
                            "0.130631, 0.211714, 0.315812, 0.753372, 2.33952", \
                            "0.164239, 0.245399, 0.344345, 0.76887, 2.3438");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.168903, 0.226299, 0.290892, 0.540132, 1.4064", \
                            "0.180858, 0.238209, 0.302901, 0.552322, 1.41868", \
                            "0.22746, 0.284674, 0.349596, 0.599731, 1.46662", \
                            "0.296099, 0.356202, 0.422722, 0.67472, 1.5418", \
                            "0.390316, 0.455682, 0.524271, 0.777058, 1.64644");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.0954833, 0.190024, 0.310281, 0.799754, 2.52801", \
                            "0.0956277, 0.190113, 0.310321, 0.799756, 2.52801", \
                            "0.100259, 0.192771, 0.311763, 0.800005, 2.52801", \
                            "0.116102, 0.207356, 0.324105, 0.805721, 2.52848", \
                            "0.148534, 0.236698, 0.34739, 0.81873, 2.53392");
                }
            }
        }
    }
    cell ("CLKBUF020") {
        area : 13.6752;
        cell_footprint : "clkbuf";
        is_clock_cell : true;
        cell_leakage_power : 0.187613;
        leakage_power () {
            when : "!A";
            value : 0.125753;
        }
        leakage_power () {
            when : "A";
            value : 0.249472;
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
            capacitance : 0.00414964;
            rise_capacitance : 0.00414964;
            fall_capacitance : 0.00414933;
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
                    values ("0.0475893, 0.0478831, 0.0483885, 0.0489849, 0.0492235", \
                            "0.0468487, 0.0471079, 0.0476212, 0.0482527, 0.048505", \
                            "0.0466761, 0.0465696, 0.0469959, 0.047764, 0.0481629", \
                            "0.0543941, 0.052531, 0.0521705, 0.0523188, 0.0526448", \
                            "0.0774677, 0.0729243, 0.0712094, 0.0696576, 0.0692304");
                }
                fall_power ("pwr_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.0757886, 0.0776465, 0.0789251, 0.0803989, 0.0810785", \
                            "0.0754069, 0.0771991, 0.0784922, 0.0800245, 0.0807334", \
                            "0.0756376, 0.0767907, 0.077977, 0.0797992, 0.080809", \
                            "0.0822792, 0.0817543, 0.0821565, 0.0836185, 0.0849146", \
                            "0.103714, 0.100786, 0.0997623, 0.0994887, 0.100358");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.226176, 0.288437, 0.349741, 0.565505, 1.29977", \
                            "0.234998, 0.297201, 0.358512, 0.574315, 1.3086", \
                            "0.2784, 0.340167, 0.401412, 0.617364, 1.3518", \
                            "0.370409, 0.43625, 0.499761, 0.716675, 1.45074", \
                            "0.499469, 0.573402, 0.643169, 0.866395, 1.60078");
                }
                rise_transition ("del_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.112311, 0.201775, 0.310103, 0.755819, 2.3626", \
                            "0.112334, 0.201813, 0.310115, 0.755815, 2.3626", \
                            "0.113027, 0.202651, 0.310711, 0.755964, 2.36261", \
                            "0.137252, 0.224291, 0.327716, 0.76329, 2.36318", \
                            "0.176827, 0.26634, 0.367034, 0.788216, 2.36964");
                }
                cell_fall ("del_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.206157, 0.275885, 0.349743, 0.625678, 1.57781", \
                            "0.218386, 0.288018, 0.361894, 0.63791, 1.59008", \
                            "0.269634, 0.338388, 0.412134, 0.688545, 1.64115", \
                            "0.363161, 0.434777, 0.509861, 0.786429, 1.73915", \
                            "0.490274, 0.567642, 0.645283, 0.923445, 1.87665");
                }
                fall_transition ("del_5x5_x2") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.002, 0.01, 0.02, 0.06, 0.2");
                    values ("0.100654, 0.204948, 0.335676, 0.873088, 2.78477", \
                            "0.100681, 0.205012, 0.335705, 0.87309, 2.78477", \
                            "0.101806, 0.206178, 0.336463, 0.87324, 2.78478", \
                            "0.121092, 0.223516, 0.349673, 0.878265, 2.78494", \
                            "0.157509, 0.257911, 0.379009, 0.894765, 2.78994");
                }
            }
        }
    }
    cell ("CLKBUF040") {
        area : 19.536;
        cell_footprint : "clkbuf";
        is_clock_cell : true;
        cell_leakage_power : 0.302793;
        leakage_power () {
            when : "!A";
            value : 0.126326;
        }
        leakage_power () {
            when : "A";
            value : 0.47926;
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
            capacitance : 0.00367696;
            rise_capacitance : 0.00367696;
            fall_capacitance : 0.00367667;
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
                    values ("0.113138, 0.106968, 0.10587, 0.10558, 0.105671", \
                            "0.112734, 0.106535, 0.105439, 0.10517, 0.105265", \
                            "0.112331, 0.105957, 0.104764, 0.104548, 0.10477", \
                            "0.12053, 0.111833, 0.109235, 0.107599, 0.107499", \
                            "0.154133, 0.137435, 0.130836, 0.124141, 0.121362");
                }
                fall_power ("pwr_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.120028, 0.118365, 0.119354, 0.122174, 0.124279", \
                            "0.119827, 0.11814, 0.11912, 0.121964, 0.124085", \
                            "0.1198, 0.117853, 0.118643, 0.121517, 0.123888", \
                            "0.127026, 0.12275, 0.121976, 0.123428, 0.125994", \
                            "0.154949, 0.144704, 0.140543, 0.137072, 0.137617");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.339984, 0.416767, 0.49098, 0.727532, 1.47701", \
                            "0.349529, 0.426282, 0.500491, 0.737064, 1.48654", \
                            "0.392125, 0.468753, 0.542895, 0.779504, 1.52905", \
                            "0.506768, 0.583041, 0.656921, 0.893359, 1.64269", \
                            "0.683421, 0.77038, 0.851926, 1.09965, 1.84911");
                }
                rise_transition ("del_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.161151, 0.259766, 0.372793, 0.817418, 2.43246", \
                            "0.161148, 0.25977, 0.372797, 0.817413, 2.43246", \
                            "0.161174, 0.259951, 0.372984, 0.817475, 2.43246", \
                            "0.175801, 0.271127, 0.381293, 0.821062, 2.43309", \
                            "0.237489, 0.332025, 0.44006, 0.861382, 2.44488");
                }
                cell_fall ("del_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.332894, 0.420823, 0.510504, 0.82609, 1.89136", \
                            "0.34527, 0.433178, 0.522856, 0.838462, 1.90375", \
                            "0.396795, 0.484485, 0.573997, 0.889606, 1.95508", \
                            "0.525668, 0.612036, 0.700601, 1.01513, 2.08059", \
                            "0.727328, 0.819691, 0.912655, 1.22996, 2.29276");
                }
                fall_transition ("del_5x5_x4") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.004, 0.02, 0.04, 0.12, 0.4");
                    values ("0.148153, 0.270475, 0.414509, 1.0039, 3.13558", \
                            "0.148177, 0.270481, 0.414521, 1.0039, 3.13558", \
                            "0.148188, 0.270684, 0.414768, 1.00398, 3.13558", \
                            "0.157811, 0.278257, 0.420483, 1.0061, 3.13576", \
                            "0.205499, 0.325106, 0.462551, 1.0304, 3.14054");
                }
            }
        }
    }
    cell ("EDFF010") {
        area : 54.7008;
        cell_footprint : "edff";
        cell_leakage_power : 0.530344;
        leakage_power () {
            when : "!D&!E&!CK&!Q";
            value : 0.497323;
        }
        leakage_power () {
            when : "!D&!E&!CK&Q";
            value : 0.700821;
        }
        leakage_power () {
            when : "!D&!E&CK&!Q";
            value : 0.423731;
        }
        leakage_power () {
            when : "!D&!E&CK&Q";
            value : 0.774413;
        }
        leakage_power () {
            when : "!D&E&!CK&!Q";
            value : 0.382309;
        }
        leakage_power () {
            when : "!D&E&!CK&Q";
            value : 0.810875;
        }
        leakage_power () {
            when : "!D&E&CK&!Q";
            value : 0.308717;
        }
        leakage_power () {
            when : "!D&E&CK&Q";
            value : 0.783578;
        }
        leakage_power () {
            when : "D&!E&!CK&!Q";
            value : 0.497248;
        }
        leakage_power () {
            when : "D&!E&!CK&Q";
            value : 0.574581;
        }
        leakage_power () {
            when : "D&!E&CK&!Q";
            value : 0.423654;
        }
        leakage_power () {
            when : "D&!E&CK&Q";
            value : 0.648173;
        }
        leakage_power () {
            when : "D&E&!CK&!Q";
            value : 0.385219;
        }
        leakage_power () {
            when : "D&E&!CK&Q";
            value : 0.435295;
        }
        leakage_power () {
            when : "D&E&CK&!Q";
            value : 0.308512;
        }
        leakage_power () {
            when : "D&E&CK&Q";
            value : 0.531049;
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
            capacitance : 0.0128302;
            rise_capacitance : 0.0128302;
            fall_capacitance : 0.012814;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("-0.0155184, -0.0155123, -0.0147704, -0.00777303, 0.0120362");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0640479, 0.0640476, 0.0641648, 0.0674212, 0.0805095");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.162691, 0.110361, 0.013624", \
                            "0.183055, 0.130725, 0.031147", \
                            "0.335354, 0.283024, 0.186929");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.193717, 0.144328, 0.090845", \
                            "0.237985, 0.187866, 0.133187", \
                            "0.427594, 0.372594, 0.315508");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.02727, 0.078312, 0.170963", \
                            "0.021128, 0.071261, 0.159912", \
                            "0.025816, 0.061099, 0.109938");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.07834, -0.037342, 0.008525", \
                            "-0.123413, -0.079599, -0.030563", \
                            "-0.22221, -0.192828, -0.191387");
                }
            }
        }
        pin ("E") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00820681;
            rise_capacitance : 0.00820675;
            fall_capacitance : 0.00820681;
            internal_power () {
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0516099, 0.0513686, 0.0520703, 0.0580529, 0.0795025");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.136258, 0.135627, 0.136019, 0.142237, 0.165606");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.262999, 0.210667, 0.114981", \
                            "0.322226, 0.269895, 0.171813", \
                            "0.458964, 0.406632, 0.305292");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("0.373039, 0.332371, 0.301703", \
                            "0.440539, 0.399871, 0.365203", \
                            "0.604626, 0.563958, 0.52829");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.163281, -0.12238, -0.073353", \
                            "-0.221406, -0.179153, -0.132615", \
                            "-0.333281, -0.288028, -0.236377");
                }
                fall_constraint ("cons_3x3") {
                    index_1 ("0.05, 0.3, 1");
                    index_2 ("0.05, 0.3, 1");
                    values ("-0.184251, -0.137936, -0.058247", \
                            "-0.239936, -0.193621, -0.114619", \
                            "-0.404929, -0.358614, -0.278741");
                }
            }
        }
        pin ("CK") {
            direction : "input";
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00368567;
            rise_capacitance : 0.00368567;
            fall_capacitance : 0.00368539;
            min_pulse_width_high : 0.532925;
            min_pulse_width_low : 0.547986;
            internal_power () {
                when : "!D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.079549, 0.0792941, 0.0792189, 0.0828141, 0.0973404");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.115747, 0.115263, 0.115006, 0.118909, 0.134815");
                }
            }
            internal_power () {
                when : "!D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0767994, 0.0765449, 0.0764646, 0.0800191, 0.0944897");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.118821, 0.118329, 0.11808, 0.12205, 0.137988");
                }
            }
            internal_power () {
                when : "!D&E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0795727, 0.0793186, 0.0792464, 0.0828409, 0.0973565");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.115755, 0.115271, 0.115013, 0.118915, 0.134818");
                }
            }
            internal_power () {
                when : "D&!E&!Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0795497, 0.0792946, 0.0792195, 0.0828146, 0.0973409");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.115747, 0.115263, 0.115006, 0.118909, 0.134815");
                }
            }
            internal_power () {
                when : "D&!E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0767935, 0.076539, 0.0764585, 0.0800128, 0.094483");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.118819, 0.118328, 0.118079, 0.122049, 0.137987");
                }
            }
            internal_power () {
                when : "D&E&Q";
                rise_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.0782438, 0.0779886, 0.0778875, 0.0814459, 0.0960039");
                }
                fall_power ("pwr_in_5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    values ("0.113775, 0.113282, 0.112995, 0.116785, 0.132492");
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
                    values ("0.178031, 0.176569, 0.175831, 0.174971, 0.174724", \
                            "0.177731, 0.176288, 0.175563, 0.174713, 0.174468", \
                            "0.177542, 0.176154, 0.175463, 0.174637, 0.174398", \
                            "0.181379, 0.180036, 0.179373, 0.178557, 0.178322", \
                            "0.196712, 0.195376, 0.19472, 0.1939, 0.193679");
                }
                fall_power ("pwr_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.177601, 0.175061, 0.1739, 0.172691, 0.172247", \
                            "0.177374, 0.17482, 0.173663, 0.172441, 0.171996", \
                            "0.17727, 0.17467, 0.173516, 0.172257, 0.171808", \
                            "0.180891, 0.178209, 0.177032, 0.175715, 0.17526", \
                            "0.196112, 0.193325, 0.192076, 0.190616, 0.190089");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.695689, 0.768298, 0.843077, 1.08821, 1.83144", \
                            "0.706517, 0.779102, 0.853874, 1.09901, 1.84224", \
                            "0.751364, 0.823903, 0.898662, 1.1438, 1.88704", \
                            "0.843606, 0.91614, 0.990908, 1.23604, 1.9793", \
                            "0.945809, 1.01837, 1.09316, 1.33834, 2.08165");
                }
                rise_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.191136, 0.291591, 0.406028, 0.83908, 2.38512", \
                            "0.191121, 0.291581, 0.406012, 0.839078, 2.38512", \
                            "0.191088, 0.291554, 0.405988, 0.839066, 2.38511", \
                            "0.191039, 0.291515, 0.405967, 0.839081, 2.38512", \
                            "0.190991, 0.291452, 0.406033, 0.839149, 2.38517");
                }
                cell_fall ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.690282, 0.770229, 0.85076, 1.10404, 1.78792", \
                            "0.701078, 0.781025, 0.861589, 1.11483, 1.79871", \
                            "0.745288, 0.82522, 0.905849, 1.15901, 1.8429", \
                            "0.835603, 0.91544, 0.996048, 1.24911, 1.93307", \
                            "0.936895, 1.0166, 1.09711, 1.35011, 2.03421");
                }
                fall_transition ("del_5x5") {
                    index_1 ("0.05, 0.1, 0.3, 0.8, 2");
                    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
                    values ("0.21281, 0.304822, 0.407133, 0.763621, 1.96607", \
                            "0.212811, 0.304838, 0.407129, 0.763627, 1.96607", \
                            "0.212824, 0.304876, 0.407169, 0.763649, 1.96608", \
                            "0.212868, 0.304856, 0.407203, 0.763687, 1.96611", \
                            "0.213766, 0.305851, 0.408154, 0.764545, 1.96655");
                }
            }
        }
    }
}
