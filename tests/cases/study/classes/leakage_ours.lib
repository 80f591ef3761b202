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
    cell ("cell_e") {
        cell_leakage_power : 0.06;
    }
    cell ("cell_f") {
        cell_leakage_power : 1.2;
    }
    cell ("cell_g") {
        cell_leakage_power : 0.99;
    }
}
