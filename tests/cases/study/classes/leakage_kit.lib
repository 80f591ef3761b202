library (leakage_kit) {
    leakage_power_unit : "1nW";
    cell ("cell_a") {
        cell_leakage_power : 0.0202;
    }
    cell ("cell_b") {
        cell_leakage_power : 0.0198;
    }
    cell ("cell_c") {
        cell_leakage_power : 0.049;
    }
    cell ("cell_d") {
        cell_leakage_power : 0.051;
    }
    cell ("cell_e") {
        cell_leakage_power : 0.0000272;
    }
    cell ("cell_f") {
        cell_leakage_power : 0.0005;
    }
    cell ("cell_g") {
        cell_leakage_power : 0.0004;
    }
}
