library ("egret_sc__mux2_1__ff_n40C_1v95") {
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
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.0000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : -40.0000000000;
    nom_voltage : 1.9500000000;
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
    voltage_map("VPB", 1.9500000000);
    voltage_map("VPWR", 1.9500000000);

    cell ("egret_sc__mux2_1") {
        leakage_power () {
            value : 0.0849158700;
            when : "A0&A1&S";
        }
        leakage_power () {
            value : 0.0813684300;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 0.0871739700;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 0.0813822750;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 0.0798203250;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 0.0540898800;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 0.0813684300;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 0.0482981850;
            when : "!A0&!A1&!S";
        }
        area : 9.8532000000;
        cell_leakage_power : 0.0748021706;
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
            capacitance : 0.0020945821;
            direction : "input";
            fall_capacitance : 0.0020935744;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020955897;
        }
        pin ("A1") {
            capacitance : 0.0021101462;
            direction : "input";
            fall_capacitance : 0.0021088974;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021113949;
        }
        pin ("S") {
            capacitance : 0.0039455231;
            direction : "input";
            fall_capacitance : 0.0039348615;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0039561846;
        }
        pin ("X") {
            direction : "output";
            function : "((A0&!S) | (A1&S))";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0195030880, 0.0183916809, 0.0161302561, 0.0113442528, 0.0011016385, -0.0210256914, -0.0682890185, -0.1692060443", \
                    "0.0193075021, 0.0181939499, 0.0159305752, 0.0111447668, 0.0009011775, -0.0212267374, -0.0684918194, -0.1694158652", \
                    "0.0190976801, 0.0179806180, 0.0157156833, 0.0109236349, 0.0006792656, -0.0214480643, -0.0687096363, -0.1696182772", \
                    "0.0189970562, 0.0178772641, 0.0156070643, 0.0107984410, 0.0005501717, -0.0215707233, -0.0688260553, -0.1697274811", \
                    "0.0191947781, 0.0180644560, 0.0157724163, 0.0109487779, 0.0006950486, -0.0214238963, -0.0686605083, -0.1695498442", \
                    "0.0202957316, 0.0191084695, 0.0167310198, 0.0118356214, 0.0015218321, -0.0205832678, -0.0677884848, -0.1686622207", \
                    "0.0229354128, 0.0216832157, 0.0191653660, 0.0141260576, 0.0037206183, -0.0184431766, -0.0656318186, -0.1664581695", \
                    "0.0286775087, 0.0273328815, 0.0246912068, 0.0194210185, 0.0088615292, -0.0133925508, -0.0606453478, -0.1615799236");
                }
                related_pin : "A0";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0063866504, 0.0075432469, 0.0099670238, 0.0150714489, 0.0256680722, 0.0480529544, 0.0954587105, 0.1964709874", \
                    "0.0063533234, 0.0075075215, 0.0099236933, 0.0150174325, 0.0256154208, 0.0480106380, 0.0954243891, 0.1963968860", \
                    "0.0062823405, 0.0074204316, 0.0098073144, 0.0148694246, 0.0254654629, 0.0478879801, 0.0953300062, 0.1963812831", \
                    "0.0062161711, 0.0073301991, 0.0096787450, 0.0146769536, 0.0252458870, 0.0476943392, 0.0951786803, 0.1962194272", \
                    "0.0063444105, 0.0074259515, 0.0097337619, 0.0146921515, 0.0251961499, 0.0476200321, 0.0951324532, 0.1961979651", \
                    "0.0070888372, 0.0081431367, 0.0103909261, 0.0152790767, 0.0257421251, 0.0481067273, 0.0954992233, 0.1965918402", \
                    "0.0095074298, 0.0105162554, 0.0126976277, 0.0174963708, 0.0277954242, 0.0500958714, 0.0973608375, 0.1986217394", \
                    "0.0155459298, 0.0164913023, 0.0185807907, 0.0232631968, 0.0334058602, 0.0555380224, 0.1026181285, 0.2038651854");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0232316634, 0.0221309785, 0.0198876828, 0.0151365717, 0.0049502853, -0.0171141177, -0.0643077583, -0.1651027826", \
                    "0.0230625969, 0.0219597669, 0.0197129613, 0.0149606801, 0.0047726388, -0.0172864992, -0.0644869648, -0.1653395142", \
                    "0.0228527738, 0.0217450688, 0.0194959231, 0.0147358420, 0.0045483856, -0.0175097773, -0.0647016629, -0.1655423173", \
                    "0.0226612774, 0.0215488925, 0.0192907768, 0.0145170457, 0.0043227643, -0.0177313037, -0.0649192893, -0.1657511686", \
                    "0.0225645444, 0.0214412395, 0.0191620638, 0.0143774127, 0.0041573913, -0.0179083767, -0.0650864173, -0.1659208316", \
                    "0.0229055729, 0.0217411229, 0.0193938922, 0.0145324111, 0.0042739747, -0.0177947183, -0.0649610589, -0.1657993732", \
                    "0.0244325634, 0.0232144884, 0.0207414827, 0.0157653416, 0.0054111602, -0.0167285128, -0.0639040184, -0.1646748627", \
                    "0.0286982719, 0.0274144820, 0.0248285713, 0.0196720552, 0.0091790338, -0.0130220642, -0.0602693298, -0.1611755041");
                }
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0086850158, 0.0098207080, 0.0122120752, 0.0172975645, 0.0279357199, 0.0504130259, 0.0979299187, 0.1990234824", \
                    "0.0086020418, 0.0097384555, 0.0121297447, 0.0172117630, 0.0278471884, 0.0503262494, 0.0978335873, 0.1988713809", \
                    "0.0085019062, 0.0096377935, 0.0120213997, 0.0170857900, 0.0277085404, 0.0501928664, 0.0977132692, 0.1987972779", \
                    "0.0084348201, 0.0095508758, 0.0118986995, 0.0169229588, 0.0275117792, 0.0500011752, 0.0975508280, 0.1986529717", \
                    "0.0085299479, 0.0096175726, 0.0119324024, 0.0168759511, 0.0274676966, 0.0498865026, 0.0974507804, 0.1985808090", \
                    "0.0091219225, 0.0101773527, 0.0124401760, 0.0173369052, 0.0277747957, 0.0501206717, 0.0975509845, 0.1987036331", \
                    "0.0110848954, 0.0121043482, 0.0143013004, 0.0191162272, 0.0294646126, 0.0517927436, 0.0990715414, 0.2004273801", \
                    "0.0161698214, 0.0171276736, 0.0192525538, 0.0239653786, 0.0341612741, 0.0562376600, 0.1034963729, 0.2046724215");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0326792380, 0.0315768009, 0.0293300011, 0.0245693478, 0.0143774335, -0.0076902264, -0.0549196235, -0.1556434043", \
                    "0.0323912221, 0.0312870299, 0.0290363302, 0.0242758718, 0.0140823975, -0.0079764874, -0.0551809244, -0.1560320402", \
                    "0.0322217651, 0.0311121130, 0.0288602433, 0.0240933499, 0.0139018256, -0.0081547193, -0.0553447263, -0.1561958422", \
                    "0.0322958612, 0.0311840641, 0.0289275143, 0.0241508710, 0.0139614917, -0.0080909583, -0.0552758953, -0.1561264261", \
                    "0.0328578431, 0.0317361010, 0.0294600513, 0.0246785329, 0.0144667286, -0.0076011263, -0.0547745583, -0.1556071492", \
                    "0.0347259266, 0.0335649895, 0.0312201048, 0.0263601964, 0.0161113421, -0.0059652878, -0.0530866548, -0.1539215857", \
                    "0.0397738578, 0.0385602707, 0.0360890260, 0.0311167976, 0.0207645933, -0.0013592266, -0.0484846886, -0.1494323295", \
                    "0.0518575487, 0.0505792215, 0.0480171068, 0.0428582635, 0.0323919842, 0.0101862642, -0.0370760878, -0.1378398436");
                }
                related_pin : "S";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0088020383, 0.0099347864, 0.0123245361, 0.0174188608, 0.0280813954, 0.0505801604, 0.0981532322, 0.1991912615", \
                    "0.0086142519, 0.0097477216, 0.0121382317, 0.0172318544, 0.0278920490, 0.0503958840, 0.0979036308, 0.1990352601", \
                    "0.0084063400, 0.0095495792, 0.0119373203, 0.0170179366, 0.0276666262, 0.0501726061, 0.0977010230, 0.1987837072", \
                    "0.0082947747, 0.0094175194, 0.0117701995, 0.0168102558, 0.0274552404, 0.0499627803, 0.0975171322, 0.1985965014", \
                    "0.0086131003, 0.0097155065, 0.0120430706, 0.0170220139, 0.0275940685, 0.0500464234, 0.0976193003, 0.1987466395", \
                    "0.0102284755, 0.0113103287, 0.0135940178, 0.0185439645, 0.0290573241, 0.0514180291, 0.0990476509, 0.2001993652", \
                    "0.0150607596, 0.0161043733, 0.0183429979, 0.0231979796, 0.0336239793, 0.0561016842, 0.1033555410, 0.2048208153", \
                    "0.0269945796, 0.0279523152, 0.0301866109, 0.0349076276, 0.0452314472, 0.0675149321, 0.1148571240, 0.2161424132");
                }
                when : "!A0&A1";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0153746649, 0.0142607785, 0.0119946288, 0.0072053562, -0.0030406002, -0.0251800392, -0.0724106128, -0.1733036441", \
                    "0.0151865859, 0.0140716854, 0.0118051653, 0.0070157951, -0.0032302587, -0.0253617222, -0.0726366778, -0.1734828702", \
                    "0.0149287928, 0.0138255338, 0.0115566541, 0.0067654705, -0.0034816169, -0.0256107208, -0.0728776619, -0.1738178638", \
                    "0.0147720649, 0.0136573205, 0.0113747128, 0.0065769382, -0.0036249872, -0.0257534477, -0.0730158648, -0.1739525566", \
                    "0.0149948589, 0.0138751030, 0.0116036103, 0.0068064402, -0.0034381707, -0.0255853902, -0.0728503228, -0.1737554246", \
                    "0.0162641069, 0.0151230374, 0.0128570437, 0.0080643781, -0.0021553898, -0.0243875513, -0.0712672809, -0.1721829127", \
                    "0.0197761584, 0.0186351084, 0.0163313627, 0.0115406666, 0.0013009502, -0.0207862678, -0.0680066234, -0.1688139327", \
                    "0.0279169069, 0.0268499570, 0.0244742563, 0.0197022802, 0.0094001638, -0.0126242642, -0.0598621698, -0.1605376591");
                }
                related_pin : "S";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0222985918, 0.0234443074, 0.0258478627, 0.0309267039, 0.0415311272, 0.0639454544, 0.1113882604, 0.2124278372", \
                    "0.0221219204, 0.0232672460, 0.0256680713, 0.0307480824, 0.0413509458, 0.0637720980, 0.1111991090, 0.2122074858", \
                    "0.0220554225, 0.0231945081, 0.0255984534, 0.0306741745, 0.0412815229, 0.0637044301, 0.1111464561, 0.2121548329", \
                    "0.0222057616, 0.0233462121, 0.0257421625, 0.0308112536, 0.0414069020, 0.0638366341, 0.1112868502, 0.2122893770", \
                    "0.0227624745, 0.0238949300, 0.0262943904, 0.0313482715, 0.0419640048, 0.0642174570, 0.1116846380, 0.2126969148", \
                    "0.0242183196, 0.0253503852, 0.0277363905, 0.0327980717, 0.0434067850, 0.0657897172, 0.1132894632, 0.2143212400", \
                    "0.0276377888, 0.0287117443, 0.0311410397, 0.0361264758, 0.0466833192, 0.0690841913, 0.1164620624, 0.2177785392", \
                    "0.0353411597, 0.0365740403, 0.0388822406, 0.0436428418, 0.0543666051, 0.0764591823, 0.1240260083, 0.2255082351");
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
                    values("0.1087810000, 0.1136290000, 0.1222240000, 0.1369520000, 0.1613730000, 0.2032780000, 0.2796830000, 0.4317170000", \
                    "0.1108610000, 0.1157010000, 0.1242860000, 0.1390090000, 0.1634300000, 0.2053470000, 0.2817830000, 0.4337780000", \
                    "0.1165450000, 0.1213690000, 0.1299380000, 0.1446500000, 0.1690620000, 0.2109780000, 0.2874390000, 0.4395960000", \
                    "0.1306750000, 0.1354740000, 0.1440150000, 0.1586830000, 0.1830940000, 0.2250170000, 0.3014830000, 0.4536780000", \
                    "0.1630310000, 0.1677890000, 0.1762290000, 0.1907860000, 0.2151410000, 0.2570970000, 0.3335620000, 0.4857400000", \
                    "0.2177110000, 0.2230220000, 0.2322800000, 0.2478600000, 0.2733000000, 0.3165600000, 0.3938330000, 0.5460610000", \
                    "0.2955160000, 0.3017620000, 0.3126600000, 0.3306240000, 0.3588300000, 0.4042260000, 0.4840640000, 0.6384680000", \
                    "0.4180680000, 0.4251230000, 0.4378520000, 0.4590730000, 0.4919280000, 0.5419890000, 0.6248620000, 0.7812830000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0544292000, 0.0600283000, 0.0706849000, 0.0913811000, 0.1325770000, 0.2186540000, 0.4007560000, 0.7887640000", \
                    "0.0576705000, 0.0632614000, 0.0738903000, 0.0945500000, 0.1357500000, 0.2218710000, 0.4040490000, 0.7920630000", \
                    "0.0644009000, 0.0699343000, 0.0804585000, 0.1010040000, 0.1421840000, 0.2283900000, 0.4106750000, 0.7987430000", \
                    "0.0761986000, 0.0817796000, 0.0923058000, 0.1128230000, 0.1539020000, 0.2401780000, 0.4225880000, 0.8107730000", \
                    "0.0901121000, 0.0960034000, 0.1069020000, 0.1277690000, 0.1692970000, 0.2555210000, 0.4380080000, 0.8262730000", \
                    "0.1026060000, 0.1093200000, 0.1211960000, 0.1426630000, 0.1841410000, 0.2710230000, 0.4538400000, 0.8420550000", \
                    "0.1049540000, 0.1130670000, 0.1273600000, 0.1513440000, 0.1940460000, 0.2804630000, 0.4636780000, 0.8517600000", \
                    "0.0770165000, 0.0868126000, 0.1042250000, 0.1338540000, 0.1818430000, 0.2702240000, 0.4540040000, 0.8421930000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0244250000, 0.0276229000, 0.0336691000, 0.0450046000, 0.0662146000, 0.1082490000, 0.1968500000, 0.3924090000", \
                    "0.0244373000, 0.0276460000, 0.0336894000, 0.0450177000, 0.0662198000, 0.1082510000, 0.1968490000, 0.3924110000", \
                    "0.0245235000, 0.0276580000, 0.0337725000, 0.0450460000, 0.0662456000, 0.1082900000, 0.1968350000, 0.3924130000", \
                    "0.0244798000, 0.0277412000, 0.0338950000, 0.0454050000, 0.0665315000, 0.1084390000, 0.1968910000, 0.3924100000", \
                    "0.0243027000, 0.0274977000, 0.0337945000, 0.0453403000, 0.0669458000, 0.1088260000, 0.1971330000, 0.3924900000", \
                    "0.0299458000, 0.0330958000, 0.0388670000, 0.0498114000, 0.0700841000, 0.1122640000, 0.1993790000, 0.3932050000", \
                    "0.0386183000, 0.0420359000, 0.0481733000, 0.0595026000, 0.0789457000, 0.1193510000, 0.2058330000, 0.3992880000", \
                    "0.0499747000, 0.0536152000, 0.0612969000, 0.0723797000, 0.0930599000, 0.1311900000, 0.2137550000, 0.4058240000");
                }
                related_pin : "A0";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0241433000, 0.0300930000, 0.0426570000, 0.0701221000, 0.1300510000, 0.2606890000, 0.5402490000, 1.1368400000", \
                    "0.0241530000, 0.0301122000, 0.0426704000, 0.0701389000, 0.1300550000, 0.2606890000, 0.5402500000, 1.1368400000", \
                    "0.0242734000, 0.0302497000, 0.0427882000, 0.0701770000, 0.1300710000, 0.2606870000, 0.5402520000, 1.1368400000", \
                    "0.0255723000, 0.0312388000, 0.0435294000, 0.0706626000, 0.1302080000, 0.2607210000, 0.5402650000, 1.1368400000", \
                    "0.0285417000, 0.0338814000, 0.0458899000, 0.0725122000, 0.1312150000, 0.2610910000, 0.5403160000, 1.1368600000", \
                    "0.0342366000, 0.0396350000, 0.0506971000, 0.0754244000, 0.1327750000, 0.2622200000, 0.5410770000, 1.1369400000", \
                    "0.0431014000, 0.0491065000, 0.0603251000, 0.0838463000, 0.1373220000, 0.2635660000, 0.5423010000, 1.1382500000", \
                    "0.0548653000, 0.0619778000, 0.0769013000, 0.1014250000, 0.1508340000, 0.2705970000, 0.5440960000, 1.1404500000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.1311920000, 0.1361800000, 0.1450150000, 0.1601240000, 0.1850470000, 0.2275070000, 0.3044570000, 0.4571650000", \
                    "0.1340100000, 0.1389900000, 0.1478220000, 0.1629300000, 0.1878600000, 0.2303440000, 0.3073280000, 0.4598060000", \
                    "0.1401640000, 0.1451430000, 0.1539630000, 0.1690900000, 0.1940460000, 0.2365680000, 0.3136260000, 0.4662980000", \
                    "0.1527890000, 0.1577630000, 0.1665850000, 0.1816870000, 0.2066820000, 0.2492660000, 0.3263860000, 0.4791800000", \
                    "0.1782060000, 0.1831240000, 0.1918970000, 0.2069730000, 0.2320200000, 0.2746820000, 0.3518150000, 0.5046010000", \
                    "0.2214780000, 0.2267690000, 0.2360490000, 0.2519020000, 0.2780130000, 0.3217610000, 0.3995510000, 0.5522690000", \
                    "0.2901980000, 0.2960510000, 0.3063650000, 0.3237720000, 0.3519930000, 0.3984230000, 0.4793200000, 0.6334480000", \
                    "0.4046020000, 0.4111450000, 0.4230370000, 0.4430810000, 0.4751900000, 0.5264620000, 0.6112880000, 0.7691340000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0627789000, 0.0685761000, 0.0795351000, 0.1007030000, 0.1425460000, 0.2292380000, 0.4117950000, 0.8000950000", \
                    "0.0658585000, 0.0716547000, 0.0826059000, 0.1037560000, 0.1455870000, 0.2322940000, 0.4149010000, 0.8031640000", \
                    "0.0725294000, 0.0782973000, 0.0891967000, 0.1102610000, 0.1520300000, 0.2387500000, 0.4214220000, 0.8098220000", \
                    "0.0861222000, 0.0918097000, 0.1025520000, 0.1234360000, 0.1650410000, 0.2517280000, 0.4344790000, 0.8229550000", \
                    "0.1048350000, 0.1107240000, 0.1216890000, 0.1427590000, 0.1844580000, 0.2710610000, 0.4538270000, 0.8423670000", \
                    "0.1242740000, 0.1308070000, 0.1424390000, 0.1638430000, 0.2055900000, 0.2926320000, 0.4752860000, 0.8637760000", \
                    "0.1367490000, 0.1445380000, 0.1581170000, 0.1812060000, 0.2234570000, 0.3099830000, 0.4927230000, 0.8815810000", \
                    "0.1256220000, 0.1348070000, 0.1511890000, 0.1788150000, 0.2243550000, 0.3112900000, 0.4941350000, 0.8825930000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0247910000, 0.0280034000, 0.0340673000, 0.0454136000, 0.0665981000, 0.1085790000, 0.1970640000, 0.3925090000", \
                    "0.0248067000, 0.0280164000, 0.0340870000, 0.0454342000, 0.0666090000, 0.1085750000, 0.1970740000, 0.3925120000", \
                    "0.0248450000, 0.0281053000, 0.0341629000, 0.0454550000, 0.0666638000, 0.1086110000, 0.1970640000, 0.3924890000", \
                    "0.0249325000, 0.0281016000, 0.0342236000, 0.0457147000, 0.0668290000, 0.1086890000, 0.1971240000, 0.3925170000", \
                    "0.0251016000, 0.0282727000, 0.0345418000, 0.0460454000, 0.0674030000, 0.1091730000, 0.1973760000, 0.3926200000", \
                    "0.0285287000, 0.0318190000, 0.0379131000, 0.0495226000, 0.0707552000, 0.1122830000, 0.1997900000, 0.3931790000", \
                    "0.0345404000, 0.0380091000, 0.0443410000, 0.0564008000, 0.0783361000, 0.1195840000, 0.2066860000, 0.3988340000", \
                    "0.0447928000, 0.0470926000, 0.0552284000, 0.0679082000, 0.0909358000, 0.1321750000, 0.2171070000, 0.4082750000");
                }
                related_pin : "A1";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0257309000, 0.0317648000, 0.0443869000, 0.0717744000, 0.1313950000, 0.2615760000, 0.5407910000, 1.1372300000", \
                    "0.0257002000, 0.0317539000, 0.0443749000, 0.0717656000, 0.1313900000, 0.2615740000, 0.5407890000, 1.1372300000", \
                    "0.0257329000, 0.0317247000, 0.0443337000, 0.0717366000, 0.1313670000, 0.2615640000, 0.5407890000, 1.1372400000", \
                    "0.0258940000, 0.0318601000, 0.0444023000, 0.0717881000, 0.1313790000, 0.2615660000, 0.5407860000, 1.1372400000", \
                    "0.0282924000, 0.0338414000, 0.0459852000, 0.0730645000, 0.1320390000, 0.2617330000, 0.5408370000, 1.1372500000", \
                    "0.0333860000, 0.0386814000, 0.0499841000, 0.0753270000, 0.1334100000, 0.2627370000, 0.5413050000, 1.1372600000", \
                    "0.0410630000, 0.0468872000, 0.0580520000, 0.0814250000, 0.1361590000, 0.2637160000, 0.5422540000, 1.1380200000", \
                    "0.0522892000, 0.0589521000, 0.0725204000, 0.0959750000, 0.1461470000, 0.2674030000, 0.5437840000, 1.1395100000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.1298340000, 0.1348190000, 0.1436400000, 0.1587150000, 0.1835950000, 0.2260070000, 0.3028930000, 0.4556670000", \
                    "0.1330210000, 0.1379960000, 0.1468040000, 0.1618700000, 0.1867490000, 0.2291820000, 0.3061220000, 0.4585740000", \
                    "0.1398040000, 0.1447700000, 0.1535630000, 0.1686370000, 0.1935360000, 0.2360000000, 0.3130140000, 0.4656660000", \
                    "0.1530650000, 0.1580450000, 0.1668460000, 0.1819020000, 0.2068410000, 0.2493700000, 0.3264500000, 0.4792420000", \
                    "0.1789330000, 0.1838580000, 0.1926380000, 0.2076860000, 0.2327100000, 0.2753280000, 0.3524440000, 0.5052540000", \
                    "0.2220640000, 0.2273640000, 0.2366880000, 0.2525170000, 0.2785940000, 0.3223530000, 0.4002150000, 0.5530400000", \
                    "0.2910090000, 0.2968960000, 0.3071620000, 0.3246090000, 0.3527400000, 0.3990970000, 0.4798920000, 0.6340260000", \
                    "0.4078240000, 0.4145980000, 0.4265190000, 0.4463510000, 0.4783420000, 0.5295700000, 0.6141260000, 0.7718000000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0641728000, 0.0695757000, 0.0799748000, 0.1005290000, 0.1419720000, 0.2285790000, 0.4111720000, 0.7994270000", \
                    "0.0671285000, 0.0725342000, 0.0829354000, 0.1034870000, 0.1449270000, 0.2315460000, 0.4141940000, 0.8026280000", \
                    "0.0729784000, 0.0783793000, 0.0887602000, 0.1092620000, 0.1506550000, 0.2372760000, 0.4199610000, 0.8084470000", \
                    "0.0843184000, 0.0896669000, 0.0999750000, 0.1203550000, 0.1615970000, 0.2482060000, 0.4309450000, 0.8194380000", \
                    "0.1009660000, 0.1064730000, 0.1168930000, 0.1373610000, 0.1787430000, 0.2653060000, 0.4480540000, 0.8366030000", \
                    "0.1191020000, 0.1250390000, 0.1359070000, 0.1566150000, 0.1978360000, 0.2846680000, 0.4671360000, 0.8556760000", \
                    "0.1301760000, 0.1371550000, 0.1494580000, 0.1713120000, 0.2128010000, 0.2994910000, 0.4816650000, 0.8698460000", \
                    "0.1149990000, 0.1235360000, 0.1386480000, 0.1642690000, 0.2082500000, 0.2954410000, 0.4782060000, 0.8667640000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0245372000, 0.0277444000, 0.0337926000, 0.0451183000, 0.0662913000, 0.1082890000, 0.1968640000, 0.3924140000", \
                    "0.0245543000, 0.0277666000, 0.0338150000, 0.0451373000, 0.0663058000, 0.1082930000, 0.1968460000, 0.3924150000", \
                    "0.0246213000, 0.0278690000, 0.0338675000, 0.0451830000, 0.0663291000, 0.1083320000, 0.1968610000, 0.3923960000", \
                    "0.0246920000, 0.0278826000, 0.0339866000, 0.0454363000, 0.0665145000, 0.1083980000, 0.1969160000, 0.3924180000", \
                    "0.0247900000, 0.0281255000, 0.0342755000, 0.0457767000, 0.0670027000, 0.1089350000, 0.1971610000, 0.3925170000", \
                    "0.0283335000, 0.0316753000, 0.0377805000, 0.0492936000, 0.0705099000, 0.1121690000, 0.1997100000, 0.3931850000", \
                    "0.0343590000, 0.0378406000, 0.0443331000, 0.0562423000, 0.0779666000, 0.1194560000, 0.2064580000, 0.3988850000", \
                    "0.0439723000, 0.0480440000, 0.0550840000, 0.0682882000, 0.0907427000, 0.1317100000, 0.2166400000, 0.4080150000");
                }
                related_pin : "S";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0239446000, 0.0299677000, 0.0426432000, 0.0702886000, 0.1304650000, 0.2612380000, 0.5407430000, 1.1372500000", \
                    "0.0239795000, 0.0299843000, 0.0426467000, 0.0702881000, 0.1304660000, 0.2612370000, 0.5407430000, 1.1372500000", \
                    "0.0240095000, 0.0300187000, 0.0426648000, 0.0703110000, 0.1304730000, 0.2612420000, 0.5407420000, 1.1372500000", \
                    "0.0241349000, 0.0300617000, 0.0427674000, 0.0704193000, 0.1304670000, 0.2612340000, 0.5407520000, 1.1372400000", \
                    "0.0256932000, 0.0314139000, 0.0438940000, 0.0711826000, 0.1309000000, 0.2613940000, 0.5407760000, 1.1372600000", \
                    "0.0291948000, 0.0347184000, 0.0463691000, 0.0725184000, 0.1316510000, 0.2619260000, 0.5411370000, 1.1373700000", \
                    "0.0355605000, 0.0414521000, 0.0526735000, 0.0772121000, 0.1339990000, 0.2625480000, 0.5419110000, 1.1382500000", \
                    "0.0466335000, 0.0528318000, 0.0657887000, 0.0883172000, 0.1408700000, 0.2660790000, 0.5437200000, 1.1397800000");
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
                    values("0.1205480000, 0.1254180000, 0.1340550000, 0.1488550000, 0.1733750000, 0.2153960000, 0.2918960000, 0.4441520000", \
                    "0.1236320000, 0.1284950000, 0.1371300000, 0.1519310000, 0.1764580000, 0.2184900000, 0.2950100000, 0.4472040000", \
                    "0.1285870000, 0.1334720000, 0.1421030000, 0.1568980000, 0.1814270000, 0.2234640000, 0.3000230000, 0.4521260000", \
                    "0.1344920000, 0.1393410000, 0.1479670000, 0.1627640000, 0.1874080000, 0.2294490000, 0.3060080000, 0.4581760000", \
                    "0.1397820000, 0.1446420000, 0.1532620000, 0.1680640000, 0.1927750000, 0.2351350000, 0.3117020000, 0.4639210000", \
                    "0.1419290000, 0.1467800000, 0.1553780000, 0.1702260000, 0.1948480000, 0.2373590000, 0.3146130000, 0.4667750000", \
                    "0.1335260000, 0.1384190000, 0.1470610000, 0.1617390000, 0.1864480000, 0.2288830000, 0.3077080000, 0.4617650000", \
                    "0.0986317000, 0.1033670000, 0.1120120000, 0.1265540000, 0.1513170000, 0.1940840000, 0.2713320000, 0.4244860000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0903563000, 0.0955702000, 0.1056710000, 0.1258140000, 0.1667980000, 0.2529880000, 0.4352880000, 0.8235750000", \
                    "0.0938434000, 0.0990546000, 0.1091520000, 0.1292890000, 0.1702730000, 0.2564740000, 0.4388030000, 0.8269670000", \
                    "0.1020970000, 0.1073150000, 0.1173950000, 0.1375190000, 0.1785010000, 0.2647040000, 0.4470530000, 0.8353820000", \
                    "0.1184100000, 0.1236370000, 0.1337380000, 0.1539370000, 0.1948610000, 0.2810590000, 0.4634200000, 0.8516320000", \
                    "0.1429980000, 0.1481970000, 0.1583410000, 0.1785320000, 0.2197100000, 0.3060280000, 0.4883580000, 0.8765610000", \
                    "0.1790160000, 0.1843020000, 0.1943780000, 0.2146240000, 0.2557750000, 0.3418930000, 0.5235330000, 0.9115990000", \
                    "0.2361970000, 0.2415310000, 0.2516980000, 0.2718480000, 0.3128380000, 0.3987210000, 0.5803740000, 0.9679840000", \
                    "0.3343670000, 0.3401720000, 0.3504950000, 0.3706270000, 0.4111540000, 0.4963260000, 0.6778660000, 1.0659000000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0247331000, 0.0279396000, 0.0339989000, 0.0453571000, 0.0665655000, 0.1085670000, 0.1970610000, 0.3925100000", \
                    "0.0247481000, 0.0279562000, 0.0340045000, 0.0453707000, 0.0665798000, 0.1085630000, 0.1970560000, 0.3924940000", \
                    "0.0248260000, 0.0280715000, 0.0340723000, 0.0454626000, 0.0666426000, 0.1085720000, 0.1970660000, 0.3925050000", \
                    "0.0248627000, 0.0281060000, 0.0342374000, 0.0456038000, 0.0668379000, 0.1087070000, 0.1971090000, 0.3924900000", \
                    "0.0248593000, 0.0280798000, 0.0342644000, 0.0458597000, 0.0674516000, 0.1093840000, 0.1973030000, 0.3925880000", \
                    "0.0250564000, 0.0282845000, 0.0342393000, 0.0459970000, 0.0675510000, 0.1098820000, 0.1985030000, 0.3929120000", \
                    "0.0254195000, 0.0290606000, 0.0349931000, 0.0467289000, 0.0680668000, 0.1103690000, 0.2000690000, 0.3936080000", \
                    "0.0262782000, 0.0297101000, 0.0351101000, 0.0469369000, 0.0683582000, 0.1108320000, 0.1991230000, 0.3977240000");
                }
                related_pin : "S";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0223452000, 0.0283561000, 0.0410969000, 0.0689722000, 0.1294860000, 0.2605580000, 0.5402440000, 1.1368500000", \
                    "0.0223827000, 0.0283710000, 0.0411081000, 0.0689782000, 0.1294850000, 0.2605580000, 0.5402450000, 1.1368400000", \
                    "0.0224670000, 0.0284581000, 0.0411309000, 0.0690111000, 0.1295000000, 0.2605640000, 0.5402440000, 1.1368500000", \
                    "0.0224822000, 0.0285511000, 0.0411728000, 0.0691269000, 0.1295510000, 0.2605940000, 0.5402520000, 1.1368400000", \
                    "0.0227461000, 0.0287780000, 0.0413409000, 0.0691892000, 0.1297260000, 0.2606400000, 0.5402620000, 1.1368600000", \
                    "0.0231979000, 0.0291261000, 0.0418631000, 0.0693168000, 0.1296320000, 0.2609380000, 0.5404550000, 1.1369600000", \
                    "0.0247911000, 0.0303349000, 0.0422077000, 0.0697259000, 0.1297570000, 0.2610120000, 0.5404290000, 1.1373200000", \
                    "0.0293957000, 0.0332821000, 0.0446937000, 0.0713689000, 0.1303480000, 0.2612400000, 0.5408830000, 1.1373200000");
                }
                sdf_cond : "A0==1'b1 && A1==1'b0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&!A1";
            }
        }
    }

}
