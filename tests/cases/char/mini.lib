/* A small Liberty file written for the test for the reader's test: a template's indices are used when
   a table gives none, a table's own indices win, continuation lines and comments are skipped. */
library ("mini") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    voltage_map (VPWR, 3.3);
    voltage_map (VGND, 0);
    lu_table_template ("t2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 1");
        index_2 ("0.01, 0.1");
    }
    cell ("NAND2X") {
        area : 7.8144;
        leakage_power () { when : "!A&!B"; value : 0.5; }
        leakage_power () { when : "A&B"; value : 0.25; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") { direction : "input"; capacitance : 0.004; }
        pin ("B") { direction : "input"; capacitance : 0.0045; }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("t2") {
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_fall ("t2") {
                    index_2 ("0.01, 0.05");   // its own loads
                    values ("0.11, 0.21", "0.31, 0.41");
                }
            }
        }
    }
}
