library ("leakage_high_not_a") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2") {
        leakage_power () {
            value : 12.6095534;
            when : "A";
        }
        leakage_power () {
            value : 19.1352942;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
}
