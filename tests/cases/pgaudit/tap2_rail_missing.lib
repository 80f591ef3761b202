/* The tap_2 rail case without the VPWRIN leakage of !A and without the VPWRIN arc power. */
library ("pgaudit_case") {
    voltage_map("VSS", 0);
    voltage_map("KAPWR", 1.8);
    voltage_map("LOWLVPWR", 1.2);
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    voltage_map("VPWRIN", 1.2);
    cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2") {
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0092328;
            when : "!A";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0066542;
            when : "A";
        }
        leakage_power () {
            related_pg_pin : "VPWRIN";
            value : 0.0000226;
            when : "A";
        }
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
            internal_power () {
                related_pg_pin : "VPWR";
                related_pin : "A";
            }
            power_down_function : "(!VPWRIN+!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
