/* Inverter kapwr_tied as an always-on cell: KAPWR backup_power and the bulk of its own pfet, so no pg_pin names a bias for it, and VPWR the primary_power row rail */
library ("pgaudit_case") {
    voltage_map("KAPWR", 1.8);
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPWR", 1.8);
    cell ("kapwr_tied") {
        always_on : "true";
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            std_cell_main_rail : "true";
        }
        pin ("A") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
    }
}
