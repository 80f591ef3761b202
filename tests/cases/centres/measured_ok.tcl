sky130_fd_sc_hd__lpflow_inputiso1p_1 {
    status ok failures {} pins {} leakage {} arcs {
        {pin A output X when {} edge rise added {} unresolved {} states {{side {SLEEP 0} input_for_rise rise}} tables {} centres {{0.3 0.02 0.0880 0.0570} {0.3 0.05 0.1350 0.1040} {0.9 0.02 0.1450 0.0940} {0.9 0.05 0.2040 0.1480}}}
        {pin A output X when {} edge fall added {} unresolved {} states {{side {SLEEP 0} input_for_rise rise}} tables {} centres {{0.3 0.02 0.0750 0.0470} {0.3 0.05 0.1220 0.0940} {0.9 0.02 0.1280 0.0840} {0.9 0.05 0.1800 0.1440}}}
    }
}
