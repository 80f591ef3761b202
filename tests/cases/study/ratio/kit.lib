/* Written for the leakage-ratio tests: one figure at 0.99 or 1.01 pW, the other a factor over 2 away */
library (ratio_kit) {
    leakage_power_unit : "1pW";
    cell ("ours_099_kit_larger") {
        cell_leakage_power : 2.5;
    }
    cell ("ours_101_kit_larger") {
        cell_leakage_power : 2.5;
    }
    cell ("kit_099_ours_larger") {
        cell_leakage_power : 0.99;
    }
    cell ("kit_101_ours_larger") {
        cell_leakage_power : 1.01;
    }
    cell ("ours_099_ours_larger") {
        cell_leakage_power : 0.4;
    }
    cell ("ours_101_ours_larger") {
        cell_leakage_power : 0.4;
    }
    cell ("kit_099_kit_larger") {
        cell_leakage_power : 0.99;
    }
    cell ("kit_101_kit_larger") {
        cell_leakage_power : 1.01;
    }
}
