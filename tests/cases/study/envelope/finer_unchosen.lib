/* Written for the envelope tests: the two cells of ours.lib and a third, never chosen, whose limit is printed to 1e-7 */
library ("case_ours") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.2000000000;
    cell ("case_buffer") {
        pin ("A") {
            direction : "input";
            max_transition : 1.2000000000;
        }
        pin ("SLEEP") {
            direction : "input";
            max_transition : 1.2000000000;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.1500000000;
            max_transition : 1.5053220000;
            timing () {
                related_pin : "A";
                cell_rise ("del_4_4") {
                    index_1("0.0100000000, 0.0500000000, 0.8000000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000, 0.2000000000");
                    values("0.1010000000, 0.1120000000, 0.2030000000, 0.3140000000", \
                        "0.1210000000, 0.1320000000, 0.2430000000, 0.3540000000", \
                        "0.3010000000, 0.3220000000, 0.4330000000, 0.5440000000", \
                        "0.5010000000, 0.5220000000, 0.6330000000, 0.9440000000");
                }
                cell_fall ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.1050000000, 0.1160000000, 0.3270000000", \
                        "0.1250000000, 0.1360000000, 0.3670000000", \
                        "0.5050000000, 0.5260000000, 0.9510000000");
                }
                rise_transition ("del_4_4") {
                    index_1("0.0100000000, 0.0500000000, 0.8000000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000, 0.2000000000");
                    values("0.0200000000, 0.0500000000, 0.7000000000, 1.5053220000", \
                        "0.0300000000, 0.0600000000, 0.7500000000, 1.5053224000", \
                        "0.0400000000, 0.0700000000, 1.5100000000, 1.6200000000", \
                        "0.0450000000, 1.5053231000, 1.5200000000, 1.7000000000");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0100000000, 0.0300000000, 0.5000000000", \
                        "0.0110000000, 0.0310000000, 0.5100000000", \
                        "0.0120000000, 0.0320000000, 1.5053229000");
                }
            }
            timing () {
                related_pin : "SLEEP";
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0810000000, 0.0920000000, 0.2130000000", \
                        "0.0830000000, 0.0940000000, 0.2150000000", \
                        "0.1810000000, 0.1920000000, 0.4130000000");
                }
                cell_fall ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0610000000, 0.0720000000, 0.1930000000", \
                        "0.0630000000, 0.0740000000, 0.1950000000", \
                        "0.1610000000, 0.1720000000, 0.3930000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0150000000, 0.0450000000, 0.6000000000", \
                        "0.0250000000, 0.0550000000, 0.9000000000", \
                        "0.0350000000, 0.0650000000, 1.5800000000");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0130000000, 0.0330000000, 0.4000000000", \
                        "0.0140000000, 0.0340000000, 0.4100000000", \
                        "0.0160000000, 0.0360000000, 0.4200000000");
                }
            }
        }
    }
    cell ("case_inverter") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.0500000000;
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0510000000, 0.0620000000, 0.1730000000", \
                        "0.0530000000, 0.0640000000, 0.1750000000", \
                        "0.1510000000, 0.1620000000, 0.3730000000");
                }
                cell_fall ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0410000000, 0.0520000000, 0.1630000000", \
                        "0.0430000000, 0.0540000000, 0.1650000000", \
                        "0.1410000000, 0.1520000000, 0.3530000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0170000000, 0.0470000000, 0.8000000000", \
                        "0.0270000000, 0.0570000000, 0.9100000000", \
                        "0.0370000000, 0.0670000000, 1.3000000000");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0180000000, 0.0480000000, 0.7000000000", \
                        "0.0280000000, 0.0580000000, 0.8100000000", \
                        "0.0380000000, 0.0680000000, 1.2000005000");
                }
            }
        }
    }
    cell ("case_spare") {
        pin ("A") {
            direction : "input";
            max_transition : 1.5000000000;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1000000000;
            max_transition : 1.5053221000;
        }
    }
}
