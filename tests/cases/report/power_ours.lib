library (power_ours) {
    cell ("cell_k") {
        leakage_power () {
            when : "!A";
            value : 2.2;
        }
        leakage_power () {
            when : "A";
            value : 1.0;
        }
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0024;
            fall_capacitance : 0.0010;
            internal_power () {
                when : "!B";
                rise_power ("power_in") {
                    index_1 ("0.1, 0.3, 0.5");
                    values ("0.011, 0.020, 0.033");
                }
                fall_power ("power_in") {
                    index_1 ("0.1, 0.3, 0.5");
                    values ("0.022, 0.030, 0.044");
                }
            }
        }
        pin ("B") {
            direction : "input";
            rise_capacitance : 0.0010;
            fall_capacitance : 0.0010;
        }
        pin ("X") {
            direction : "output";
            internal_power () {
                related_pin : "A";
                rise_power ("power_out") {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.01, 0.05");
                    values ("0.15, 0.3", "0.45, 0.6");
                }
                fall_power ("power_out") {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.01, 0.05");
                    values ("0.15, 0.3", "0.45, 0.6");
                }
            }
        }
    }
}
