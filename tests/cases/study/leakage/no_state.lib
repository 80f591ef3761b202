library ("leakage_no_state") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
        leakage_power () {
            value : 0.0113523200;
            when : "A&SLEEP";
        }
        leakage_power () {
            value : 0.0139851840;
            when : "!A&SLEEP";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
        }
    }
}
