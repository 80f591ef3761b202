library ("leakage_split") {
    leakage_power_unit : "1pW";
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
        leakage_power () {
            value : 60.0;
            when : "A&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 14.5;
            when : "!SLEEP&A";
            related_pg_pin : "VGND";
        }
        leakage_power () {
            value : 11.0;
            when : "A&SLEEP";
        }
        leakage_power () {
            value : 7.0;
            when : "A";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
        }
    }
}
