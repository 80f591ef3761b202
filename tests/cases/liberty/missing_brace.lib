library ("nokit_tt") {
    time_unit : "1ns";
    cell ("first") {
        pin ("A") {
            direction : "input";
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("second") {
        area : 1.0;
    }
}
