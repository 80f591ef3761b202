library ("nokit_tt") {
    time_unit : "1ns";
    cell ("skipped") {
        pin ("Y") {
            function : "A&B;
        }
    }
    cell ("first") {
        area : 1.0;
    }
}
