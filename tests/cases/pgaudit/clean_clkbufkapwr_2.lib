/* The kit's clkbufkapwr_2 pin data at tt_025C_1v80 without tables, with std_cell_main_rail on VPWR, VPB as the bias of KAPWR instead of VPWR, and the rails of tt_025C_1v80_lv1v20. */
library ("pgaudit_case") {
    voltage_map("VSS", 0);
    voltage_map("KAPWR", 1.8);
    voltage_map("LOWLVPWR", 1.2);
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    voltage_map("VPWRIN", 1.2);
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
        always_on : "true";
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            related_bias_pin : "VPB";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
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
        pin ("X") {
            direction : "output";
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
    }
}
