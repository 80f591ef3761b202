library ("lpflow__tt_025C_1v80") {
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.256;
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso0n_1") {
        area : 6.256;
    }
}
