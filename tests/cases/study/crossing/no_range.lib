library ("crossing_no_range") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4") {
        input_voltage_range(1.2000000000, 2.1000000000);
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
}
