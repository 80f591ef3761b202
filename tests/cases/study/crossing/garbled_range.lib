library ("crossing_garbled_range") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2") {
        input_voltage_range(1.2x, 2.1);
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4") {
        input_voltage_range(2.1, 1.2);
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
}
