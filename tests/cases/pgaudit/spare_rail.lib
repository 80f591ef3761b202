/* Inverter spare_rail as a plain cell: VPWR primary_power, and VSPARE primary_power though it reaches no device */
library ("pgaudit_case") {
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    voltage_map("VSPARE", 1.8);
    cell ("spare_rail") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
            std_cell_main_rail : "true";
        }
        pg_pin ("VSPARE") {
            pg_type : "primary_power";
            voltage_name : "VSPARE";
        }
        pin ("A") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
