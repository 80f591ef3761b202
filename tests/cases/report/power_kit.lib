library (power_kit) {
    cell ("cell_k") {
        leakage_power () {
            when : "!A";
            value : 2.0;
        }
        leakage_power () {
            when : "A";
            value : 0.0;
        }
        leakage_power () {
            when : "B";
            value : 4.0;
        }
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0020;
            fall_capacitance : 0.0;
            internal_power () {
                rise_power ("power_in") {
                    index_1 ("0.1, 0.5");
                    values ("0.010, 0.030");
                }
                fall_power ("power_in") {
                    index_1 ("0.1, 0.5");
                    values ("0.020, 0.040");
                }
            }
        }
        pin ("B") {
            direction : "input";
            rise_capacitance : 0.0010;
            fall_capacitance : 0.0010;
            internal_power () {
                rise_power ("power_in") {
                    index_1 ("0.1, 0.5");
                    values ("0.010, 0.030");
                }
                fall_power ("power_in") {
                    index_1 ("0.1, 0.5");
                    values ("0.020, 0.040");
                }
            }
        }
        pin ("X") {
            direction : "output";
            internal_power () {
                related_pin : "A";
                rise_power ("power_out") {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.01, 0.05");
                    values ("0.1, 0.2", "0.3, 0.0");
                }
                fall_power ("power_out") {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.01, 0.05");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_out") {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.01, 0.05");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                fall_power ("power_out") {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.01, 0.05");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
}
