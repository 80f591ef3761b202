/* Hand-written library for the Liberty reader tests */
library ("small_tt") {
    define(sim_opt, timing, string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1, "pf");
    default_operating_conditions : "slow";
    operating_conditions ("fast") {
        voltage : 1.95;
        temperature : -40;
    }
    operating_conditions ("slow") {
        voltage : 1.60;
        temperature : 100;
    }
    /* templates { with braces } and a " quote */
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    power_lut_template ("power_in_3") {
        variable_1 : "input_transition_time";
        index_1("0.01, 0.1, 1.0");
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 0.5;
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    cell ("skipped_a") {
        /* a comment with } and { inside */
        pin ("A") {
            function : "{odd} /* not a comment */";
            when : "}";
        }
    }

    cell ("wanted_b") {
        /* dropped with the rest of the cell's comments */
        area : 3.75;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.11, 0.12, 0.15", \
                        "0.21, 0.24, 0.33");
                }
                cell_fall ("del_2_3") {
                    index_1("0.01, 0.5");
                    values("0.31, 0.32, 0.35", \
                        "0.41, 0.44, 0.53");
                }
            }
            internal_power () {
                rise_power ("power_in_3") {
                    values("0.5, 0.6, 0.8");
                }
                fall_power ("scalar") {
                    values("0.25");
                }
            }
        }
    }

    cell ("wanted_c") {
        area : 5.0;
        dont_use : true;
    }
    library_features("report_delay_calculation");
}
/* trailing comment */
