library ("powerdown_range") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2") {
        input_voltage_range(1.3500000000, 2.1000000000);
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
        }
        pg_pin ("VPWRIN") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
        }
    }
}
