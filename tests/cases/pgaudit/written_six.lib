/* The clean case cells other than inputiso0n_1 in one library: a written library that lacks a described cell. */
library ("pgaudit_case") {
    voltage_map("VSS", 0);
    voltage_map("KAPWR", 1.8);
    voltage_map("LOWLVPWR", 1.2);
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    voltage_map("VPWRIN", 1.2);
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
        is_isolation_cell : "true";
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
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
            std_cell_main_rail : "true";
        }
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        is_isolation_cell : "true";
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
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
            std_cell_main_rail : "true";
        }
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2") {
        input_voltage_range(1.2000000000, 2.1000000000);
        output_voltage_range(1.2000000000, 2.1000000000);
        is_level_shifter : "true";
        level_shifter_type : "HL_LH";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
            std_cell_main_rail : "true";
        }
        pg_pin ("VPWRIN") {
            pg_type : "primary_power";
            voltage_name : "VPWRIN";
        }
        pin ("A") {
            direction : "input";
            input_signal_level : "VPWRIN";
            level_shifter_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWRIN";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            power_down_function : "(!VPWRIN+!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4") {
        input_voltage_range(1.2000000000, 2.1000000000);
        output_voltage_range(1.2000000000, 2.1000000000);
        is_level_shifter : "true";
        level_shifter_type : "LH";
        pg_pin ("LOWLVPWR") {
            pg_type : "primary_power";
            voltage_name : "LOWLVPWR";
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
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
            std_cell_main_rail : "true";
        }
        pin ("A") {
            direction : "input";
            input_signal_level : "LOWLVPWR";
            level_shifter_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "LOWLVPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            power_down_function : "(!LOWLVPWR+!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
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
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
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
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
    }
}
