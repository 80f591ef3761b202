library ("nokit") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
        area : 23.7728;
        pin ("A") {
            direction : "input";
