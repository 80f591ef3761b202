library ("nokit_tt") {
    time_unit : "1ns";
    cell ("first") {
        pin ("Y") {
            timing () {
                cell_rise ("del_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.11, 0.12, 0.15", \
                        "0.21, 0.24");
                }
            }
        }
    }
    cell ("second") {
        pin ("Y") {
            timing () {
                cell_fall ("del_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.11, 0.12, 0.15", \
                        "0.21, 0.24, 0.33", \
                        "0.31, 0.34, 0.43");
                }
            }
        }
    }
}
