library ("egret_sc__mux2_1__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("del_1_8_8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);

    cell ("egret_sc__mux2_1") {
        leakage_power () {
            value : 0.3968154000;
            when : "A0&A1&S";
        }
        leakage_power () {
            value : 0.3824856000;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.3875076000;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.3825054000;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.4051962000;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.2030598000;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.3824244000;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.1979748000;
            when : "!A0&!A1&!S";
        }
        area : 9.8532000000;
        cell_leakage_power : 0.3422461500;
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
        }
        pin ("A0") {
            capacitance : 0.0020589056;
            direction : "input";
            fall_capacitance : 0.0020573944;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020604167;
        }
        pin ("A1") {
            capacitance : 0.0020743556;
            direction : "input";
            fall_capacitance : 0.0020727389;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020759722;
        }
        pin ("S") {
            capacitance : 0.0038758000;
            direction : "input";
            fall_capacitance : 0.0038618722;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0038897278;
        }
        pin ("X") {
            direction : "output";
            function : "((A0&!S) | (A1&S))";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0167742959, 0.0158869505, 0.0140174339, 0.0099818997, 0.0012898034, -0.0175352950, -0.0577844134, -0.1437408908", \
                    "0.0166544843, 0.0157659509, 0.0138944004, 0.0098599101, 0.0011675438, -0.0176579326, -0.0579096970, -0.1438785944", \
                    "0.0164868791, 0.0155942237, 0.0137217551, 0.0096840969, 0.0009930086, -0.0178327918, -0.0580827382, -0.1440496916", \
                    "0.0163333963, 0.0154390849, 0.0135592364, 0.0095144141, 0.0008175478, -0.0180058766, -0.0582534650, -0.1442146584", \
                    "0.0163058620, 0.0154015247, 0.0135105521, 0.0094547858, 0.0007463455, -0.0180732449, -0.0583088453, -0.1442637207", \
                    "0.0166439301, 0.0157111347, 0.0137885182, 0.0096973099, 0.0009768096, -0.0178396488, -0.0580430652, -0.1439807686", \
                    "0.0177629352, 0.0167838978, 0.0148035013, 0.0106463230, 0.0018711567, -0.0169514397, -0.0571784181, -0.1431030355", \
                    "0.0203557556, 0.0193331582, 0.0172640217, 0.0130215234, 0.0041729171, -0.0147072793, -0.0549356977, -0.1408257551");
                }
                related_pin : "A0";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0057289037, 0.0067157570, 0.0087786141, 0.0131179247, 0.0221318314, 0.0411920802, 0.0815761716, 0.1676352651", \
                    "0.0057021310, 0.0066880843, 0.0087483135, 0.0130846180, 0.0221014047, 0.0411661535, 0.0815560049, 0.1675830584", \
                    "0.0056446974, 0.0066257367, 0.0086745538, 0.0129956844, 0.0220115711, 0.0410890998, 0.0814901113, 0.1675524448", \
                    "0.0055374795, 0.0065027868, 0.0085270520, 0.0128235765, 0.0218356832, 0.0409391320, 0.0813693034, 0.1674426169", \
                    "0.0054704265, 0.0064138458, 0.0084084650, 0.0126600795, 0.0216484263, 0.0407592550, 0.0812218264, 0.1673147599", \
                    "0.0056529199, 0.0065750812, 0.0085332503, 0.0127506829, 0.0216852096, 0.0408430183, 0.0812569898, 0.1673758433", \
                    "0.0065228548, 0.0074212201, 0.0093370353, 0.0134915038, 0.0223851705, 0.0414554993, 0.0819376907, 0.1680524042", \
                    "0.0090144119, 0.0099017612, 0.0117567903, 0.0158517149, 0.0246157816, 0.0435678503, 0.0840381618, 0.1700121153");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0198539507, 0.0189918976, 0.0171561878, 0.0131690385, 0.0045445611, -0.0142050990, -0.0543757063, -0.1402485128", \
                    "0.0197612439, 0.0188964908, 0.0170570011, 0.0130693117, 0.0044432143, -0.0143033858, -0.0544788531, -0.1403700196", \
                    "0.0196197501, 0.0187474370, 0.0169057872, 0.0129110779, 0.0042864205, -0.0144607196, -0.0546298869, -0.1405165534", \
                    "0.0194661819, 0.0185864888, 0.0167351190, 0.0127312296, 0.0040973923, -0.0146475878, -0.0548153152, -0.1406985617", \
                    "0.0193538042, 0.0184622310, 0.0165917813, 0.0125785319, 0.0039331745, -0.0148195456, -0.0549816929, -0.1408663794", \
                    "0.0193884260, 0.0184729128, 0.0165677231, 0.0125116337, 0.0038371163, -0.0149285637, -0.0550844111, -0.1409599176", \
                    "0.0198731038, 0.0189082706, 0.0169521409, 0.0128260315, 0.0040823941, -0.0147079459, -0.0548979933, -0.1407313798", \
                    "0.0215979084, 0.0205932953, 0.0185361855, 0.0143209761, 0.0055042588, -0.0133697813, -0.0536005086, -0.1395138151");
                }
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0078417892, 0.0088184893, 0.0108659899, 0.0152057269, 0.0242739819, 0.0434321255, 0.0839081434, 0.1700794427", \
                    "0.0077807083, 0.0087574803, 0.0108049809, 0.0151441599, 0.0242122350, 0.0433716385, 0.0838615164, 0.1699696358", \
                    "0.0077019981, 0.0086772582, 0.0107231928, 0.0150564858, 0.0241195208, 0.0432801844, 0.0837742023, 0.1699030217", \
                    "0.0076077932, 0.0085807313, 0.0106155779, 0.0149272169, 0.0239718919, 0.0431377755, 0.0836476334, 0.1697967927", \
                    "0.0075560381, 0.0085091042, 0.0105158887, 0.0147901778, 0.0237993928, 0.0429577164, 0.0834889943, 0.1696581336", \
                    "0.0077072071, 0.0086413011, 0.0106147317, 0.0148458567, 0.0238278917, 0.0429253753, 0.0834559332, 0.1696454126", \
                    "0.0084456071, 0.0093514051, 0.0112828597, 0.0154538287, 0.0243705237, 0.0434213873, 0.0837674452, 0.1700807646", \
                    "0.0106091858, 0.0114868139, 0.0133515424, 0.0174608615, 0.0262551565, 0.0452514801, 0.0854186180, 0.1717578573");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0281002199, 0.0272333225, 0.0253897259, 0.0213904077, 0.0127565414, -0.0059969350, -0.0461715334, -0.1320075908", \
                    "0.0278613563, 0.0269917589, 0.0251447424, 0.0211454241, 0.0125099378, -0.0062388586, -0.0464201170, -0.1322999144", \
                    "0.0276658691, 0.0267890717, 0.0249406151, 0.0209349969, 0.0123022106, -0.0064464058, -0.0466159642, -0.1325153816", \
                    "0.0275947543, 0.0267121969, 0.0248560004, 0.0208374221, 0.0122001358, -0.0065461406, -0.0467128190, -0.1326041364", \
                    "0.0277581640, 0.0268657067, 0.0249933101, 0.0209768918, 0.0123354655, -0.0064205309, -0.0465819893, -0.1324675467", \
                    "0.0284370621, 0.0275228247, 0.0256178482, 0.0215596699, 0.0128849436, -0.0058656528, -0.0459954312, -0.1318674886", \
                    "0.0304079352, 0.0294443778, 0.0274911613, 0.0233653030, 0.0146250567, -0.0041602797, -0.0443584581, -0.1302753355", \
                    "0.0355205756, 0.0345202982, 0.0324657417, 0.0282551034, 0.0194442971, 0.0005650007, -0.0396736777, -0.1254798551");
                }
                related_pin : "S";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0080591703, 0.0090301096, 0.0110718847, 0.0154152365, 0.0245031046, 0.0436864335, 0.0841761001, 0.1703511127", \
                    "0.0079074232, 0.0088782905, 0.0109202096, 0.0152636694, 0.0243520775, 0.0435350464, 0.0840457730, 0.1701243056", \
                    "0.0077090487, 0.0086809241, 0.0107234731, 0.0150652949, 0.0241504631, 0.0433348720, 0.0838412786, 0.1699658912", \
                    "0.0075394952, 0.0085132426, 0.0105468276, 0.0148949854, 0.0239499136, 0.0431354024, 0.0836551290, 0.1698236617", \
                    "0.0074995828, 0.0084588762, 0.0104756493, 0.0147615450, 0.0238337532, 0.0430181621, 0.0835533687, 0.1697210013", \
                    "0.0079404772, 0.0088837326, 0.0108684657, 0.0151226815, 0.0241342296, 0.0433621985, 0.0836898651, 0.1698774777", \
                    "0.0096712660, 0.0105944154, 0.0125457584, 0.0167478282, 0.0257051964, 0.0448325452, 0.0852662318, 0.1715278244", \
                    "0.0145023260, 0.0153909874, 0.0173240064, 0.0214525102, 0.0303204184, 0.0493669473, 0.0898263739, 0.1759445065");
                }
                when : "!A0&A1";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0133441607, 0.0124607416, 0.0105926858, 0.0065589345, -0.0021342309, -0.0209632170, -0.0612397723, -0.1471455548", \
                    "0.0132242199, 0.0123395408, 0.0104705671, 0.0064369237, -0.0022556477, -0.0210826178, -0.0613384371, -0.1473779776", \
                    "0.0130138401, 0.0121279010, 0.0102576132, 0.0062224219, -0.0024697535, -0.0212954096, -0.0615514809, -0.1474929034", \
                    "0.0128172159, 0.0119259488, 0.0100511790, 0.0060283356, -0.0026693117, -0.0214966598, -0.0617460352, -0.1477143677", \
                    "0.0127623122, 0.0118635210, 0.0099835673, 0.0059434439, -0.0027252055, -0.0215362996, -0.0617867009, -0.1477482834", \
                    "0.0131079740, 0.0122008848, 0.0103174571, 0.0062654357, -0.0024080377, -0.0211733757, -0.0615712871, -0.1475348496", \
                    "0.0143822578, 0.0134744846, 0.0115887709, 0.0075303415, -0.0011617979, -0.0199752319, -0.0602132133, -0.1459258738", \
                    "0.0177412284, 0.0168075353, 0.0148897455, 0.0108147561, 0.0021040588, -0.0166996013, -0.0569011686, -0.1434306151");
                }
                related_pin : "S";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0193944137, 0.0203662010, 0.0224098521, 0.0267297047, 0.0357536914, 0.0548425601, 0.0952558114, 0.1813530648", \
                    "0.0192394270, 0.0202099543, 0.0222509054, 0.0265716580, 0.0355945647, 0.0546863134, 0.0950948848, 0.1811730581", \
                    "0.0191233133, 0.0200893406, 0.0221308318, 0.0264481643, 0.0354743111, 0.0545674998, 0.0949841711, 0.1810344445", \
                    "0.0191123055, 0.0200803128, 0.0221200039, 0.0264310365, 0.0354537632, 0.0545523519, 0.0949728033, 0.1810344166", \
                    "0.0192818085, 0.0202512558, 0.0222862669, 0.0266050395, 0.0356419862, 0.0547735149, 0.0952056663, 0.1812683596", \
                    "0.0198342918, 0.0208019391, 0.0228266903, 0.0271271028, 0.0361375895, 0.0551956783, 0.0956159496, 0.1816858429", \
                    "0.0212378728, 0.0221961601, 0.0242326112, 0.0285238438, 0.0375381105, 0.0565252792, 0.0969212505, 0.1829780039", \
                    "0.0245036638, 0.0254497111, 0.0274843622, 0.0317606548, 0.0406849215, 0.0597242902, 0.1001470816, 0.1862481149");
                }
                when : "A0&!A1";
            }
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.1530980000, 0.1596890000, 0.1713720000, 0.1913530000, 0.2245660000, 0.2818960000, 0.3874360000, 0.5996190000", \
                    "0.1554360000, 0.1620210000, 0.1737010000, 0.1936830000, 0.2269000000, 0.2842450000, 0.3898260000, 0.6018790000", \
                    "0.1611150000, 0.1676860000, 0.1793600000, 0.1993270000, 0.2325440000, 0.2898890000, 0.3954980000, 0.6076790000", \
                    "0.1748140000, 0.1813800000, 0.1930190000, 0.2129530000, 0.2461660000, 0.3035110000, 0.4091230000, 0.6213590000", \
                    "0.2063000000, 0.2128290000, 0.2244170000, 0.2442980000, 0.2775130000, 0.3349220000, 0.4405500000, 0.6527890000", \
                    "0.2703580000, 0.2771180000, 0.2889590000, 0.3092460000, 0.3427660000, 0.4004650000, 0.5062820000, 0.7184920000", \
                    "0.3624740000, 0.3702520000, 0.3837230000, 0.4060390000, 0.4419960000, 0.5022220000, 0.6110660000, 0.8248280000", \
                    "0.4897900000, 0.4992960000, 0.5155120000, 0.5419270000, 0.5827860000, 0.6471220000, 0.7585360000, 0.9753310000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0787190000, 0.0862188000, 0.1002750000, 0.1270370000, 0.1794160000, 0.2881260000, 0.5179860000, 1.0076900000", \
                    "0.0823822000, 0.0898777000, 0.1039210000, 0.1306660000, 0.1830620000, 0.2918100000, 0.5217300000, 1.0114200000", \
                    "0.0899201000, 0.0973933000, 0.1113750000, 0.1380360000, 0.1904240000, 0.2992370000, 0.5292410000, 1.0191000000", \
                    "0.1051640000, 0.1125500000, 0.1264110000, 0.1529780000, 0.2053220000, 0.3142460000, 0.5443880000, 1.0343600000", \
                    "0.1299810000, 0.1376620000, 0.1519160000, 0.1786900000, 0.2311240000, 0.3401230000, 0.5704060000, 1.0604800000", \
                    "0.1613110000, 0.1697860000, 0.1848890000, 0.2125320000, 0.2656670000, 0.3752470000, 0.6058190000, 1.0959600000", \
                    "0.1951700000, 0.2055070000, 0.2231030000, 0.2529680000, 0.3070360000, 0.4167650000, 0.6482660000, 1.1381000000", \
                    "0.2214310000, 0.2342500000, 0.2564110000, 0.2922580000, 0.3504270000, 0.4610590000, 0.6922110000, 1.1834100000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0318411000, 0.0362322000, 0.0444698000, 0.0598925000, 0.0890037000, 0.1472740000, 0.2711770000, 0.5450890000", \
                    "0.0318531000, 0.0362424000, 0.0444807000, 0.0599056000, 0.0890124000, 0.1472730000, 0.2711750000, 0.5451060000", \
                    "0.0319194000, 0.0363251000, 0.0445312000, 0.0599776000, 0.0890527000, 0.1472950000, 0.2711750000, 0.5450970000", \
                    "0.0319560000, 0.0363002000, 0.0446843000, 0.0602501000, 0.0891791000, 0.1474080000, 0.2712060000, 0.5451060000", \
                    "0.0318290000, 0.0362655000, 0.0445528000, 0.0602458000, 0.0896642000, 0.1478680000, 0.2713890000, 0.5451630000", \
                    "0.0345149000, 0.0387588000, 0.0469052000, 0.0620437000, 0.0907817000, 0.1491850000, 0.2723450000, 0.5455510000", \
                    "0.0434605000, 0.0477263000, 0.0556983000, 0.0704198000, 0.0982857000, 0.1555930000, 0.2786860000, 0.5487330000", \
                    "0.0577779000, 0.0613977000, 0.0704285000, 0.0857554000, 0.1131120000, 0.1662980000, 0.2867640000, 0.5550460000");
                }
                related_pin : "A0";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0335188000, 0.0408505000, 0.0562801000, 0.0899208000, 0.1635390000, 0.3249820000, 0.6716160000, 1.4117800000", \
                    "0.0335370000, 0.0408584000, 0.0563033000, 0.0899306000, 0.1635430000, 0.3249810000, 0.6716150000, 1.4117700000", \
                    "0.0335722000, 0.0409307000, 0.0563620000, 0.0899800000, 0.1635600000, 0.3249870000, 0.6716130000, 1.4117800000", \
                    "0.0338082000, 0.0411139000, 0.0565456000, 0.0901428000, 0.1636490000, 0.3250040000, 0.6716140000, 1.4117800000", \
                    "0.0367349000, 0.0439162000, 0.0586803000, 0.0914423000, 0.1640760000, 0.3251050000, 0.6716680000, 1.4117800000", \
                    "0.0433270000, 0.0495834000, 0.0634913000, 0.0948685000, 0.1665430000, 0.3263900000, 0.6717190000, 1.4117900000", \
                    "0.0546294000, 0.0613879000, 0.0740524000, 0.1024620000, 0.1701950000, 0.3277860000, 0.6735100000, 1.4126100000", \
                    "0.0718979000, 0.0797832000, 0.0939716000, 0.1204020000, 0.1816710000, 0.3321380000, 0.6744910000, 1.4138300000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.1819540000, 0.1888250000, 0.2009630000, 0.2216100000, 0.2556600000, 0.3139070000, 0.4203450000, 0.6333010000", \
                    "0.1851650000, 0.1920290000, 0.2041620000, 0.2248070000, 0.2588620000, 0.3171290000, 0.4236180000, 0.6365110000", \
                    "0.1918630000, 0.1987120000, 0.2108530000, 0.2315130000, 0.2656010000, 0.3239170000, 0.4304840000, 0.6435320000", \
                    "0.2054260000, 0.2122720000, 0.2244060000, 0.2451010000, 0.2792530000, 0.3376800000, 0.4443640000, 0.6576050000", \
                    "0.2323310000, 0.2391640000, 0.2512450000, 0.2718980000, 0.3060840000, 0.3646120000, 0.4714000000, 0.6847530000", \
                    "0.2833990000, 0.2904140000, 0.3028120000, 0.3237720000, 0.3582810000, 0.4170330000, 0.5239750000, 0.7373150000", \
                    "0.3613830000, 0.3690490000, 0.3825830000, 0.4054850000, 0.4427970000, 0.5046860000, 0.6145130000, 0.8289780000", \
                    "0.4778790000, 0.4866340000, 0.5022230000, 0.5285310000, 0.5699460000, 0.6369930000, 0.7512500000, 0.9686690000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0923368000, 0.1001160000, 0.1146050000, 0.1420460000, 0.1953840000, 0.3050630000, 0.5356740000, 1.0259700000", \
                    "0.0957841000, 0.1035640000, 0.1180520000, 0.1454880000, 0.1988250000, 0.3085220000, 0.5391840000, 1.0294300000", \
                    "0.1031160000, 0.1108940000, 0.1253670000, 0.1527640000, 0.2060690000, 0.3157670000, 0.5464780000, 1.0368700000", \
                    "0.1187020000, 0.1264190000, 0.1407940000, 0.1680680000, 0.2212580000, 0.3309500000, 0.5617330000, 1.0522300000", \
                    "0.1482920000, 0.1560490000, 0.1703720000, 0.1974950000, 0.2505770000, 0.3602050000, 0.5910370000, 1.0816500000", \
                    "0.1888020000, 0.1971070000, 0.2120960000, 0.2398170000, 0.2933250000, 0.4032920000, 0.6343270000, 1.1249400000", \
                    "0.2366860000, 0.2464460000, 0.2632990000, 0.2924970000, 0.3464550000, 0.4564790000, 0.6884210000, 1.1789700000", \
                    "0.2836100000, 0.2956730000, 0.3163570000, 0.3499320000, 0.4065060000, 0.5167680000, 0.7481450000, 1.2384800000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0322850000, 0.0366828000, 0.0449282000, 0.0603387000, 0.0894084000, 0.1476100000, 0.2714090000, 0.5452050000", \
                    "0.0323096000, 0.0367033000, 0.0449408000, 0.0603567000, 0.0894156000, 0.1476110000, 0.2714080000, 0.5451900000", \
                    "0.0323723000, 0.0367940000, 0.0449968000, 0.0604086000, 0.0894507000, 0.1476350000, 0.2713990000, 0.5452060000", \
                    "0.0323285000, 0.0368379000, 0.0450970000, 0.0605476000, 0.0896352000, 0.1477400000, 0.2714450000, 0.5451870000", \
                    "0.0324194000, 0.0368568000, 0.0451549000, 0.0606636000, 0.0898863000, 0.1482400000, 0.2716120000, 0.5452730000", \
                    "0.0345888000, 0.0390034000, 0.0473091000, 0.0626010000, 0.0913658000, 0.1496300000, 0.2724660000, 0.5454210000", \
                    "0.0406253000, 0.0451681000, 0.0541270000, 0.0701926000, 0.0992961000, 0.1565120000, 0.2785450000, 0.5479690000", \
                    "0.0516332000, 0.0565444000, 0.0662781000, 0.0830017000, 0.1128860000, 0.1700410000, 0.2905030000, 0.5551770000");
                }
                related_pin : "A1";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0357714000, 0.0432051000, 0.0587142000, 0.0922796000, 0.1655660000, 0.3264790000, 0.6726570000, 1.4126000000", \
                    "0.0357825000, 0.0432113000, 0.0587115000, 0.0922710000, 0.1655630000, 0.3264760000, 0.6726560000, 1.4126000000", \
                    "0.0358142000, 0.0432407000, 0.0587373000, 0.0922739000, 0.1655600000, 0.3264780000, 0.6726550000, 1.4126000000", \
                    "0.0355641000, 0.0430499000, 0.0586179000, 0.0923024000, 0.1655430000, 0.3264770000, 0.6726580000, 1.4126000000", \
                    "0.0369734000, 0.0442263000, 0.0594215000, 0.0925156000, 0.1657150000, 0.3265070000, 0.6726320000, 1.4126100000", \
                    "0.0419299000, 0.0487423000, 0.0630365000, 0.0953049000, 0.1673770000, 0.3271080000, 0.6726740000, 1.4126100000", \
                    "0.0524388000, 0.0587903000, 0.0716898000, 0.1011530000, 0.1700130000, 0.3286970000, 0.6741860000, 1.4133300000", \
                    "0.0673068000, 0.0751608000, 0.0884695000, 0.1152600000, 0.1782990000, 0.3314590000, 0.6752550000, 1.4152300000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.1795000000, 0.1863520000, 0.1984580000, 0.2190670000, 0.2530890000, 0.3113130000, 0.4176770000, 0.6307840000", \
                    "0.1829190000, 0.1897590000, 0.2018510000, 0.2224440000, 0.2564570000, 0.3146950000, 0.4211590000, 0.6340060000", \
                    "0.1902940000, 0.1971290000, 0.2092010000, 0.2297980000, 0.2638290000, 0.3220950000, 0.4286290000, 0.6416740000", \
                    "0.2047730000, 0.2115990000, 0.2236760000, 0.2442920000, 0.2783860000, 0.3367580000, 0.4434060000, 0.6566450000", \
                    "0.2324640000, 0.2392740000, 0.2513180000, 0.2719200000, 0.3060530000, 0.3645360000, 0.4713010000, 0.6846680000", \
                    "0.2837130000, 0.2907050000, 0.3030920000, 0.3240450000, 0.3585760000, 0.4173690000, 0.5243560000, 0.7377630000", \
                    "0.3611820000, 0.3688510000, 0.3823830000, 0.4052750000, 0.4425840000, 0.5044820000, 0.6143520000, 0.8290780000", \
                    "0.4778550000, 0.4866150000, 0.5021950000, 0.5284660000, 0.5698250000, 0.6367970000, 0.7509680000, 0.9682880000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0937180000, 0.1008060000, 0.1143110000, 0.1406520000, 0.1932340000, 0.3027470000, 0.5334310000, 1.0238400000", \
                    "0.0973018000, 0.1043910000, 0.1178990000, 0.1442390000, 0.1968270000, 0.3063490000, 0.5370840000, 1.0276100000", \
                    "0.1038880000, 0.1109920000, 0.1245030000, 0.1508360000, 0.2034030000, 0.3129240000, 0.5436880000, 1.0342000000", \
                    "0.1169940000, 0.1240780000, 0.1375490000, 0.1638240000, 0.2163170000, 0.3258300000, 0.5566340000, 1.0471800000", \
                    "0.1416340000, 0.1487840000, 0.1623100000, 0.1884570000, 0.2408880000, 0.3503760000, 0.5812170000, 1.0718100000", \
                    "0.1780640000, 0.1855580000, 0.1994760000, 0.2260020000, 0.2786430000, 0.3884230000, 0.6194420000, 1.1100600000", \
                    "0.2231360000, 0.2315810000, 0.2465960000, 0.2740910000, 0.3269460000, 0.4367340000, 0.6678800000, 1.1576800000", \
                    "0.2671230000, 0.2774340000, 0.2953710000, 0.3257630000, 0.3802880000, 0.4901530000, 0.7214530000, 1.2113900000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0319187000, 0.0363213000, 0.0445723000, 0.0599922000, 0.0890733000, 0.1473000000, 0.2711870000, 0.5450960000", \
                    "0.0319372000, 0.0363360000, 0.0445935000, 0.0600033000, 0.0890826000, 0.1473050000, 0.2711810000, 0.5451030000", \
                    "0.0320150000, 0.0364250000, 0.0446818000, 0.0600751000, 0.0891272000, 0.1473160000, 0.2711880000, 0.5450990000", \
                    "0.0320179000, 0.0364895000, 0.0447844000, 0.0602058000, 0.0892988000, 0.1474030000, 0.2712350000, 0.5450930000", \
                    "0.0320830000, 0.0364949000, 0.0447990000, 0.0603149000, 0.0895668000, 0.1479380000, 0.2713920000, 0.5451760000", \
                    "0.0342421000, 0.0386605000, 0.0469956000, 0.0622853000, 0.0911296000, 0.1494190000, 0.2722710000, 0.5453610000", \
                    "0.0404017000, 0.0449429000, 0.0538816000, 0.0698743000, 0.0990268000, 0.1562510000, 0.2784120000, 0.5480950000", \
                    "0.0514604000, 0.0563520000, 0.0660433000, 0.0827775000, 0.1126540000, 0.1698240000, 0.2902610000, 0.5550240000");
                }
                related_pin : "S";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0325826000, 0.0400355000, 0.0556458000, 0.0896475000, 0.1639030000, 0.3258900000, 0.6725880000, 1.4126300000", \
                    "0.0326146000, 0.0400526000, 0.0556561000, 0.0896505000, 0.1639040000, 0.3258890000, 0.6725870000, 1.4126300000", \
                    "0.0326837000, 0.0401210000, 0.0556582000, 0.0896804000, 0.1639040000, 0.3258930000, 0.6725890000, 1.4126300000", \
                    "0.0325241000, 0.0400197000, 0.0556889000, 0.0897663000, 0.1639290000, 0.3258920000, 0.6725950000, 1.4126300000", \
                    "0.0335688000, 0.0409079000, 0.0562652000, 0.0899543000, 0.1640670000, 0.3259890000, 0.6726330000, 1.4126500000", \
                    "0.0362858000, 0.0434785000, 0.0585469000, 0.0918357000, 0.1651400000, 0.3265020000, 0.6728730000, 1.4127600000", \
                    "0.0430960000, 0.0500667000, 0.0640698000, 0.0954185000, 0.1670280000, 0.3272570000, 0.6736860000, 1.4128600000", \
                    "0.0549647000, 0.0619098000, 0.0764356000, 0.1049670000, 0.1725580000, 0.3293500000, 0.6744720000, 1.4146300000");
                }
                sdf_cond : "A0==1'b0 && A1==1'b1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A0&A1";
            }
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.1702010000, 0.1768360000, 0.1885920000, 0.2086720000, 0.2420000000, 0.2994470000, 0.4050680000, 0.6172240000", \
                    "0.1741090000, 0.1807410000, 0.1924970000, 0.2125800000, 0.2459130000, 0.3033810000, 0.4090560000, 0.6210410000", \
                    "0.1812170000, 0.1878520000, 0.1996000000, 0.2196830000, 0.2530240000, 0.3104950000, 0.4161950000, 0.6284820000", \
                    "0.1924930000, 0.1991120000, 0.2108630000, 0.2309250000, 0.2643280000, 0.3218100000, 0.4275230000, 0.6397200000", \
                    "0.2071040000, 0.2137210000, 0.2254480000, 0.2455290000, 0.2790260000, 0.3364890000, 0.4421920000, 0.6544580000", \
                    "0.2240170000, 0.2306240000, 0.2423540000, 0.2624630000, 0.2958300000, 0.3536750000, 0.4601610000, 0.6723600000", \
                    "0.2410500000, 0.2476450000, 0.2594030000, 0.2794400000, 0.3129120000, 0.3707680000, 0.4772990000, 0.6913560000", \
                    "0.2504720000, 0.2569940000, 0.2685340000, 0.2887310000, 0.3220410000, 0.3799600000, 0.4870440000, 0.7030250000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.1260670000, 0.1329470000, 0.1460870000, 0.1718780000, 0.2237910000, 0.3326170000, 0.5627330000, 1.0528300000", \
                    "0.1295580000, 0.1364290000, 0.1495590000, 0.1753470000, 0.2272610000, 0.3361000000, 0.5662730000, 1.0561800000", \
                    "0.1378080000, 0.1446610000, 0.1577860000, 0.1835550000, 0.2354610000, 0.3443050000, 0.5745030000, 1.0646100000", \
                    "0.1556410000, 0.1624940000, 0.1756270000, 0.2014600000, 0.2533140000, 0.3621690000, 0.5923650000, 1.0824400000", \
                    "0.1858390000, 0.1926970000, 0.2058170000, 0.2316320000, 0.2837080000, 0.3926910000, 0.6228910000, 1.1129700000", \
                    "0.2280350000, 0.2349080000, 0.2480560000, 0.2738060000, 0.3258920000, 0.4350570000, 0.6650780000, 1.1551600000", \
                    "0.2877760000, 0.2946760000, 0.3079110000, 0.3337330000, 0.3857600000, 0.4946620000, 0.7248710000, 1.2126600000", \
                    "0.3778550000, 0.3845970000, 0.3980900000, 0.4240240000, 0.4759670000, 0.5843250000, 0.8139320000, 1.3011500000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0322458000, 0.0366361000, 0.0448688000, 0.0602848000, 0.0893761000, 0.1475970000, 0.2714050000, 0.5452030000", \
                    "0.0322527000, 0.0366526000, 0.0448810000, 0.0602998000, 0.0893872000, 0.1476000000, 0.2714010000, 0.5451900000", \
                    "0.0323545000, 0.0367313000, 0.0449717000, 0.0603684000, 0.0894324000, 0.1476240000, 0.2714020000, 0.5452060000", \
                    "0.0323761000, 0.0367816000, 0.0449897000, 0.0604685000, 0.0895936000, 0.1476680000, 0.2714530000, 0.5451980000", \
                    "0.0323550000, 0.0368451000, 0.0451171000, 0.0607057000, 0.0899424000, 0.1481690000, 0.2715960000, 0.5452700000", \
                    "0.0325748000, 0.0370351000, 0.0452872000, 0.0607842000, 0.0900461000, 0.1489300000, 0.2724330000, 0.5454340000", \
                    "0.0326915000, 0.0375481000, 0.0454932000, 0.0613409000, 0.0904456000, 0.1493590000, 0.2721750000, 0.5465630000", \
                    "0.0335998000, 0.0380955000, 0.0464062000, 0.0625025000, 0.0917745000, 0.1494460000, 0.2729560000, 0.5458320000");
                }
                related_pin : "S";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0303095000, 0.0377445000, 0.0534374000, 0.0877004000, 0.1623260000, 0.3246550000, 0.6715930000, 1.4117700000", \
                    "0.0303187000, 0.0377703000, 0.0534533000, 0.0877068000, 0.1623280000, 0.3246570000, 0.6715970000, 1.4117800000", \
                    "0.0304200000, 0.0377978000, 0.0534914000, 0.0877360000, 0.1623340000, 0.3246620000, 0.6715950000, 1.4117700000", \
                    "0.0304499000, 0.0378726000, 0.0535142000, 0.0877520000, 0.1623800000, 0.3246590000, 0.6716050000, 1.4117800000", \
                    "0.0306869000, 0.0380501000, 0.0536875000, 0.0879073000, 0.1624980000, 0.3247720000, 0.6716330000, 1.4118000000", \
                    "0.0310190000, 0.0385141000, 0.0540273000, 0.0881320000, 0.1625920000, 0.3248980000, 0.6717810000, 1.4118600000", \
                    "0.0322154000, 0.0390672000, 0.0546674000, 0.0885895000, 0.1628690000, 0.3250920000, 0.6717640000, 1.4120600000", \
                    "0.0354384000, 0.0423146000, 0.0561451000, 0.0894681000, 0.1635480000, 0.3250210000, 0.6723730000, 1.4126100000");
                }
                sdf_cond : "A0==1'b1 && A1==1'b0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&!A1";
            }
        }
    }

}
