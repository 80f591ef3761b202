library ("tables_missing") {
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("scalar") {
                    values ("0.1");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
        pin ("X") {
            direction : "output";
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("scalar") {
                    values ("0.05");
                }
            }
        }
    }
}
