sky130_fd_sc_hd__lpflow_inputiso1p_1 {
    status ok failures {} arcs {
        {pin A output X timing 0 edge rise added {} unresolved {} states {} tables {
            delay {index_1 {0.01 1.5} index_2 {0.0005 0.164805} values {{0.0612 1.1021} {0.1903 1.2402}}}
            slew {index_1 {0.01 1.5} index_2 {0.0005 0.164805} values {{0.0223 1.4011} {0.0531 1.4022}}}}}
        {pin A output X timing 0 edge fall added {} unresolved {} states {} tables {
            delay {index_1 {0.01 1.5} index_2 {0.0005 0.164805} values {{0.1734 0.7751} {0.6142 1.2563}}}
            slew {index_1 {0.01 1.5} index_2 {0.0005 0.164805} values {{0.0354 0.7541} {0.0652 0.7512}}}}}
        {pin SLEEP output X timing 1 edge rise added {} unresolved {} states {} tables {
            delay {index_1 {0.01 1.5} index_2 {0.0005 0.164805} values {{0.0611 1.0974} {0.1901 1.2433}}}
            slew {index_1 {0.01 1.5} index_2 {0.0005 0.164805} values {{0.0214 1.4025} {0.0532 1.4036}}}}}
        {pin SLEEP output X timing 1 edge fall added {} unresolved {} states {} tables {
            delay {index_1 {0.01 1.5} index_2 {0.0005 0.164805} values {{0.1891 0.7915} {0.6104 1.2486}}}
            slew {index_1 {0.01 1.5} index_2 {0.0005 0.164805} values {{0.0361 0.7547} {0.0663 0.7518}}}}}
    }
}
sky130_fd_sc_hd__lpflow_inputiso0n_1 {
    status failed
    failures {{job tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputiso0n_1-A-X-rise.0: ngspice exited with status 1}}
    arcs {
        {pin SLEEP_B output X timing 1 edge rise added {} unresolved {} states {} tables {
            delay {index_1 {0.01 1.5} index_2 {0.0005 0.158396} values {{0.0702 1.1253} {0.2011 1.2654}}}
            slew {index_1 {0.01 1.5} index_2 {0.0005 0.158396} values {{0.0235 1.4102} {0.0544 1.4121}}}}}
    }
}
