library ("nokit_tt") {
    time_unit : "1ns";
    cell ("twice") {
        area : 1.0;
    }
    cell ("twice") {
        area : 2.0;
    }
}
