/* Written by driftaudit from its own ngspice runs: bin/driftaudit characterise -corners {
        tt_025C_1v80 ss_n40C_1v28 ff_n40C_1v95 ss_100C_1v60
        tt_025C_1v80_lv1v20 ss_150C_1v60_lv1v20
    } */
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
        voltage : 1.8000000;
        process : 1.0000000;
        temperature : 25.0000000;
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
    voltage_map("VSS", 0.0000000);
    voltage_map("KAPWR", 1.8000000);
    voltage_map("LOWLVPWR", 1.2000000);
    voltage_map("VGND", 0.0000000);
    voltage_map("VNB", 0.0000000);
    voltage_map("VPB", 1.8000000);
    voltage_map("VPWR", 1.8000000);
    voltage_map("VPWRIN", 1.2000000);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000;
    nom_voltage : 1.8000000;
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
            max_capacitance : 0.4202370;
            max_transition : 1.4997680000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0015360, 0.0047186, 0.0096070, 0.0144955, 0.0295128, 0.0445300, 0.1367960, 0.4202370");
                    values("0.1045457, 0.1056477, 0.1087587, 0.1129727, 0.1167357, 0.1266987, 0.1353237, 0.1787887, 0.2950417", \
                        "0.1099731, 0.1110751, 0.1141911, 0.1184061, 0.1221731, 0.1321471, 0.1407761, 0.1842061, 0.3004081", \
                        "0.1231985, 0.1243075, 0.1274165, 0.1316345, 0.1353975, 0.1453765, 0.1540135, 0.1974685, 0.3136445", \
                        "0.1550510, 0.1561400, 0.1592490, 0.1634700, 0.1672330, 0.1772190, 0.1858640, 0.2293630, 0.3456200", \
                        "0.2274470, 0.2285990, 0.2318560, 0.2362620, 0.2401470, 0.2503740, 0.2591470, 0.3029280, 0.4192500", \
                        "0.3535250, 0.3549970, 0.3591950, 0.3647710, 0.3696850, 0.3822750, 0.3926370, 0.4404850, 0.5585550", \
                        "0.4641250, 0.4658750, 0.4708250, 0.4774550, 0.4833150, 0.4981650, 0.5102950, 0.5632350, 0.6837050", \
                        "0.5575300, 0.5594800, 0.5650300, 0.5724100, 0.5789700, 0.5956700, 0.6092600, 0.6672400, 0.7906400");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0010180, 0.0015360, 0.0031273, 0.0047186, 0.0096070, 0.0144955, 0.0295128, 0.0445300, 0.1367960, 0.4202370");
                    values("0.0806827, 0.0818967, 0.0830907, 0.0866707, 0.0901497, 0.1004597, 0.1104587, 0.1403387, 0.1696477, 0.3461877, 0.8830237", \
                        "0.0855081, 0.0867241, 0.0879191, 0.0915011, 0.0949801, 0.1052811, 0.1152611, 0.1450961, 0.1743961, 0.3509481, 0.8878101", \
                        "0.0968235, 0.0980365, 0.0992295, 0.1027995, 0.1062655, 0.1165205, 0.1264475, 0.1561375, 0.1853375, 0.3619345, 0.8990395", \
                        "0.1214110, 0.1226160, 0.1238090, 0.1273670, 0.1308160, 0.1410010, 0.1508600, 0.1803750, 0.2094680, 0.3860080, 0.9235380", \
                        "0.1573450, 0.1586290, 0.1598840, 0.1636390, 0.1672370, 0.1777250, 0.1877280, 0.2173380, 0.2464000, 0.4227140, 0.9605310", \
                        "0.1989360, 0.2004050, 0.2018800, 0.2061190, 0.2101050, 0.2214530, 0.2319600, 0.2621730, 0.2912790, 0.4674450, 1.0052250", \
                        "0.2199450, 0.2216550, 0.2232950, 0.2281450, 0.2326450, 0.2450950, 0.2563550, 0.2876550, 0.3170650, 0.4931250, 1.0308550", \
                        "0.2272200, 0.2292000, 0.2310500, 0.2365100, 0.2414700, 0.2550300, 0.2670800, 0.2997400, 0.3296500, 0.5057500, 1.0434700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0015360, 0.0047186, 0.0096070, 0.0144955, 0.0295128, 0.0445300, 0.1367960, 0.4202370");
                    values("0.0189350, 0.0198340, 0.0223450, 0.0257120, 0.0287520, 0.0371550, 0.0449270, 0.0902840, 0.2346930", \
                        "0.0189360, 0.0198420, 0.0223500, 0.0257180, 0.0287490, 0.0371540, 0.0449290, 0.0902940, 0.2347070", \
                        "0.0189580, 0.0198500, 0.0223720, 0.0257270, 0.0287740, 0.0371760, 0.0449370, 0.0902980, 0.2347200", \
                        "0.0190430, 0.0199580, 0.0224430, 0.0258290, 0.0288630, 0.0372540, 0.0450110, 0.0903260, 0.2347280", \
                        "0.0212380, 0.0221400, 0.0246040, 0.0279370, 0.0308610, 0.0388970, 0.0463610, 0.0909040, 0.2348290", \
                        "0.0305530, 0.0316660, 0.0348270, 0.0387440, 0.0420760, 0.0504640, 0.0576880, 0.0990580, 0.2376100", \
                        "0.0388900, 0.0402700, 0.0441300, 0.0488300, 0.0527500, 0.0621500, 0.0696300, 0.1092800, 0.2422200", \
                        "0.0457300, 0.0473600, 0.0516700, 0.0569100, 0.0614300, 0.0719700, 0.0801200, 0.1192400, 0.2470000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0010180, 0.0015360, 0.0031273, 0.0047186, 0.0096070, 0.0144955, 0.0295128, 0.0445300, 0.1367960, 0.4202370");
                    values("0.0255961, 0.0268940, 0.0281950, 0.0321980, 0.0362170, 0.0486360, 0.0611400, 0.0998280, 0.1387120, 0.3781690, 1.1138400", \
                        "0.0255970, 0.0268940, 0.0281930, 0.0321980, 0.0362180, 0.0486350, 0.0611400, 0.0998320, 0.1387160, 0.3781810, 1.1138490", \
                        "0.0256020, 0.0268990, 0.0281930, 0.0322020, 0.0362230, 0.0486450, 0.0611510, 0.0998330, 0.1387190, 0.3781920, 1.1138720", \
                        "0.0258910, 0.0271910, 0.0284790, 0.0324550, 0.0364450, 0.0488110, 0.0612650, 0.0998910, 0.1387420, 0.3782040, 1.1139170", \
                        "0.0280110, 0.0292780, 0.0305270, 0.0343850, 0.0382720, 0.0503140, 0.0625100, 0.1006000, 0.1391530, 0.3782210, 1.1139080", \
                        "0.0338630, 0.0350100, 0.0361080, 0.0397110, 0.0433760, 0.0546150, 0.0661610, 0.1027950, 0.1405580, 0.3785550, 1.1140000", \
                        "0.0407500, 0.0419000, 0.0430000, 0.0463800, 0.0498000, 0.0605500, 0.0715300, 0.1064400, 0.1429400, 0.3789100, 1.1141900", \
                        "0.0474500, 0.0484300, 0.0495600, 0.0528900, 0.0561400, 0.0665900, 0.0770600, 0.1106000, 0.1460500, 0.3793800, 1.1143400");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.0878035, 0.1224740, 0.2023925, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0015360, 0.0047186, 0.0096070, 0.0144955, 0.0295128, 0.0445300, 0.0906630, 0.1367960, 0.2785165, 0.4202370");
                    values("0.0097868, 0.0103179, 0.0118710, 0.0141003, 0.0162225, 0.0224929, 0.0286289, 0.0472625, 0.0658079, 0.1227187, 0.1796167", \
                        "0.0132211, 0.0140154, 0.0161436, 0.0188140, 0.0209986, 0.0273457, 0.0335268, 0.0522375, 0.0708221, 0.1277511, 0.1846211", \
                        "0.0168516, 0.0181118, 0.0215001, 0.0257740, 0.0293536, 0.0380425, 0.0448795, 0.0636275, 0.0822435, 0.1392325, 0.1961335", \
                        "0.0185845, 0.0202505, 0.0247345, 0.0304015, 0.0351595, 0.0467015, 0.0557505, 0.0768645, 0.0954605, 0.1524475, 0.2093595", \
                        "0.0191420, 0.0211480, 0.0265410, 0.0333670, 0.0391050, 0.0530380, 0.0639470, 0.0892290, 0.1087650, 0.1656960, 0.2225980", \
                        "0.0181420, 0.0208020, 0.0279410, 0.0369700, 0.0445690, 0.0630550, 0.0775330, 0.1109140, 0.1363300, 0.1963950, 0.2532100", \
                        "0.0153440, 0.0185530, 0.0271610, 0.0380440, 0.0471900, 0.0694650, 0.0869230, 0.1271240, 0.1576110, 0.2271160, 0.2839670", \
                        "0.0053340, 0.0096040, 0.0210350, 0.0354680, 0.0475910, 0.0771030, 0.1002360, 0.1534970, 0.1937660, 0.2848870, 0.3536680", \
                        "-0.0074460, -0.0023020, 0.0114900, 0.0288840, 0.0435050, 0.0790770, 0.1069510, 0.1711370, 0.2196180, 0.3289870, 0.4111270", \
                        "-0.0421710, -0.0353920, -0.0172230, 0.0057860, 0.0251350, 0.0722720, 0.1092350, 0.1943150, 0.2585550, 0.4030250, 0.5109650", \
                        "-0.0807800, -0.0727500, -0.0510400, -0.0234700, -0.0002400, 0.0564700, 0.1010000, 0.2035600, 0.2809900, 0.4549700, 0.5846600");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.0878035, 0.1224740, 0.2023925, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0010180, 0.0015360, 0.0047186, 0.0096070, 0.0144955, 0.0295128, 0.0445300, 0.0906630, 0.1367960, 0.4202370");
                    values("0.0256196, 0.0268130, 0.0279987, 0.0351120, 0.0456050, 0.0557436, 0.0857507, 0.1149537, 0.2031937, 0.2907937, 0.8271547", \
                        "0.0301213, 0.0312225, 0.0323230, 0.0390333, 0.0491827, 0.0591745, 0.0891871, 0.1185721, 0.2073221, 0.2952131, 0.8320991", \
                        "0.0427905, 0.0439955, 0.0450375, 0.0512025, 0.0608495, 0.0705285, 0.1000785, 0.1293445, 0.2182295, 0.3063645, 0.8440735", \
                        "0.0539795, 0.0555135, 0.0569945, 0.0652015, 0.0756505, 0.0850115, 0.1141165, 0.1431695, 0.2318405, 0.3199855, 0.8581045", \
                        "0.0633820, 0.0651990, 0.0669540, 0.0766480, 0.0891410, 0.0998860, 0.1286850, 0.1575480, 0.2459560, 0.3340290, 0.8722740", \
                        "0.0813910, 0.0837490, 0.0860230, 0.0985820, 0.1146970, 0.1284620, 0.1628790, 0.1915650, 0.2793990, 0.3672110, 0.9052790", \
                        "0.0966800, 0.0994590, 0.1021430, 0.1170040, 0.1361150, 0.1524300, 0.1930320, 0.2258110, 0.3134630, 0.4010080, 0.9386510", \
                        "0.1273580, 0.1308330, 0.1342010, 0.1530050, 0.1774800, 0.1985040, 0.2508920, 0.2929630, 0.3931180, 0.4800270, 1.0164080", \
                        "0.1550250, 0.1589870, 0.1628420, 0.1844940, 0.2129570, 0.2376200, 0.2994890, 0.3492860, 0.4673750, 0.5599150, 1.0949150", \
                        "0.2136850, 0.2184850, 0.2231550, 0.2495150, 0.2845650, 0.3153150, 0.3937850, 0.4577250, 0.6097950, 0.7280450, 1.2774650", \
                        "0.2687600, 0.2741900, 0.2794500, 0.3092700, 0.3491600, 0.3843300, 0.4750600, 0.5498900, 0.7293700, 0.8692000, 1.4614300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.0878035, 0.1224740, 0.2023925, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0015360, 0.0047186, 0.0096070, 0.0144955, 0.0295128, 0.0445300, 0.0906630, 0.1367960, 0.2785165, 0.4202370");
                    values("0.0037127, 0.0042262, 0.0059038, 0.0084922, 0.0110801, 0.0190176, 0.0269504, 0.0513119, 0.0756709, 0.1504992, 0.2253290", \
                        "0.0058769, 0.0063920, 0.0077179, 0.0096156, 0.0117644, 0.0190754, 0.0269464, 0.0513087, 0.0756711, 0.1505027, 0.2253360", \
                        "0.0100063, 0.0107539, 0.0127874, 0.0154348, 0.0177427, 0.0236409, 0.0298244, 0.0517270, 0.0756710, 0.1505040, 0.2253380", \
                        "0.0141690, 0.0151540, 0.0177920, 0.0211510, 0.0240230, 0.0313210, 0.0373620, 0.0558760, 0.0773720, 0.1505100, 0.2253410", \
                        "0.0179050, 0.0191060, 0.0222860, 0.0262750, 0.0296540, 0.0381110, 0.0450480, 0.0626210, 0.0819620, 0.1508250, 0.2253470", \
                        "0.0255780, 0.0271930, 0.0314410, 0.0367030, 0.0411010, 0.0518940, 0.0605810, 0.0815660, 0.0985290, 0.1582040, 0.2269400", \
                        "0.0325010, 0.0344550, 0.0395870, 0.0459340, 0.0512160, 0.0640470, 0.0742570, 0.0986390, 0.1179890, 0.1716630, 0.2347210", \
                        "0.0469340, 0.0495180, 0.0563200, 0.0647280, 0.0717080, 0.0885440, 0.1017620, 0.1328150, 0.1571030, 0.2147590, 0.2670440", \
                        "0.0601330, 0.0632280, 0.0714090, 0.0815290, 0.0899230, 0.1101280, 0.1259150, 0.1627210, 0.1912140, 0.2581260, 0.3108540", \
                        "0.0880240, 0.0920900, 0.1028540, 0.1162200, 0.1272970, 0.1539710, 0.1747540, 0.2227080, 0.2594300, 0.3444200, 0.4103700", \
                        "0.1139800, 0.1187600, 0.1315400, 0.1476200, 0.1609800, 0.1930700, 0.2180400, 0.2754400, 0.3191300, 0.4195400, 0.4966600");
                }
                related_pin : "SLEEP";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.0878035, 0.1224740, 0.2023925, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0010180, 0.0015360, 0.0047186, 0.0096070, 0.0144955, 0.0295128, 0.0445300, 0.0906630, 0.1367960, 0.4202370");
                    values("0.0230008, 0.0244148, 0.0258233, 0.0343940, 0.0473810, 0.0602553, 0.0995044, 0.1385827, 0.2584090, 0.3781680, 1.1138390", \
                        "0.0227031, 0.0241277, 0.0255469, 0.0341767, 0.0472368, 0.0601554, 0.0994683, 0.1385712, 0.2584220, 0.3781800, 1.1138490", \
                        "0.0258571, 0.0269329, 0.0280317, 0.0352210, 0.0471090, 0.0598200, 0.0993610, 0.1385320, 0.2584250, 0.3781890, 1.1138700", \
                        "0.0339750, 0.0347260, 0.0354970, 0.0411170, 0.0512320, 0.0622660, 0.0991510, 0.1384270, 0.2584130, 0.3781970, 1.1139010", \
                        "0.0369370, 0.0385660, 0.0401430, 0.0489960, 0.0575660, 0.0673990, 0.1014090, 0.1385100, 0.2584080, 0.3781980, 1.1138980", \
                        "0.0459350, 0.0477690, 0.0495090, 0.0593580, 0.0723980, 0.0837570, 0.1124450, 0.1453040, 0.2583250, 0.3781840, 1.1138990", \
                        "0.0544190, 0.0565100, 0.0584970, 0.0696000, 0.0840160, 0.0965960, 0.1278680, 0.1573390, 0.2622700, 0.3780810, 1.1139010", \
                        "0.0708020, 0.0734580, 0.0759930, 0.0900360, 0.1079360, 0.1232090, 0.1618330, 0.1940460, 0.2848750, 0.3891180, 1.1139420", \
                        "0.0846230, 0.0876620, 0.0906260, 0.1070010, 0.1281690, 0.1461940, 0.1907780, 0.2270120, 0.3178790, 0.4126190, 1.1139600", \
                        "0.1123400, 0.1160200, 0.1196200, 0.1397700, 0.1665100, 0.1896700, 0.2469200, 0.2926200, 0.4017700, 0.4906300, 1.1234900", \
                        "0.1377200, 0.1417200, 0.1456400, 0.1683700, 0.1989000, 0.2257200, 0.2934900, 0.3476000, 0.4749600, 0.5756200, 1.1617500");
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
            max_capacitance : 0.1426316;
            max_transition : 1.5039020000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0009071, 0.0013141, 0.0023840, 0.0034539, 0.0090776, 0.0238581, 0.0627052, 0.1648050");
                    values("0.1350297, 0.1401027, 0.1444487, 0.1538827, 0.1617237, 0.1926277, 0.2515837, 0.3817297, 0.7103067", \
                        "0.1375741, 0.1426131, 0.1469301, 0.1563311, 0.1641281, 0.1949591, 0.2538761, 0.3840851, 0.7126601", \
                        "0.1479315, 0.1529565, 0.1572615, 0.1666335, 0.1744065, 0.2051895, 0.2641035, 0.3941765, 0.7226745", \
                        "0.1764550, 0.1814740, 0.1857760, 0.1951260, 0.2028860, 0.2336250, 0.2925520, 0.4226900, 0.7511440", \
                        "0.2453890, 0.2504310, 0.2547320, 0.2640860, 0.2718370, 0.3026020, 0.3616340, 0.4918780, 0.8204610", \
                        "0.3707150, 0.3769960, 0.3823140, 0.3936950, 0.4027920, 0.4367650, 0.4987250, 0.6311050, 0.9596850", \
                        "0.4807150, 0.4879450, 0.4941250, 0.5073450, 0.5178950, 0.5562550, 0.6212650, 0.7553550, 1.0858750", \
                        "0.5746100, 0.5826000, 0.5893000, 0.6038500, 0.6155200, 0.6578000, 0.7263200, 0.8617900, 1.1929300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0009071, 0.0013141, 0.0023840, 0.0034539, 0.0062657, 0.0090776, 0.0238581, 0.0627052, 0.1648050");
                    values("0.0393237, 0.0430969, 0.0466455, 0.0554518, 0.0638865, 0.0853477, 0.1063917, 0.2156947, 0.5017457, 1.2531267", \
                        "0.0442257, 0.0479771, 0.0514994, 0.0602495, 0.0686581, 0.0901341, 0.1112231, 0.2205811, 0.5066651, 1.2580511", \
                        "0.0551285, 0.0588075, 0.0622715, 0.0709165, 0.0792725, 0.1007385, 0.1218825, 0.2314695, 0.5176895, 1.2691025", \
                        "0.0721190, 0.0759590, 0.0795100, 0.0882420, 0.0966250, 0.1181190, 0.1392410, 0.2490290, 0.5354310, 1.2869580", \
                        "0.0924640, 0.0968170, 0.1006660, 0.1097250, 0.1181560, 0.1395430, 0.1606720, 0.2707160, 0.5573420, 1.3089610", \
                        "0.1033730, 0.1084690, 0.1128030, 0.1225350, 0.1312110, 0.1526480, 0.1736610, 0.2835240, 0.5704480, 1.3220880", \
                        "0.1078040, 0.1135710, 0.1184530, 0.1290190, 0.1380830, 0.1597600, 0.1807190, 0.2903410, 0.5774650, 1.3290650", \
                        "0.1050750, 0.1121150, 0.1180350, 0.1306350, 0.1409150, 0.1637450, 0.1848050, 0.2939750, 0.5808550, 1.3327750", \
                        "0.0920700, 0.1001200, 0.1069100, 0.1212800, 0.1328600, 0.1574300, 0.1789500, 0.2878600, 0.5744400, 1.3266200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0009071, 0.0013141, 0.0023840, 0.0034539, 0.0090776, 0.0238581, 0.0627052, 0.1648050");
                    values("0.0243360, 0.0273040, 0.0298920, 0.0358290, 0.0411140, 0.0654040, 0.1234030, 0.2786920, 0.7052640", \
                        "0.0243410, 0.0273090, 0.0299030, 0.0358290, 0.0411220, 0.0654060, 0.1234190, 0.2787030, 0.7052740", \
                        "0.0243400, 0.0273140, 0.0299100, 0.0358360, 0.0411290, 0.0654150, 0.1234310, 0.2787180, 0.7052940", \
                        "0.0243670, 0.0273350, 0.0299370, 0.0358730, 0.0411780, 0.0654860, 0.1234540, 0.2787170, 0.7052900", \
                        "0.0253640, 0.0282360, 0.0307570, 0.0365740, 0.0417870, 0.0659330, 0.1236740, 0.2787810, 0.7053130", \
                        "0.0357820, 0.0390720, 0.0416990, 0.0475170, 0.0524730, 0.0744910, 0.1302240, 0.2819900, 0.7055900", \
                        "0.0449700, 0.0485500, 0.0516900, 0.0582700, 0.0635300, 0.0848900, 0.1370000, 0.2869100, 0.7082800", \
                        "0.0520900, 0.0561200, 0.0594600, 0.0667400, 0.0725200, 0.0945800, 0.1441100, 0.2898000, 0.7106000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0009071, 0.0013141, 0.0023840, 0.0034539, 0.0062657, 0.0090776, 0.0238581, 0.0627052, 0.1648050");
                    values("0.0131520, 0.0171902, 0.0212765, 0.0321960, 0.0432734, 0.0726477, 0.1021201, 0.2571570, 0.6646040, 1.7354620", \
                        "0.0131599, 0.0171999, 0.0212842, 0.0322052, 0.0432792, 0.0726493, 0.1021220, 0.2571570, 0.6646090, 1.7354640", \
                        "0.0133390, 0.0173440, 0.0213980, 0.0322670, 0.0433130, 0.0726550, 0.1021250, 0.2571620, 0.6646120, 1.7354740", \
                        "0.0149450, 0.0187410, 0.0226430, 0.0332250, 0.0440370, 0.0730130, 0.1023170, 0.2571660, 0.6646240, 1.7354940", \
                        "0.0187990, 0.0222640, 0.0257210, 0.0353460, 0.0455720, 0.0738880, 0.1030210, 0.2576040, 0.6646240, 1.7354950", \
                        "0.0231230, 0.0265160, 0.0297380, 0.0384590, 0.0479400, 0.0750560, 0.1036260, 0.2580210, 0.6649690, 1.7355100", \
                        "0.0268650, 0.0304460, 0.0337200, 0.0419080, 0.0507610, 0.0766160, 0.1045160, 0.2581630, 0.6652540, 1.7354900", \
                        "0.0341800, 0.0382400, 0.0419000, 0.0501900, 0.0580600, 0.0813900, 0.1074700, 0.2586200, 0.6657300, 1.7359400", \
                        "0.0403100, 0.0449600, 0.0489900, 0.0578200, 0.0657300, 0.0872500, 0.1116500, 0.2593400, 0.6659200, 1.7362500");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013141, 0.0034539, 0.0090776, 0.0238581, 0.0627052, 0.1648050");
                    values("0.1465347, 0.1559337, 0.1731617, 0.2040157, 0.2629607, 0.3930977, 0.7216677", \
                        "0.1505501, 0.1599011, 0.1770891, 0.2079211, 0.2668371, 0.3970491, 0.7256171", \
                        "0.1618235, 0.1711535, 0.1883015, 0.2190945, 0.2780185, 0.4080975, 0.7367085", \
                        "0.1876110, 0.1969360, 0.2140700, 0.2448380, 0.3037720, 0.4339210, 0.7624780", \
                        "0.2454870, 0.2549330, 0.2721430, 0.3029910, 0.3620410, 0.4922650, 0.8208710", \
                        "0.3523660, 0.3632010, 0.3827490, 0.4167210, 0.4790850, 0.6114050, 0.9400750", \
                        "0.5393200, 0.5526000, 0.5765100, 0.6167200, 0.6860400, 0.8232900, 1.1538500");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0009071, 0.0013141, 0.0023840, 0.0034539, 0.0062657, 0.0090776, 0.0238581, 0.0627052, 0.1648050");
                    values("0.0421014, 0.0458797, 0.0494272, 0.0582277, 0.0666673, 0.0881767, 0.1092777, 0.2187707, 0.5049787, 1.2564667", \
                        "0.0469621, 0.0507319, 0.0542670, 0.0630331, 0.0714501, 0.0929541, 0.1140751, 0.2235701, 0.5098101, 1.2613011", \
                        "0.0582555, 0.0619585, 0.0654375, 0.0741025, 0.0824645, 0.1039335, 0.1250855, 0.2347555, 0.5210805, 1.2726425", \
                        "0.0774030, 0.0812240, 0.0847690, 0.0934930, 0.1018750, 0.1233320, 0.1444660, 0.2543030, 0.5407860, 1.2924480", \
                        "0.1015060, 0.1057500, 0.1095380, 0.1185250, 0.1269360, 0.1483340, 0.1694790, 0.2795310, 0.5661960, 1.3178810", \
                        "0.1158940, 0.1207580, 0.1249510, 0.1344780, 0.1430810, 0.1644900, 0.1855380, 0.2954770, 0.5824460, 1.3341180", \
                        "0.1233120, 0.1287890, 0.1334380, 0.1436560, 0.1525560, 0.1741370, 0.1951210, 0.3048560, 0.5920150, 1.3437750", \
                        "0.1264650, 0.1331050, 0.1387050, 0.1506550, 0.1605250, 0.1829550, 0.2039850, 0.3133050, 0.6002850, 1.3523450", \
                        "0.1185400, 0.1261400, 0.1325300, 0.1460500, 0.1570200, 0.1808200, 0.2021600, 0.3111900, 0.5979100, 1.3501700");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013141, 0.0034539, 0.0090776, 0.0238581, 0.0627052, 0.1648050");
                    values("0.0243420, 0.0299020, 0.0411130, 0.0653950, 0.1233980, 0.2786910, 0.7052630", \
                        "0.0243470, 0.0299050, 0.0411220, 0.0654050, 0.1234190, 0.2787100, 0.7052670", \
                        "0.0243530, 0.0299110, 0.0411290, 0.0654170, 0.1234260, 0.2787170, 0.7053020", \
                        "0.0243770, 0.0299360, 0.0411710, 0.0654630, 0.1234470, 0.2787200, 0.7053070", \
                        "0.0255200, 0.0308810, 0.0418580, 0.0658950, 0.1236530, 0.2787870, 0.7053240", \
                        "0.0315350, 0.0375100, 0.0491400, 0.0732550, 0.1296950, 0.2816200, 0.7055700", \
                        "0.0439300, 0.0510500, 0.0640300, 0.0887600, 0.1435700, 0.2902200, 0.7091700");
                }
                related_pin : "SLEEP";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0009071, 0.0013141, 0.0023840, 0.0034539, 0.0062657, 0.0090776, 0.0238581, 0.0627052, 0.1648050");
                    values("0.0134127, 0.0174595, 0.0215400, 0.0324356, 0.0434944, 0.0728273, 0.1022818, 0.2572820, 0.6647080, 1.7355440", \
                        "0.0134106, 0.0174548, 0.0215379, 0.0324382, 0.0434948, 0.0728270, 0.1022830, 0.2572830, 0.6647150, 1.7355490", \
                        "0.0134550, 0.0174900, 0.0215680, 0.0324510, 0.0434990, 0.0728240, 0.1022760, 0.2572850, 0.6647200, 1.7355660", \
                        "0.0147790, 0.0186480, 0.0225800, 0.0332080, 0.0440380, 0.0730820, 0.1024060, 0.2572890, 0.6647280, 1.7355890", \
                        "0.0180830, 0.0216350, 0.0252040, 0.0350060, 0.0453530, 0.0738620, 0.1030600, 0.2576760, 0.6647460, 1.7355910", \
                        "0.0218630, 0.0252960, 0.0286170, 0.0376380, 0.0473520, 0.0748190, 0.1035450, 0.2580740, 0.6650420, 1.7355940", \
                        "0.0252500, 0.0287940, 0.0320420, 0.0405460, 0.0496880, 0.0760940, 0.1042630, 0.2582270, 0.6653320, 1.7356300", \
                        "0.0318200, 0.0358100, 0.0392600, 0.0475100, 0.0558400, 0.0799200, 0.1066700, 0.2585900, 0.6657700, 1.7360400", \
                        "0.0373300, 0.0417600, 0.0456000, 0.0541700, 0.0624100, 0.0846900, 0.1099100, 0.2591900, 0.6660200, 1.7363500");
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
            max_capacitance : 0.1430990;
            max_transition : 1.5104930000;
            power_down_function : "(!VPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0009027, 0.0013055, 0.0023570, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values("0.0751477, 0.0785907, 0.0815637, 0.0880917, 0.0936147, 0.1164847, 0.1654417, 0.2862307, 0.6001557", \
                        "0.0798901, 0.0833151, 0.0862761, 0.0927871, 0.0983021, 0.1211781, 0.1701391, 0.2908801, 0.6048131", \
                        "0.0926355, 0.0960475, 0.0989925, 0.1054695, 0.1109625, 0.1338195, 0.1828045, 0.3035495, 0.6173665", \
                        "0.1246050, 0.1279920, 0.1309130, 0.1373500, 0.1428270, 0.1657020, 0.2147700, 0.3356280, 0.6495160", \
                        "0.1901210, 0.1941250, 0.1975060, 0.2047380, 0.2107200, 0.2348440, 0.2845770, 0.4054780, 0.7193210", \
                        "0.2972790, 0.3025590, 0.3070220, 0.3164370, 0.3240160, 0.3521330, 0.4049370, 0.5271250, 0.8409650", \
                        "0.3923950, 0.3986350, 0.4038950, 0.4150650, 0.4240550, 0.4565750, 0.5127550, 0.6356850, 0.9502750", \
                        "0.4742900, 0.4811500, 0.4870300, 0.4995200, 0.5095300, 0.5457200, 0.6053800, 0.7294300, 1.0436800");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0009027, 0.0013055, 0.0023570, 0.0034085, 0.0061539, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values("0.0536446, 0.0579431, 0.0618655, 0.0711942, 0.0798567, 0.1012597, 0.1220057, 0.2283647, 0.5041587, 1.2234467", \
                        "0.0579451, 0.0622421, 0.0661611, 0.0754741, 0.0841221, 0.1055121, 0.1262661, 0.2326281, 0.5084561, 1.2277411", \
                        "0.0682645, 0.0725255, 0.0764095, 0.0856435, 0.0942345, 0.1155555, 0.1363115, 0.2428435, 0.5187505, 1.2381125", \
                        "0.0874580, 0.0918700, 0.0958740, 0.1053670, 0.1140860, 0.1354400, 0.1561750, 0.2628050, 0.5389240, 1.2583780", \
                        "0.1120250, 0.1168110, 0.1210380, 0.1307860, 0.1396330, 0.1612470, 0.1821810, 0.2895070, 0.5657470, 1.2852410", \
                        "0.1266800, 0.1321660, 0.1368400, 0.1471950, 0.1563020, 0.1780550, 0.1988920, 0.3060530, 0.5830570, 1.3025580", \
                        "0.1341370, 0.1403120, 0.1455130, 0.1566680, 0.1661600, 0.1882260, 0.2090630, 0.3158590, 0.5933850, 1.3129350", \
                        "0.1373550, 0.1448250, 0.1510550, 0.1641850, 0.1748550, 0.1981550, 0.2192250, 0.3255150, 0.6024850, 1.3230450", \
                        "0.1298900, 0.1383600, 0.1454300, 0.1602800, 0.1722000, 0.1972300, 0.2188600, 0.3249600, 0.6014200, 1.3225500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0009027, 0.0013055, 0.0023570, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values("0.0142868, 0.0164126, 0.0183510, 0.0230100, 0.0274160, 0.0492210, 0.1063640, 0.2621070, 0.6746300", \
                        "0.0142900, 0.0164140, 0.0183530, 0.0230170, 0.0274210, 0.0492190, 0.1063650, 0.2621150, 0.6746370", \
                        "0.0143060, 0.0164390, 0.0183730, 0.0230490, 0.0274530, 0.0492460, 0.1063720, 0.2621160, 0.6746550", \
                        "0.0144020, 0.0165660, 0.0185190, 0.0232180, 0.0276230, 0.0493500, 0.1063970, 0.2621160, 0.6746720", \
                        "0.0190260, 0.0211720, 0.0230110, 0.0274030, 0.0315360, 0.0520950, 0.1074740, 0.2622450, 0.6746810", \
                        "0.0284020, 0.0310560, 0.0333240, 0.0382040, 0.0422670, 0.0612140, 0.1135090, 0.2646990, 0.6750300", \
                        "0.0363300, 0.0395000, 0.0422300, 0.0478400, 0.0522800, 0.0712500, 0.1201300, 0.2672500, 0.6764200", \
                        "0.0426300, 0.0461600, 0.0492600, 0.0555300, 0.0605200, 0.0801000, 0.1268800, 0.2696900, 0.6775400");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0009027, 0.0013055, 0.0023570, 0.0034085, 0.0061539, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values("0.0161970, 0.0202802, 0.0242822, 0.0346613, 0.0451486, 0.0730784, 0.1014740, 0.2514700, 0.6440600, 1.6690840", \
                        "0.0162029, 0.0202872, 0.0242841, 0.0346689, 0.0451570, 0.0730840, 0.1014790, 0.2514720, 0.6440680, 1.6690820", \
                        "0.0162490, 0.0203400, 0.0243420, 0.0347270, 0.0452090, 0.0731130, 0.1014930, 0.2514750, 0.6440780, 1.6691020", \
                        "0.0176240, 0.0217280, 0.0257550, 0.0359810, 0.0462350, 0.0736700, 0.1017520, 0.2514830, 0.6440860, 1.6691100", \
                        "0.0212340, 0.0248750, 0.0285460, 0.0381850, 0.0481440, 0.0753230, 0.1034680, 0.2524300, 0.6440860, 1.6691280", \
                        "0.0256500, 0.0292050, 0.0325640, 0.0414310, 0.0506860, 0.0766590, 0.1041030, 0.2532930, 0.6448830, 1.6691350", \
                        "0.0296430, 0.0333240, 0.0367020, 0.0450240, 0.0537050, 0.0784670, 0.1051350, 0.2533480, 0.6455010, 1.6691400", \
                        "0.0371600, 0.0414200, 0.0449400, 0.0534500, 0.0613400, 0.0836700, 0.1085500, 0.2536500, 0.6463000, 1.6702000", \
                        "0.0434200, 0.0481400, 0.0521600, 0.0610900, 0.0688400, 0.0897100, 0.1129900, 0.2544700, 0.6462000, 1.6708800");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0009027, 0.0013055, 0.0023570, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values("0.0875417, 0.0910627, 0.0940917, 0.1007187, 0.1063217, 0.1295017, 0.1787997, 0.2998707, 0.6139897", \
                        "0.0929101, 0.0964301, 0.0994581, 0.1060881, 0.1116941, 0.1348971, 0.1842251, 0.3051941, 0.6193211", \
                        "0.1062775, 0.1097935, 0.1128135, 0.1194305, 0.1250315, 0.1482315, 0.1975895, 0.3186095, 0.6325775", \
                        "0.1386210, 0.1421240, 0.1451260, 0.1517160, 0.1572940, 0.1804880, 0.2299000, 0.3510080, 0.6650660", \
                        "0.2096550, 0.2135340, 0.2168000, 0.2238330, 0.2296860, 0.2534680, 0.3031820, 0.4243730, 0.7384190", \
                        "0.3294760, 0.3346680, 0.3390110, 0.3480840, 0.3553480, 0.3826220, 0.4349340, 0.5571450, 0.8711750", \
                        "0.4353850, 0.4415750, 0.4468150, 0.4577550, 0.4663750, 0.4976850, 0.5528850, 0.6757150, 0.9903550", \
                        "0.5256100, 0.5326300, 0.5385600, 0.5508800, 0.5606300, 0.5954600, 0.6537200, 0.7774700, 1.0919300");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0009027, 0.0013055, 0.0023570, 0.0034085, 0.0061539, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values("0.0568819, 0.0611802, 0.0651025, 0.0744297, 0.0830947, 0.1045007, 0.1252537, 0.2316227, 0.5074137, 1.2266967", \
                        "0.0610581, 0.0653571, 0.0692781, 0.0786011, 0.0872601, 0.1086711, 0.1294371, 0.2358151, 0.5116321, 1.2309111", \
                        "0.0697765, 0.0740545, 0.0779545, 0.0872275, 0.0958495, 0.1172185, 0.1379865, 0.2445125, 0.5203785, 1.2397125", \
                        "0.0868150, 0.0912310, 0.0952260, 0.1046450, 0.1133260, 0.1346920, 0.1554480, 0.2620520, 0.5380900, 1.2574880", \
                        "0.1115300, 0.1163670, 0.1206570, 0.1305340, 0.1394620, 0.1611270, 0.1820030, 0.2889190, 0.5651960, 1.2846910", \
                        "0.1275060, 0.1329410, 0.1376320, 0.1481500, 0.1574160, 0.1794180, 0.2003450, 0.3072490, 0.5838360, 1.3034280", \
                        "0.1364390, 0.1424660, 0.1476220, 0.1588830, 0.1685590, 0.1910080, 0.2120300, 0.3188300, 0.5956350, 1.3152850", \
                        "0.1426150, 0.1498850, 0.1560650, 0.1691750, 0.1799650, 0.2037650, 0.2252150, 0.3319550, 0.6085850, 1.3286450", \
                        "0.1376300, 0.1458900, 0.1529000, 0.1677400, 0.1797300, 0.2052600, 0.2273700, 0.3343200, 0.6107200, 1.3310500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0009027, 0.0013055, 0.0023570, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values("0.0151760, 0.0172960, 0.0192250, 0.0238620, 0.0282420, 0.0499390, 0.1069300, 0.2624960, 0.6749090", \
                        "0.0151860, 0.0173050, 0.0192330, 0.0238730, 0.0282450, 0.0499400, 0.1069310, 0.2625070, 0.6749220", \
                        "0.0151880, 0.0173170, 0.0192500, 0.0238850, 0.0282680, 0.0499610, 0.1069350, 0.2625090, 0.6749470", \
                        "0.0152600, 0.0173700, 0.0193080, 0.0239820, 0.0283670, 0.0500330, 0.1069630, 0.2625090, 0.6749450", \
                        "0.0183260, 0.0203640, 0.0221810, 0.0265350, 0.0306310, 0.0514270, 0.1074640, 0.2625890, 0.6749710", \
                        "0.0275030, 0.0299550, 0.0320340, 0.0364950, 0.0404070, 0.0595290, 0.1124820, 0.2644640, 0.6752200", \
                        "0.0355500, 0.0386100, 0.0409000, 0.0460300, 0.0501700, 0.0684100, 0.1182600, 0.2667400, 0.6764600", \
                        "0.0420100, 0.0453600, 0.0482900, 0.0538500, 0.0581800, 0.0767100, 0.1241500, 0.2689400, 0.6774500");
                }
                related_pin : "SLEEP_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
                    index_2("0.0005000, 0.0009027, 0.0013055, 0.0023570, 0.0034085, 0.0061539, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values("0.0162037, 0.0202846, 0.0242817, 0.0346655, 0.0451497, 0.0730800, 0.1014760, 0.2514690, 0.6440610, 1.6690860", \
                        "0.0162088, 0.0202882, 0.0242834, 0.0346660, 0.0451510, 0.0730830, 0.1014750, 0.2514720, 0.6440640, 1.6690870", \
                        "0.0162420, 0.0203200, 0.0243150, 0.0347020, 0.0451870, 0.0730990, 0.1014840, 0.2514760, 0.6440780, 1.6690950", \
                        "0.0173420, 0.0213790, 0.0253610, 0.0355650, 0.0458610, 0.0734450, 0.1016500, 0.2514840, 0.6440810, 1.6691250", \
                        "0.0203100, 0.0242100, 0.0280610, 0.0378990, 0.0478840, 0.0749010, 0.1028190, 0.2518930, 0.6440860, 1.6691030", \
                        "0.0240090, 0.0278530, 0.0314600, 0.0408630, 0.0503620, 0.0764830, 0.1038010, 0.2523850, 0.6443990, 1.6691390", \
                        "0.0274610, 0.0314160, 0.0349790, 0.0440240, 0.0531350, 0.0782920, 0.1050300, 0.2526250, 0.6447050, 1.6691500", \
                        "0.0343300, 0.0387000, 0.0425700, 0.0515600, 0.0601200, 0.0833900, 0.1086200, 0.2533200, 0.6452000, 1.6695700", \
                        "0.0401400, 0.0452000, 0.0493300, 0.0587000, 0.0672300, 0.0890400, 0.1129900, 0.2544500, 0.6453600, 1.6698800");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
