library ("nokit_tt") {
    time_unit : "1ns";
    cell ("first") {
        area : 1.0;
        /* never closed
    }
}
