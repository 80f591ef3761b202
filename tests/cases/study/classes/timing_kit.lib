library ("timing_kit") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("cell_a") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1("0.1000000000, 0.4000000000");
                    index_2("0.0100000000, 0.0400000000");
                    values("0.1000000000, 0.1100000000", \
                        "0.2000000000, 0.2100000000");
                }
                cell_fall ("del_2_2") {
                    index_1("0.1000000000, 0.4000000000");
                    index_2("0.0100000000, 0.0400000000");
                    values("0.1000000000, 0.1100000000", \
                        "0.2000000000, 0.2100000000");
                }
                rise_transition ("del_2_2") {
                    index_1("0.1000000000, 0.4000000000");
                    index_2("0.0100000000, 0.0400000000");
                    values("0.1000000000, 0.1100000000", \
                        "0.2000000000, 0.2100000000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.1000000000, 0.4000000000");
                    index_2("0.0100000000, 0.0400000000");
                    values("0.1000000000, 0.1100000000", \
                        "0.2000000000, 0.2100000000");
                }
            }
        }
    }
    cell ("cell_b") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1("0.1000000000, 0.4000000000");
                    index_2("0.0100000000, 0.0400000000");
                    values("0.1000000000, 0.1100000000", \
                        "0.2000000000, 0.2100000000");
                }
                cell_fall ("del_2_2") {
                    index_1("0.1000000000, 0.4000000000");
                    index_2("0.0100000000, 0.0400000000");
                    values("0.1000000000, 0.1100000000", \
                        "0.2000000000, 0.2100000000");
                }
                rise_transition ("del_2_2") {
                    index_1("0.1000000000, 0.4000000000");
                    index_2("0.0100000000, 0.0400000000");
                    values("0.1000000000, 0.1100000000", \
                        "0.2000000000, 0.2100000000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.1000000000, 0.4000000000");
                    index_2("0.0100000000, 0.0400000000");
                    values("0.1000000000, 0.1100000000", \
                        "0.2000000000, 0.2100000000");
                }
            }
        }
    }
}
