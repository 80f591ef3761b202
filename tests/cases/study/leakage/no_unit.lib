library ("leakage_no_unit") {
    leakage_power_unit : "1nJ";
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
        leakage_power () {
            value : 0.0746781984;
            when : "A&!SLEEP";
        }
    }
}
