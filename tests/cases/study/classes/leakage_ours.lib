library (leakage_ours) {
    leakage_power_unit : "1pW";
    cell ("cell_a") {
        cell_leakage_power : 10.0;
    }
    cell ("cell_b") {
        cell_leakage_power : 10.0;
    }
    cell ("cell_c") {
        cell_leakage_power : 100.0;
    }
    cell ("cell_d") {
        cell_leakage_power : 100.0;
    }
}
