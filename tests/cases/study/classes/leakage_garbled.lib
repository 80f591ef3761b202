library (leakage_kit) {
    leakage_power_unit : "1nW";
    cell ("cell_a") {
        cell_leakage_power : 0.0202;
    }
    cell ("cell_b") {
        cell_leakage_power : 0.0198;
    }
    cell ("cell_c") {
        cell_leakage_power : 4.9e-2x;
    }
    cell ("cell_d") {
        cell_leakage_power : 0.051;
    }
}
