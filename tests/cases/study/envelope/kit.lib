/* Written for the envelope and worst-delay tests: the kit's index of every table */
library ("case_kit") {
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
            max_capacitance : 0.2000000000;
            max_transition : 1.5053220000;
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.1110000000, 0.1220000000, 0.3330000000", \
                        "0.1310000000, 0.1420000000, 0.3730000000", \
                        "0.5110000000, 0.5320000000, 0.9570000000");
                }
                cell_fall ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.1150000000, 0.1260000000, 0.3370000000", \
                        "0.1350000000, 0.1460000000, 0.3770000000", \
                        "0.5150000000, 0.5360000000, 0.9610000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0210000000, 0.0510000000, 0.7100000000", \
                        "0.0310000000, 0.0610000000, 0.7600000000", \
                        "0.0460000000, 0.0810000000, 1.5053224000");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0120000000, 0.0320000000, 0.5200000000", \
                        "0.0130000000, 0.0330000000, 0.5300000000", \
                        "0.0140000000, 0.0340000000, 1.4900000000");
                }
            }
            timing () {
                related_pin : "SLEEP";
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0850000000, 0.0960000000, 0.2170000000", \
                        "0.0870000000, 0.0980000000, 0.2190000000", \
                        "0.1850000000, 0.1960000000, 0.4170000000");
                }
                cell_fall ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0650000000, 0.0760000000, 0.1970000000", \
                        "0.0670000000, 0.0780000000, 0.1990000000", \
                        "0.1650000000, 0.1760000000, 0.3970000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0160000000, 0.0460000000, 0.6100000000", \
                        "0.0260000000, 0.0560000000, 0.9100000000", \
                        "0.0360000000, 0.0660000000, 1.4100000000");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0170000000, 0.0370000000, 0.4300000000", \
                        "0.0180000000, 0.0380000000, 0.4400000000", \
                        "0.0190000000, 0.0390000000, 0.4500000000");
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
            max_capacitance : 0.0600000000;
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0550000000, 0.0660000000, 0.1770000000", \
                        "0.0570000000, 0.0680000000, 0.1790000000", \
                        "0.1550000000, 0.1660000000, 0.3770000000");
                }
                cell_fall ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0450000000, 0.0560000000, 0.1670000000", \
                        "0.0470000000, 0.0580000000, 0.1690000000", \
                        "0.1450000000, 0.1560000000, 0.3570000000");
                }
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0190000000, 0.0490000000, 0.8200000000", \
                        "0.0290000000, 0.0590000000, 0.9300000000", \
                        "0.0390000000, 0.0690000000, 1.1900000000");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.0210000000, 0.0510000000, 0.7200000000", \
                        "0.0310000000, 0.0610000000, 0.8300000000", \
                        "0.0410000000, 0.0710000000, 1.1800000000");
                }
            }
        }
    }
}
