sky130_fd_sc_hd__lpflow_inputiso1p_1 {
    status ok failures {} pins {} leakage {} arcs {
        {pin A output X when {} edge rise added {} unresolved {} states {{side {SLEEP 0} input_for_rise rise}} tables {} centres {}}
        {pin A output X when {} edge fall added {} unresolved {} states {{side {SLEEP 0} input_for_rise rise}} tables {} centres {}}
    }
}
