library ("nokit_tt") {
    time_unit : "1ns";
    cell ("first") {
        pin ("A") {
            direction : "input"
            capacitance : 0.002;
        }
    }
    cell ("second") {
        area : 1.0
            5.0;
    }
}
