library ("leakage_garbled") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
        leakage_power () {
            value : 2.4e-2x;
            when : "A&!SLEEP";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
        }
    }
}
