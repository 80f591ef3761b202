library (planted_tt_025C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.5, 1.3");
        index_2 ("0.01, 0.03, 0.07");
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.5, 1.3");
                    index_2 ("0.01, 0.03, 0.07");
                    values ("0.050, 0.080, 0.140", \
                        "0.090, 0.125, 0.190", \
                        "0.160, 0.200, 0.280");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.1, 0.5, 1.3");
                    index_2 ("0.01, 0.03, 0.07");
                    values ("0.030, 0.060, 0.120", \
                        "0.050, 0.085, 0.150", \
                        "0.100, 0.140, 0.230");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.5, 1.3");
                    index_2 ("0.01, 0.03, 0.07");
                    values ("0.040, 0.070, 0.130", \
                        "0.075, 0.110, 0.175", \
                        "0.140, 0.185, 0.265");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.1, 0.5, 1.3");
                    index_2 ("0.01, 0.03, 0.07");
                    values ("0.020, 0.050, 0.110", \
                        "0.040, 0.075, 0.140", \
                        "0.090, 0.130, 0.220");
                }
            }
        }
    }
}
