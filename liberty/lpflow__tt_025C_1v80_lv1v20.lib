/* Written by driftaudit from its own ngspice runs: bin/driftaudit write -corners {
        tt_025C_1v80 ss_n40C_1v28 ff_n40C_1v95 ss_100C_1v60
        tt_025C_1v80_lv1v20 ss_150C_1v60_lv1v20
    }, from the runs of bin/driftaudit characterise */
library ("driftaudit_lpflow__tt_025C_1v80_lv1v20") {
    define(def_sim_opt, library, string);
    define(default_arc_mode, library, string);
    define(default_constraint_arc_mode, library, string);
    define(driver_model, library, string);
    define(leakage_sim_opt, library, string);
    define(min_pulse_width_mode, library, string);
    define(simulator, library, string);
    define(switching_power_split_model, library, string);
    define(sim_opt, timing, string);
    define(violation_delay_degrade_pct, timing, string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_operating_conditions : "tt_025C_1v80_lv1v20";
    operating_conditions ("tt_025C_1v80_lv1v20") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.2000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.2000000000);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    switching_power_split_model : "true";
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
        area : 23.772800000;
        cell_footprint : "sky130_fd_sc_hd__isobufsrc";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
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
            std_cell_main_rail : true;
        }
        pin ("A") {
            clock : "false";
            direction : "input";
            isolation_cell_data_pin : "true";
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            clock : "false";
            direction : "input";
            isolation_cell_enable_pin : "true";
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.4202370000;
            max_transition : 1.4997680000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0015360000, 0.0047185800, 0.0144955000, 0.0445300000, 0.1367960000, 0.4202370000");
                    values("0.1045457000, 0.1056477000, 0.1087587000, 0.1167357000, 0.1353237000, 0.1787887000, 0.2950417000", \
                        "0.1099731000, 0.1110751000, 0.1141911000, 0.1221731000, 0.1407761000, 0.1842061000, 0.3004081000", \
                        "0.1231985000, 0.1243075000, 0.1274165000, 0.1353975000, 0.1540135000, 0.1974685000, 0.3136445000", \
                        "0.1550510000, 0.1561400000, 0.1592490000, 0.1672330000, 0.1858640000, 0.2293630000, 0.3456200000", \
                        "0.2274470000, 0.2285990000, 0.2318560000, 0.2401470000, 0.2591470000, 0.3029280000, 0.4192500000", \
                        "0.3535250000, 0.3549970000, 0.3591950000, 0.3696850000, 0.3926370000, 0.4404850000, 0.5585550000", \
                        "0.4641250000, 0.4658750000, 0.4708250000, 0.4833150000, 0.5102950000, 0.5632350000, 0.6837050000", \
                        "0.5575300000, 0.5594800000, 0.5650300000, 0.5789700000, 0.6092600000, 0.6672400000, 0.7906400000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0015360000, 0.0047185800, 0.0144955000, 0.0445300000, 0.1367960000, 0.4202370000");
                    values("0.0806827000, 0.0830907000, 0.0901497000, 0.1104587000, 0.1696477000, 0.3461877000, 0.8830237000", \
                        "0.0855081000, 0.0879191000, 0.0949801000, 0.1152611000, 0.1743961000, 0.3509481000, 0.8878101000", \
                        "0.0968235000, 0.0992295000, 0.1062655000, 0.1264475000, 0.1853375000, 0.3619345000, 0.8990395000", \
                        "0.1214110000, 0.1238090000, 0.1308160000, 0.1508600000, 0.2094680000, 0.3860080000, 0.9235380000", \
                        "0.1573450000, 0.1598840000, 0.1672370000, 0.1877280000, 0.2464000000, 0.4227140000, 0.9605310000", \
                        "0.1989360000, 0.2018800000, 0.2101050000, 0.2319600000, 0.2912790000, 0.4674450000, 1.0052250000", \
                        "0.2199450000, 0.2232950000, 0.2326450000, 0.2563550000, 0.3170650000, 0.4931250000, 1.0308550000", \
                        "0.2272200000, 0.2310500000, 0.2414700000, 0.2670800000, 0.3296500000, 0.5057500000, 1.0434700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0015360000, 0.0047185800, 0.0144955000, 0.0445300000, 0.1367960000, 0.4202370000");
                    values("0.0189350000, 0.0198340000, 0.0223450000, 0.0287520000, 0.0449270000, 0.0902840000, 0.2346930000", \
                        "0.0189360000, 0.0198420000, 0.0223500000, 0.0287490000, 0.0449290000, 0.0902940000, 0.2347070000", \
                        "0.0189580000, 0.0198500000, 0.0223720000, 0.0287740000, 0.0449370000, 0.0902980000, 0.2347200000", \
                        "0.0190430000, 0.0199580000, 0.0224430000, 0.0288630000, 0.0450110000, 0.0903260000, 0.2347280000", \
                        "0.0212380000, 0.0221400000, 0.0246040000, 0.0308610000, 0.0463610000, 0.0909040000, 0.2348290000", \
                        "0.0305530000, 0.0316660000, 0.0348270000, 0.0420760000, 0.0576880000, 0.0990580000, 0.2376100000", \
                        "0.0388900000, 0.0402700000, 0.0441300000, 0.0527500000, 0.0696300000, 0.1092800000, 0.2422200000", \
                        "0.0457300000, 0.0473600000, 0.0516700000, 0.0614300000, 0.0801200000, 0.1192400000, 0.2470000000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0015360000, 0.0047185800, 0.0144955000, 0.0445300000, 0.1367960000, 0.4202370000");
                    values("0.0255961000, 0.0281950000, 0.0362170000, 0.0611400000, 0.1387120000, 0.3781690000, 1.1138400000", \
                        "0.0255970000, 0.0281930000, 0.0362180000, 0.0611400000, 0.1387160000, 0.3781810000, 1.1138490000", \
                        "0.0256020000, 0.0281930000, 0.0362230000, 0.0611510000, 0.1387190000, 0.3781920000, 1.1138720000", \
                        "0.0258910000, 0.0284790000, 0.0364450000, 0.0612650000, 0.1387420000, 0.3782040000, 1.1139170000", \
                        "0.0280110000, 0.0305270000, 0.0382720000, 0.0625100000, 0.1391530000, 0.3782210000, 1.1139080000", \
                        "0.0338630000, 0.0361080000, 0.0433760000, 0.0661610000, 0.1405580000, 0.3785550000, 1.1140000000", \
                        "0.0407500000, 0.0430000000, 0.0498000000, 0.0715300000, 0.1429400000, 0.3789100000, 1.1141900000", \
                        "0.0474500000, 0.0495600000, 0.0561400000, 0.0770600000, 0.1460500000, 0.3793800000, 1.1143400000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0015360000, 0.0047185800, 0.0096070400, 0.0144955000, 0.0295127500, 0.0445300000, 0.0906630000, 0.1367960000, 0.2785165000, 0.4202370000");
                    values("0.0097868000, 0.0103179000, 0.0118710000, 0.0141003000, 0.0162225000, 0.0224929000, 0.0286289000, 0.0472625000, 0.0658079000, 0.1227187000, 0.1796167000", \
                        "0.0132211000, 0.0140154000, 0.0161436000, 0.0188140000, 0.0209986000, 0.0273457000, 0.0335268000, 0.0522375000, 0.0708221000, 0.1277511000, 0.1846211000", \
                        "0.0168516000, 0.0181118000, 0.0215001000, 0.0257740000, 0.0293536000, 0.0380425000, 0.0448795000, 0.0636275000, 0.0822435000, 0.1392325000, 0.1961335000", \
                        "0.0185845000, 0.0202505000, 0.0247345000, 0.0304015000, 0.0351595000, 0.0467015000, 0.0557505000, 0.0768645000, 0.0954605000, 0.1524475000, 0.2093595000", \
                        "0.0191420000, 0.0211480000, 0.0265410000, 0.0333670000, 0.0391050000, 0.0530380000, 0.0639470000, 0.0892290000, 0.1087650000, 0.1656960000, 0.2225980000", \
                        "0.0181420000, 0.0208020000, 0.0279410000, 0.0369700000, 0.0445690000, 0.0630550000, 0.0775330000, 0.1109140000, 0.1363300000, 0.1963950000, 0.2532100000", \
                        "0.0153440000, 0.0185530000, 0.0271610000, 0.0380440000, 0.0471900000, 0.0694650000, 0.0869230000, 0.1271240000, 0.1576110000, 0.2271160000, 0.2839670000", \
                        "0.0053340000, 0.0096040000, 0.0210350000, 0.0354680000, 0.0475910000, 0.0771030000, 0.1002360000, 0.1534970000, 0.1937660000, 0.2848870000, 0.3536680000", \
                        "-0.0074460000, -0.0023020000, 0.0114900000, 0.0288840000, 0.0435050000, 0.0790770000, 0.1069510000, 0.1711370000, 0.2196180000, 0.3289870000, 0.4111270000", \
                        "-0.0421710000, -0.0353920000, -0.0172230000, 0.0057860000, 0.0251350000, 0.0722720000, 0.1092350000, 0.1943150000, 0.2585550000, 0.4030250000, 0.5109650000", \
                        "-0.0807800000, -0.0727500000, -0.0510400000, -0.0234700000, -0.0002400000, 0.0564700000, 0.1010000000, 0.2035600000, 0.2809900000, 0.4549700000, 0.5846600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0015360000, 0.0047185800, 0.0144955000, 0.0295127500, 0.0445300000, 0.0906630000, 0.1367960000, 0.2785165000, 0.4202370000");
                    values("0.0256196000, 0.0279987000, 0.0351120000, 0.0557436000, 0.0857507000, 0.1149537000, 0.2031937000, 0.2907937000, 0.5591157000, 0.8271547000", \
                        "0.0301213000, 0.0323230000, 0.0390333000, 0.0591745000, 0.0891871000, 0.1185721000, 0.2073221000, 0.2952131000, 0.5639171000, 0.8320991000", \
                        "0.0427905000, 0.0450375000, 0.0512025000, 0.0705285000, 0.1000785000, 0.1293445000, 0.2182295000, 0.3063645000, 0.5756345000, 0.8440735000", \
                        "0.0539795000, 0.0569945000, 0.0652015000, 0.0850115000, 0.1141165000, 0.1431695000, 0.2318405000, 0.3199855000, 0.5894635000, 0.8581045000", \
                        "0.0633820000, 0.0669540000, 0.0766480000, 0.0998860000, 0.1286850000, 0.1575480000, 0.2459560000, 0.3340290000, 0.6035180000, 0.8722740000", \
                        "0.0813910000, 0.0860230000, 0.0985820000, 0.1284620000, 0.1628790000, 0.1915650000, 0.2793990000, 0.3672110000, 0.6364730000, 0.9052790000", \
                        "0.0966800000, 0.1021430000, 0.1170040000, 0.1524300000, 0.1930320000, 0.2258110000, 0.3134630000, 0.4010080000, 0.6699370000, 0.9386510000", \
                        "0.1273580000, 0.1342010000, 0.1530050000, 0.1985040000, 0.2508920000, 0.2929630000, 0.3931180000, 0.4800270000, 0.7480780000, 1.0164080000", \
                        "0.1550250000, 0.1628420000, 0.1844940000, 0.2376200000, 0.2994890000, 0.3492860000, 0.4673750000, 0.5599150000, 0.8270250000, 1.0949150000", \
                        "0.2136850000, 0.2231550000, 0.2495150000, 0.3153150000, 0.3937850000, 0.4577250000, 0.6097950000, 0.7280450000, 1.0107150000, 1.2774650000", \
                        "0.2687600000, 0.2794500000, 0.3092700000, 0.3843300000, 0.4750600000, 0.5498900000, 0.7293700000, 0.8692000000, 1.1942700000, 1.4614300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0015360000, 0.0047185800, 0.0096070400, 0.0144955000, 0.0295127500, 0.0445300000, 0.0906630000, 0.1367960000, 0.2785165000, 0.4202370000");
                    values("0.0037127000, 0.0042262000, 0.0059038000, 0.0084922000, 0.0110801000, 0.0190176000, 0.0269504000, 0.0513119000, 0.0756709000, 0.1504992000, 0.2253290000", \
                        "0.0058769000, 0.0063920000, 0.0077179000, 0.0096156000, 0.0117644000, 0.0190754000, 0.0269464000, 0.0513087000, 0.0756711000, 0.1505027000, 0.2253360000", \
                        "0.0100063000, 0.0107539000, 0.0127874000, 0.0154348000, 0.0177427000, 0.0236409000, 0.0298244000, 0.0517270000, 0.0756710000, 0.1505040000, 0.2253380000", \
                        "0.0141690000, 0.0151540000, 0.0177920000, 0.0211510000, 0.0240230000, 0.0313210000, 0.0373620000, 0.0558760000, 0.0773720000, 0.1505100000, 0.2253410000", \
                        "0.0179050000, 0.0191060000, 0.0222860000, 0.0262750000, 0.0296540000, 0.0381110000, 0.0450480000, 0.0626210000, 0.0819620000, 0.1508250000, 0.2253470000", \
                        "0.0255780000, 0.0271930000, 0.0314410000, 0.0367030000, 0.0411010000, 0.0518940000, 0.0605810000, 0.0815660000, 0.0985290000, 0.1582040000, 0.2269400000", \
                        "0.0325010000, 0.0344550000, 0.0395870000, 0.0459340000, 0.0512160000, 0.0640470000, 0.0742570000, 0.0986390000, 0.1179890000, 0.1716630000, 0.2347210000", \
                        "0.0469340000, 0.0495180000, 0.0563200000, 0.0647280000, 0.0717080000, 0.0885440000, 0.1017620000, 0.1328150000, 0.1571030000, 0.2147590000, 0.2670440000", \
                        "0.0601330000, 0.0632280000, 0.0714090000, 0.0815290000, 0.0899230000, 0.1101280000, 0.1259150000, 0.1627210000, 0.1912140000, 0.2581260000, 0.3108540000", \
                        "0.0880240000, 0.0920900000, 0.1028540000, 0.1162200000, 0.1272970000, 0.1539710000, 0.1747540000, 0.2227080000, 0.2594300000, 0.3444200000, 0.4103700000", \
                        "0.1139800000, 0.1187600000, 0.1315400000, 0.1476200000, 0.1609800000, 0.1930700000, 0.2180400000, 0.2754400000, 0.3191300000, 0.4195400000, 0.4966600000");
                }
                related_pin : "SLEEP";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0015360000, 0.0047185800, 0.0144955000, 0.0295127500, 0.0445300000, 0.0906630000, 0.1367960000, 0.2785165000, 0.4202370000");
                    values("0.0230008000, 0.0258233000, 0.0343940000, 0.0602553000, 0.0995044000, 0.1385827000, 0.2584090000, 0.3781680000, 0.7460190000, 1.1138390000", \
                        "0.0227031000, 0.0255469000, 0.0341767000, 0.0601554000, 0.0994683000, 0.1385712000, 0.2584220000, 0.3781800000, 0.7460230000, 1.1138490000", \
                        "0.0258571000, 0.0280317000, 0.0352210000, 0.0598200000, 0.0993610000, 0.1385320000, 0.2584250000, 0.3781890000, 0.7460610000, 1.1138700000", \
                        "0.0339750000, 0.0354970000, 0.0411170000, 0.0622660000, 0.0991510000, 0.1384270000, 0.2584130000, 0.3781970000, 0.7460630000, 1.1139010000", \
                        "0.0369370000, 0.0401430000, 0.0489960000, 0.0673990000, 0.1014090000, 0.1385100000, 0.2584080000, 0.3781980000, 0.7460650000, 1.1138980000", \
                        "0.0459350000, 0.0495090000, 0.0593580000, 0.0837570000, 0.1124450000, 0.1453040000, 0.2583250000, 0.3781840000, 0.7460700000, 1.1138990000", \
                        "0.0544190000, 0.0584970000, 0.0696000000, 0.0965960000, 0.1278680000, 0.1573390000, 0.2622700000, 0.3780810000, 0.7460720000, 1.1139010000", \
                        "0.0708020000, 0.0759930000, 0.0900360000, 0.1232090000, 0.1618330000, 0.1940460000, 0.2848750000, 0.3891180000, 0.7460820000, 1.1139420000", \
                        "0.0846230000, 0.0906260000, 0.1070010000, 0.1461940000, 0.1907780000, 0.2270120000, 0.3178790000, 0.4126190000, 0.7487400000, 1.1139600000", \
                        "0.1123400000, 0.1196200000, 0.1397700000, 0.1896700000, 0.2469200000, 0.2926200000, 0.4017700000, 0.4906300000, 0.7862900000, 1.1234900000", \
                        "0.1377200000, 0.1456400000, 0.1683700000, 0.2257200000, 0.2934900000, 0.3476000000, 0.4749600000, 0.5756200000, 0.8502700000, 1.1617500000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.2560000000;
        cell_footprint : "sky130_fd_sc_hd__inputiso1p";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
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
            std_cell_main_rail : true;
        }
        pin ("A") {
            clock : "false";
            direction : "input";
            isolation_cell_data_pin : "true";
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            clock : "false";
            direction : "input";
            isolation_cell_enable_pin : "true";
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            max_capacitance : 0.1426315635;
            max_transition : 1.5039020000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013141300, 0.0034538500, 0.0090775800, 0.0238581000, 0.0627052000, 0.1648050000");
                    values("0.1350297000, 0.1444487000, 0.1617237000, 0.1926277000, 0.2515837000, 0.3817297000, 0.7103067000", \
                        "0.1375741000, 0.1469301000, 0.1641281000, 0.1949591000, 0.2538761000, 0.3840851000, 0.7126601000", \
                        "0.1479315000, 0.1572615000, 0.1744065000, 0.2051895000, 0.2641035000, 0.3941765000, 0.7226745000", \
                        "0.1764550000, 0.1857760000, 0.2028860000, 0.2336250000, 0.2925520000, 0.4226900000, 0.7511440000", \
                        "0.2453890000, 0.2547320000, 0.2718370000, 0.3026020000, 0.3616340000, 0.4918780000, 0.8204610000", \
                        "0.3707150000, 0.3823140000, 0.4027920000, 0.4367650000, 0.4987250000, 0.6311050000, 0.9596850000", \
                        "0.4807150000, 0.4941250000, 0.5178950000, 0.5562550000, 0.6212650000, 0.7553550000, 1.0858750000", \
                        "0.5746100000, 0.5893000000, 0.6155200000, 0.6578000000, 0.7263200000, 0.8617900000, 1.1929300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013141300, 0.0034538500, 0.0090775800, 0.0238581000, 0.0627052000, 0.1648050000");
                    values("0.0393237000, 0.0466455000, 0.0638865000, 0.1063917000, 0.2156947000, 0.5017457000, 1.2531267000", \
                        "0.0442257000, 0.0514994000, 0.0686581000, 0.1112231000, 0.2205811000, 0.5066651000, 1.2580511000", \
                        "0.0551285000, 0.0622715000, 0.0792725000, 0.1218825000, 0.2314695000, 0.5176895000, 1.2691025000", \
                        "0.0721190000, 0.0795100000, 0.0966250000, 0.1392410000, 0.2490290000, 0.5354310000, 1.2869580000", \
                        "0.0924640000, 0.1006660000, 0.1181560000, 0.1606720000, 0.2707160000, 0.5573420000, 1.3089610000", \
                        "0.1033730000, 0.1128030000, 0.1312110000, 0.1736610000, 0.2835240000, 0.5704480000, 1.3220880000", \
                        "0.1078040000, 0.1184530000, 0.1380830000, 0.1807190000, 0.2903410000, 0.5774650000, 1.3290650000", \
                        "0.1050750000, 0.1180350000, 0.1409150000, 0.1848050000, 0.2939750000, 0.5808550000, 1.3327750000", \
                        "0.0920700000, 0.1069100000, 0.1328600000, 0.1789500000, 0.2878600000, 0.5744400000, 1.3266200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013141300, 0.0034538500, 0.0090775800, 0.0238581000, 0.0627052000, 0.1648050000");
                    values("0.0243360000, 0.0298920000, 0.0411140000, 0.0654040000, 0.1234030000, 0.2786920000, 0.7052640000", \
                        "0.0243410000, 0.0299030000, 0.0411220000, 0.0654060000, 0.1234190000, 0.2787030000, 0.7052740000", \
                        "0.0243400000, 0.0299100000, 0.0411290000, 0.0654150000, 0.1234310000, 0.2787180000, 0.7052940000", \
                        "0.0243670000, 0.0299370000, 0.0411780000, 0.0654860000, 0.1234540000, 0.2787170000, 0.7052900000", \
                        "0.0253640000, 0.0307570000, 0.0417870000, 0.0659330000, 0.1236740000, 0.2787810000, 0.7053130000", \
                        "0.0357820000, 0.0416990000, 0.0524730000, 0.0744910000, 0.1302240000, 0.2819900000, 0.7055900000", \
                        "0.0449700000, 0.0516900000, 0.0635300000, 0.0848900000, 0.1370000000, 0.2869100000, 0.7082800000", \
                        "0.0520900000, 0.0594600000, 0.0725200000, 0.0945800000, 0.1441100000, 0.2898000000, 0.7106000000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013141300, 0.0034538500, 0.0090775800, 0.0238581000, 0.0627052000, 0.1648050000");
                    values("0.0131520000, 0.0212765000, 0.0432734000, 0.1021201000, 0.2571570000, 0.6646040000, 1.7354620000", \
                        "0.0131599000, 0.0212842000, 0.0432792000, 0.1021220000, 0.2571570000, 0.6646090000, 1.7354640000", \
                        "0.0133390000, 0.0213980000, 0.0433130000, 0.1021250000, 0.2571620000, 0.6646120000, 1.7354740000", \
                        "0.0149450000, 0.0226430000, 0.0440370000, 0.1023170000, 0.2571660000, 0.6646240000, 1.7354940000", \
                        "0.0187990000, 0.0257210000, 0.0455720000, 0.1030210000, 0.2576040000, 0.6646240000, 1.7354950000", \
                        "0.0231230000, 0.0297380000, 0.0479400000, 0.1036260000, 0.2580210000, 0.6649690000, 1.7355100000", \
                        "0.0268650000, 0.0337200000, 0.0507610000, 0.1045160000, 0.2581630000, 0.6652540000, 1.7354900000", \
                        "0.0341800000, 0.0419000000, 0.0580600000, 0.1074700000, 0.2586200000, 0.6657300000, 1.7359400000", \
                        "0.0403100000, 0.0489900000, 0.0657300000, 0.1116500000, 0.2593400000, 0.6659200000, 1.7362500000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013141300, 0.0034538500, 0.0090775800, 0.0238581000, 0.0627052000, 0.1648050000");
                    values("0.1465347000, 0.1559337000, 0.1731617000, 0.2040157000, 0.2629607000, 0.3930977000, 0.7216677000", \
                        "0.1505501000, 0.1599011000, 0.1770891000, 0.2079211000, 0.2668371000, 0.3970491000, 0.7256171000", \
                        "0.1618235000, 0.1711535000, 0.1883015000, 0.2190945000, 0.2780185000, 0.4080975000, 0.7367085000", \
                        "0.1876110000, 0.1969360000, 0.2140700000, 0.2448380000, 0.3037720000, 0.4339210000, 0.7624780000", \
                        "0.2454870000, 0.2549330000, 0.2721430000, 0.3029910000, 0.3620410000, 0.4922650000, 0.8208710000", \
                        "0.3523660000, 0.3632010000, 0.3827490000, 0.4167210000, 0.4790850000, 0.6114050000, 0.9400750000", \
                        "0.5393200000, 0.5526000000, 0.5765100000, 0.6167200000, 0.6860400000, 0.8232900000, 1.1538500000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013141300, 0.0034538500, 0.0090775800, 0.0238581000, 0.0627052000, 0.1648050000");
                    values("0.0421014000, 0.0494272000, 0.0666673000, 0.1092777000, 0.2187707000, 0.5049787000, 1.2564667000", \
                        "0.0469621000, 0.0542670000, 0.0714501000, 0.1140751000, 0.2235701000, 0.5098101000, 1.2613011000", \
                        "0.0582555000, 0.0654375000, 0.0824645000, 0.1250855000, 0.2347555000, 0.5210805000, 1.2726425000", \
                        "0.0774030000, 0.0847690000, 0.1018750000, 0.1444660000, 0.2543030000, 0.5407860000, 1.2924480000", \
                        "0.1015060000, 0.1095380000, 0.1269360000, 0.1694790000, 0.2795310000, 0.5661960000, 1.3178810000", \
                        "0.1158940000, 0.1249510000, 0.1430810000, 0.1855380000, 0.2954770000, 0.5824460000, 1.3341180000", \
                        "0.1233120000, 0.1334380000, 0.1525560000, 0.1951210000, 0.3048560000, 0.5920150000, 1.3437750000", \
                        "0.1264650000, 0.1387050000, 0.1605250000, 0.2039850000, 0.3133050000, 0.6002850000, 1.3523450000", \
                        "0.1185400000, 0.1325300000, 0.1570200000, 0.2021600000, 0.3111900000, 0.5979100000, 1.3501700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013141300, 0.0034538500, 0.0090775800, 0.0238581000, 0.0627052000, 0.1648050000");
                    values("0.0243420000, 0.0299020000, 0.0411130000, 0.0653950000, 0.1233980000, 0.2786910000, 0.7052630000", \
                        "0.0243470000, 0.0299050000, 0.0411220000, 0.0654050000, 0.1234190000, 0.2787100000, 0.7052670000", \
                        "0.0243530000, 0.0299110000, 0.0411290000, 0.0654170000, 0.1234260000, 0.2787170000, 0.7053020000", \
                        "0.0243770000, 0.0299360000, 0.0411710000, 0.0654630000, 0.1234470000, 0.2787200000, 0.7053070000", \
                        "0.0255200000, 0.0308810000, 0.0418580000, 0.0658950000, 0.1236530000, 0.2787870000, 0.7053240000", \
                        "0.0315350000, 0.0375100000, 0.0491400000, 0.0732550000, 0.1296950000, 0.2816200000, 0.7055700000", \
                        "0.0439300000, 0.0510500000, 0.0640300000, 0.0887600000, 0.1435700000, 0.2902200000, 0.7091700000");
                }
                related_pin : "SLEEP";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013141300, 0.0034538500, 0.0090775800, 0.0238581000, 0.0627052000, 0.1648050000");
                    values("0.0134127000, 0.0215400000, 0.0434944000, 0.1022818000, 0.2572820000, 0.6647080000, 1.7355440000", \
                        "0.0134106000, 0.0215379000, 0.0434948000, 0.1022830000, 0.2572830000, 0.6647150000, 1.7355490000", \
                        "0.0134550000, 0.0215680000, 0.0434990000, 0.1022760000, 0.2572850000, 0.6647200000, 1.7355660000", \
                        "0.0147790000, 0.0225800000, 0.0440380000, 0.1024060000, 0.2572890000, 0.6647280000, 1.7355890000", \
                        "0.0180830000, 0.0252040000, 0.0453530000, 0.1030600000, 0.2576760000, 0.6647460000, 1.7355910000", \
                        "0.0218630000, 0.0286170000, 0.0473520000, 0.1035450000, 0.2580740000, 0.6650420000, 1.7355940000", \
                        "0.0252500000, 0.0320420000, 0.0496880000, 0.1042630000, 0.2582270000, 0.6653320000, 1.7356300000", \
                        "0.0318200000, 0.0392600000, 0.0558400000, 0.1066700000, 0.2585900000, 0.6657700000, 1.7360400000", \
                        "0.0373300000, 0.0456000000, 0.0624100000, 0.1099100000, 0.2591900000, 0.6660200000, 1.7363500000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso0n_1") {
        area : 6.2560000000;
        cell_footprint : "sky130_fd_sc_hd__inputiso0n";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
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
            std_cell_main_rail : true;
        }
        pin ("A") {
            clock : "false";
            direction : "input";
            isolation_cell_data_pin : "true";
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP_B") {
            clock : "false";
            direction : "input";
            isolation_cell_enable_pin : "true";
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(SLEEP_B&A)";
            max_capacitance : 0.1430989889;
            max_transition : 1.5104930000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.0751477000, 0.0815637000, 0.0936147000, 0.1164847000, 0.1654417000, 0.2862307000, 0.6001557000", \
                        "0.0798901000, 0.0862761000, 0.0983021000, 0.1211781000, 0.1701391000, 0.2908801000, 0.6048131000", \
                        "0.0926355000, 0.0989925000, 0.1109625000, 0.1338195000, 0.1828045000, 0.3035495000, 0.6173665000", \
                        "0.1246050000, 0.1309130000, 0.1428270000, 0.1657020000, 0.2147700000, 0.3356280000, 0.6495160000", \
                        "0.1901210000, 0.1975060000, 0.2107200000, 0.2348440000, 0.2845770000, 0.4054780000, 0.7193210000", \
                        "0.2972790000, 0.3070220000, 0.3240160000, 0.3521330000, 0.4049370000, 0.5271250000, 0.8409650000", \
                        "0.3923950000, 0.4038950000, 0.4240550000, 0.4565750000, 0.5127550000, 0.6356850000, 0.9502750000", \
                        "0.4742900000, 0.4870300000, 0.5095300000, 0.5457200000, 0.6053800000, 0.7294300000, 1.0436800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.0536446000, 0.0618655000, 0.0798567000, 0.1220057000, 0.2283647000, 0.5041587000, 1.2234467000", \
                        "0.0579451000, 0.0661611000, 0.0841221000, 0.1262661000, 0.2326281000, 0.5084561000, 1.2277411000", \
                        "0.0682645000, 0.0764095000, 0.0942345000, 0.1363115000, 0.2428435000, 0.5187505000, 1.2381125000", \
                        "0.0874580000, 0.0958740000, 0.1140860000, 0.1561750000, 0.2628050000, 0.5389240000, 1.2583780000", \
                        "0.1120250000, 0.1210380000, 0.1396330000, 0.1821810000, 0.2895070000, 0.5657470000, 1.2852410000", \
                        "0.1266800000, 0.1368400000, 0.1563020000, 0.1988920000, 0.3060530000, 0.5830570000, 1.3025580000", \
                        "0.1341370000, 0.1455130000, 0.1661600000, 0.2090630000, 0.3158590000, 0.5933850000, 1.3129350000", \
                        "0.1373550000, 0.1510550000, 0.1748550000, 0.2192250000, 0.3255150000, 0.6024850000, 1.3230450000", \
                        "0.1298900000, 0.1454300000, 0.1722000000, 0.2188600000, 0.3249600000, 0.6014200000, 1.3225500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.0142868000, 0.0183510000, 0.0274160000, 0.0492210000, 0.1063640000, 0.2621070000, 0.6746300000", \
                        "0.0142900000, 0.0183530000, 0.0274210000, 0.0492190000, 0.1063650000, 0.2621150000, 0.6746370000", \
                        "0.0143060000, 0.0183730000, 0.0274530000, 0.0492460000, 0.1063720000, 0.2621160000, 0.6746550000", \
                        "0.0144020000, 0.0185190000, 0.0276230000, 0.0493500000, 0.1063970000, 0.2621160000, 0.6746720000", \
                        "0.0190260000, 0.0230110000, 0.0315360000, 0.0520950000, 0.1074740000, 0.2622450000, 0.6746810000", \
                        "0.0284020000, 0.0333240000, 0.0422670000, 0.0612140000, 0.1135090000, 0.2646990000, 0.6750300000", \
                        "0.0363300000, 0.0422300000, 0.0522800000, 0.0712500000, 0.1201300000, 0.2672500000, 0.6764200000", \
                        "0.0426300000, 0.0492600000, 0.0605200000, 0.0801000000, 0.1268800000, 0.2696900000, 0.6775400000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.0161970000, 0.0242822000, 0.0451486000, 0.1014740000, 0.2514700000, 0.6440600000, 1.6690840000", \
                        "0.0162029000, 0.0242841000, 0.0451570000, 0.1014790000, 0.2514720000, 0.6440680000, 1.6690820000", \
                        "0.0162490000, 0.0243420000, 0.0452090000, 0.1014930000, 0.2514750000, 0.6440780000, 1.6691020000", \
                        "0.0176240000, 0.0257550000, 0.0462350000, 0.1017520000, 0.2514830000, 0.6440860000, 1.6691100000", \
                        "0.0212340000, 0.0285460000, 0.0481440000, 0.1034680000, 0.2524300000, 0.6440860000, 1.6691280000", \
                        "0.0256500000, 0.0325640000, 0.0506860000, 0.1041030000, 0.2532930000, 0.6448830000, 1.6691350000", \
                        "0.0296430000, 0.0367020000, 0.0537050000, 0.1051350000, 0.2533480000, 0.6455010000, 1.6691400000", \
                        "0.0371600000, 0.0449400000, 0.0613400000, 0.1085500000, 0.2536500000, 0.6463000000, 1.6702000000", \
                        "0.0434200000, 0.0521600000, 0.0688400000, 0.1129900000, 0.2544700000, 0.6462000000, 1.6708800000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.0875417000, 0.0940917000, 0.1063217000, 0.1295017000, 0.1787997000, 0.2998707000, 0.6139897000", \
                        "0.0929101000, 0.0994581000, 0.1116941000, 0.1348971000, 0.1842251000, 0.3051941000, 0.6193211000", \
                        "0.1062775000, 0.1128135000, 0.1250315000, 0.1482315000, 0.1975895000, 0.3186095000, 0.6325775000", \
                        "0.1386210000, 0.1451260000, 0.1572940000, 0.1804880000, 0.2299000000, 0.3510080000, 0.6650660000", \
                        "0.2096550000, 0.2168000000, 0.2296860000, 0.2534680000, 0.3031820000, 0.4243730000, 0.7384190000", \
                        "0.3294760000, 0.3390110000, 0.3553480000, 0.3826220000, 0.4349340000, 0.5571450000, 0.8711750000", \
                        "0.4353850000, 0.4468150000, 0.4663750000, 0.4976850000, 0.5528850000, 0.6757150000, 0.9903550000", \
                        "0.5256100000, 0.5385600000, 0.5606300000, 0.5954600000, 0.6537200000, 0.7774700000, 1.0919300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.0568819000, 0.0651025000, 0.0830947000, 0.1252537000, 0.2316227000, 0.5074137000, 1.2266967000", \
                        "0.0610581000, 0.0692781000, 0.0872601000, 0.1294371000, 0.2358151000, 0.5116321000, 1.2309111000", \
                        "0.0697765000, 0.0779545000, 0.0958495000, 0.1379865000, 0.2445125000, 0.5203785000, 1.2397125000", \
                        "0.0868150000, 0.0952260000, 0.1133260000, 0.1554480000, 0.2620520000, 0.5380900000, 1.2574880000", \
                        "0.1115300000, 0.1206570000, 0.1394620000, 0.1820030000, 0.2889190000, 0.5651960000, 1.2846910000", \
                        "0.1275060000, 0.1376320000, 0.1574160000, 0.2003450000, 0.3072490000, 0.5838360000, 1.3034280000", \
                        "0.1364390000, 0.1476220000, 0.1685590000, 0.2120300000, 0.3188300000, 0.5956350000, 1.3152850000", \
                        "0.1426150000, 0.1560650000, 0.1799650000, 0.2252150000, 0.3319550000, 0.6085850000, 1.3286450000", \
                        "0.1376300000, 0.1529000000, 0.1797300000, 0.2273700000, 0.3343200000, 0.6107200000, 1.3310500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.0151760000, 0.0192250000, 0.0282420000, 0.0499390000, 0.1069300000, 0.2624960000, 0.6749090000", \
                        "0.0151860000, 0.0192330000, 0.0282450000, 0.0499400000, 0.1069310000, 0.2625070000, 0.6749220000", \
                        "0.0151880000, 0.0192500000, 0.0282680000, 0.0499610000, 0.1069350000, 0.2625090000, 0.6749470000", \
                        "0.0152600000, 0.0193080000, 0.0283670000, 0.0500330000, 0.1069630000, 0.2625090000, 0.6749450000", \
                        "0.0183260000, 0.0221810000, 0.0306310000, 0.0514270000, 0.1074640000, 0.2625890000, 0.6749710000", \
                        "0.0275030000, 0.0320340000, 0.0404070000, 0.0595290000, 0.1124820000, 0.2644640000, 0.6752200000", \
                        "0.0355500000, 0.0409000000, 0.0501700000, 0.0684100000, 0.1182600000, 0.2667400000, 0.6764600000", \
                        "0.0420100000, 0.0482900000, 0.0581800000, 0.0767100000, 0.1241500000, 0.2689400000, 0.6774500000");
                }
                related_pin : "SLEEP_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.0162037000, 0.0242817000, 0.0451497000, 0.1014760000, 0.2514690000, 0.6440610000, 1.6690860000", \
                        "0.0162088000, 0.0242834000, 0.0451510000, 0.1014750000, 0.2514720000, 0.6440640000, 1.6690870000", \
                        "0.0162420000, 0.0243150000, 0.0451870000, 0.1014840000, 0.2514760000, 0.6440780000, 1.6690950000", \
                        "0.0173420000, 0.0253610000, 0.0458610000, 0.1016500000, 0.2514840000, 0.6440810000, 1.6691250000", \
                        "0.0203100000, 0.0280610000, 0.0478840000, 0.1028190000, 0.2518930000, 0.6440860000, 1.6691030000", \
                        "0.0240090000, 0.0314600000, 0.0503620000, 0.1038010000, 0.2523850000, 0.6443990000, 1.6691390000", \
                        "0.0274610000, 0.0349790000, 0.0531350000, 0.1050300000, 0.2526250000, 0.6447050000, 1.6691500000", \
                        "0.0343300000, 0.0425700000, 0.0601200000, 0.1086200000, 0.2533200000, 0.6452000000, 1.6695700000", \
                        "0.0401400000, 0.0493300000, 0.0672300000, 0.1129900000, 0.2544500000, 0.6453600000, 1.6698800000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
