library ("egret_sc__mux2_1__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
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
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);

    cell ("egret_sc__mux2_1") {
        leakage_power () {
            value : 3.1956960000;
            when : "A0&A1&S";
        }
        leakage_power () {
            value : 2.7437760000;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 2.7516640000;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 2.7441920000;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 3.2700160000;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 1.3960720000;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 2.7443520000;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 1.3887632000;
            when : "!A0&!A1&!S";
        }
        area : 9.8532000000;
        cell_leakage_power : 2.5293164000;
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
            capacitance : 0.0020174156;
            direction : "input";
            fall_capacitance : 0.0020128938;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020219375;
        }
        pin ("A1") {
            capacitance : 0.0020331375;
            direction : "input";
            fall_capacitance : 0.0020292875;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020369875;
        }
        pin ("S") {
            capacitance : 0.0037972094;
            direction : "input";
            fall_capacitance : 0.0037782812;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0038161375;
        }
        pin ("X") {
            direction : "output";
            function : "((A0&!S) | (A1&S))";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0133070940, 0.0126729586, 0.0112482753, 0.0080883451, 0.0012430738, -0.0136102723, -0.0453936467, -0.1132952464", \
                    "0.0132641896, 0.0126262942, 0.0111984909, 0.0080392487, 0.0011939773, -0.0136595128, -0.0454453191, -0.1133516548", \
                    "0.0131827318, 0.0125371564, 0.0111046491, 0.0079438549, 0.0010992555, -0.0137540266, -0.0455391289, -0.1134494006", \
                    "0.0130787581, 0.0124220627, 0.0109824354, 0.0078160092, 0.0009688819, -0.0138838402, -0.0456685266, -0.1135762703", \
                    "0.0130093341, 0.0123367827, 0.0108802274, 0.0077037532, 0.0008510898, -0.0140034243, -0.0457824146, -0.1136877583", \
                    "0.0130636923, 0.0123659729, 0.0108875136, 0.0076906554, 0.0008281360, -0.0140214181, -0.0457918324, -0.1136818161", \
                    "0.0134714277, 0.0127449404, 0.0112287531, 0.0079965669, 0.0011084475, -0.0137347226, -0.0454757289, -0.1133414727", \
                    "0.0145704911, 0.0138088997, 0.0122513044, 0.0089648462, 0.0020313669, -0.0128411633, -0.0446012096, -0.1124433533");
                }
                related_pin : "A0";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0047757366, 0.0055529100, 0.0071757441, 0.0105906704, 0.0176970632, 0.0327461679, 0.0646499999, 0.1326470257", \
                    "0.0047587446, 0.0055355980, 0.0071575201, 0.0105725424, 0.0176813352, 0.0327318799, 0.0646373119, 0.1326133777", \
                    "0.0047202147, 0.0054955001, 0.0071143342, 0.0105249245, 0.0176349974, 0.0326903420, 0.0645983340, 0.1325764799", \
                    "0.0046481109, 0.0054185803, 0.0070258944, 0.0104245647, 0.0175314375, 0.0325991022, 0.0645194142, 0.1325074800", \
                    "0.0045408061, 0.0052984595, 0.0068875176, 0.0102647959, 0.0173724687, 0.0324540534, 0.0643980454, 0.1324014712", \
                    "0.0045201772, 0.0052643426, 0.0068320727, 0.0101821990, 0.0172631519, 0.0323431365, 0.0643052085, 0.1323286344", \
                    "0.0047968943, 0.0055264838, 0.0070693499, 0.0103912042, 0.0174452770, 0.0324987017, 0.0644465337, 0.1324693195", \
                    "0.0057742829, 0.0064902083, 0.0080027384, 0.0112803367, 0.0182835295, 0.0333217542, 0.0652351862, 0.1333250120");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0156169319, 0.0150408567, 0.0136778014, 0.0105812206, 0.0038120870, -0.0109580222, -0.0426615796, -0.1104764567", \
                    "0.0155952838, 0.0150132885, 0.0136449532, 0.0105469324, 0.0037763588, -0.0109918303, -0.0426953878, -0.1105259448", \
                    "0.0155454256, 0.0149498304, 0.0135731751, 0.0104693943, 0.0036989807, -0.0110703285, -0.0427700459, -0.1105983629", \
                    "0.0154794652, 0.0148656300, 0.0134718547, 0.0103571939, 0.0035800603, -0.0111892489, -0.0428896064, -0.1107161634", \
                    "0.0154331352, 0.0147868200, 0.0133661647, 0.0102385439, 0.0034494103, -0.0113288589, -0.0430271364, -0.1108564134", \
                    "0.0154433360, 0.0147595807, 0.0133024454, 0.0101441046, 0.0033330510, -0.0114501781, -0.0431559756, -0.1109751726", \
                    "0.0156088162, 0.0148882609, 0.0133876056, 0.0101780648, 0.0033247712, -0.0114766979, -0.0431821754, -0.1109869724", \
                    "0.0161920186, 0.0154409034, 0.0138962481, 0.0106243073, 0.0037046137, -0.0111533355, -0.0428973729, -0.1107432900");
                }
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0065794532, 0.0073584120, 0.0089844768, 0.0124195488, 0.0195892515, 0.0347359631, 0.0667337872, 0.1348288135", \
                    "0.0065399893, 0.0073188521, 0.0089447088, 0.0123799729, 0.0195503156, 0.0346976672, 0.0667023712, 0.1347631575", \
                    "0.0064845953, 0.0072630101, 0.0088883229, 0.0123224189, 0.0194919616, 0.0346393132, 0.0666440173, 0.1347118435", \
                    "0.0064151466, 0.0071938653, 0.0088149221, 0.0122425062, 0.0194077289, 0.0345558804, 0.0665660245, 0.1346348108", \
                    "0.0063420944, 0.0071128292, 0.0087221419, 0.0121322700, 0.0192760527, 0.0344278843, 0.0664503484, 0.1345335346", \
                    "0.0063377757, 0.0070922865, 0.0086800793, 0.0120589753, 0.0191829180, 0.0343153896, 0.0663362537, 0.1344365599", \
                    "0.0065874264, 0.0073252172, 0.0088844979, 0.0122268980, 0.0193199607, 0.0344500323, 0.0665118564, 0.1344521626", \
                    "0.0074577252, 0.0081774040, 0.0097062848, 0.0130047328, 0.0200318756, 0.0351051471, 0.0671736912, 0.1351408775");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0223177340, 0.0217308946, 0.0203557633, 0.0172461051, 0.0104668818, -0.0043074083, -0.0360209427, -0.1038135024", \
                    "0.0221679496, 0.0215753502, 0.0201946189, 0.0170843207, 0.0103031773, -0.0044699928, -0.0361780871, -0.1040218468", \
                    "0.0220229398, 0.0214164204, 0.0200299291, 0.0169140309, 0.0101335275, -0.0046396426, -0.0363414969, -0.1041785366", \
                    "0.0219399581, 0.0213180787, 0.0199149474, 0.0167875292, 0.0100012659, -0.0047720642, -0.0364734386, -0.1043026383", \
                    "0.0219821501, 0.0213321107, 0.0199060994, 0.0167716412, 0.0099768978, -0.0047977123, -0.0364966866, -0.1043281263", \
                    "0.0222452443, 0.0215600049, 0.0201007136, 0.0169384154, 0.0101228720, -0.0046536581, -0.0363630324, -0.1041824721", \
                    "0.0229997317, 0.0222799324, 0.0207803211, 0.0175709829, 0.0107155995, -0.0040852506, -0.0358047049, -0.1036003047", \
                    "0.0249461071, 0.0241981477, 0.0226566164, 0.0193883982, 0.0124707749, -0.0023852753, -0.0341271296, -0.1019145693");
                }
                related_pin : "S";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0068736332, 0.0076460897, 0.0092646531, 0.0126989765, 0.0198809383, 0.0350452794, 0.0670545059, 0.1351956603", \
                    "0.0067702480, 0.0075424164, 0.0091607078, 0.0125949192, 0.0197780011, 0.0349433022, 0.0669650087, 0.1350228030", \
                    "0.0066235394, 0.0073955478, 0.0090133272, 0.0124472826, 0.0196303645, 0.0347964656, 0.0668160921, 0.1348834864", \
                    "0.0064623732, 0.0072333256, 0.0088516330, 0.0122736044, 0.0194582863, 0.0346239074, 0.0666457739, 0.1347200482", \
                    "0.0063466540, 0.0071150144, 0.0087262818, 0.0121422372, 0.0193283591, 0.0344751002, 0.0665036867, 0.1345883610", \
                    "0.0064175446, 0.0071741770, 0.0087637644, 0.0121577199, 0.0193030417, 0.0344344228, 0.0665143693, 0.1346097636", \
                    "0.0069897569, 0.0077323413, 0.0092989527, 0.0126580761, 0.0197649979, 0.0349110991, 0.0668846456, 0.1351021199", \
                    "0.0088105367, 0.0095436011, 0.0110755885, 0.0143900559, 0.0214470578, 0.0365477189, 0.0685617454, 0.1367139397");
                }
                when : "!A0&A1";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0106701639, 0.0100585847, 0.0086487614, 0.0054951086, -0.0013486010, -0.0162028062, -0.0480036756, -0.1158538967", \
                    "0.0106023238, 0.0099867125, 0.0085749532, 0.0054208364, -0.0014223932, -0.0162763583, -0.0480633718, -0.1159976248", \
                    "0.0104868976, 0.0098629344, 0.0084453991, 0.0052905623, -0.0015534033, -0.0164059765, -0.0481906059, -0.1161064589", \
                    "0.0103371612, 0.0096989740, 0.0082718547, 0.0051075299, -0.0017341637, -0.0165871529, -0.0483709504, -0.1162821314", \
                    "0.0102551832, 0.0095959400, 0.0081527887, 0.0049874239, -0.0018401257, -0.0167196429, -0.0485036164, -0.1164099174", \
                    "0.0103489360, 0.0096598847, 0.0081981094, 0.0050273206, -0.0018186450, -0.0166769461, -0.0484022636, -0.1163085326", \
                    "0.0108077762, 0.0101039249, 0.0086246136, 0.0054449128, -0.0014098208, -0.0162538019, -0.0481158074, -0.1160556924", \
                    "0.0120918906, 0.0113925354, 0.0099015441, 0.0067087873, -0.0001550183, -0.0150183435, -0.0467814049, -0.1144399620");
                }
                related_pin : "S";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0156894164, 0.0164311017, 0.0180238878, 0.0214220299, 0.0285377024, 0.0436104863, 0.0755319168, 0.1435542193", \
                    "0.0155962483, 0.0163328137, 0.0179207997, 0.0213189419, 0.0284334944, 0.0435069183, 0.0754302688, 0.1434325713", \
                    "0.0155030305, 0.0162296758, 0.0178144619, 0.0212087640, 0.0283258765, 0.0433996204, 0.0753272909, 0.1433156734", \
                    "0.0154460306, 0.0161697960, 0.0177497820, 0.0211394441, 0.0282523966, 0.0433288606, 0.0752579710, 0.1432530735", \
                    "0.0154489817, 0.0161818671, 0.0177631331, 0.0211515152, 0.0282587077, 0.0433310117, 0.0752662021, 0.1432606646", \
                    "0.0155863847, 0.0163381501, 0.0179262961, 0.0213145183, 0.0284034708, 0.0434421747, 0.0753036051, 0.1433110277", \
                    "0.0160905896, 0.0168471550, 0.0184423410, 0.0218155231, 0.0289167956, 0.0439916596, 0.0758546900, 0.1437749125", \
                    "0.0173912416, 0.0181482870, 0.0197341930, 0.0231150551, 0.0302008076, 0.0452249516, 0.0771583820, 0.1449346045");
                }
                when : "A0&!A1";
            }
            max_capacitance : 0.0808000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.2232320000, 0.2325920000, 0.2492420000, 0.2778710000, 0.3258070000, 0.4093610000, 0.5652400000, 0.8819690000", \
                    "0.2260370000, 0.2353950000, 0.2520470000, 0.2806810000, 0.3286250000, 0.4121980000, 0.5681100000, 0.8847350000", \
                    "0.2319610000, 0.2413090000, 0.2579540000, 0.2865860000, 0.3345330000, 0.4181090000, 0.5740500000, 0.8907650000", \
                    "0.2453180000, 0.2546580000, 0.2712730000, 0.2998710000, 0.3478050000, 0.4313860000, 0.5873290000, 0.9041070000", \
                    "0.2754220000, 0.2847490000, 0.3013520000, 0.3298920000, 0.3778020000, 0.4614050000, 0.6173570000, 0.9341470000", \
                    "0.3417830000, 0.3509900000, 0.3674300000, 0.3958470000, 0.4437230000, 0.5274190000, 0.6834480000, 1.0001900000", \
                    "0.4526850000, 0.4626570000, 0.4803530000, 0.5103860000, 0.5603260000, 0.6464850000, 0.8039720000, 1.1212200000", \
                    "0.5961730000, 0.6083120000, 0.6290310000, 0.6628880000, 0.7170620000, 0.8070180000, 0.9686650000, 1.2908600000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.1219240000, 0.1327490000, 0.1526250000, 0.1894690000, 0.2598060000, 0.4039680000, 0.7082220000, 1.3563900000", \
                    "0.1259410000, 0.1367620000, 0.1566300000, 0.1934740000, 0.2638330000, 0.4080310000, 0.7123300000, 1.3605000000", \
                    "0.1341890000, 0.1449990000, 0.1648370000, 0.2016450000, 0.2720160000, 0.4162530000, 0.7206130000, 1.3689000000", \
                    "0.1511430000, 0.1618890000, 0.1816110000, 0.2182940000, 0.2886450000, 0.4329860000, 0.7374430000, 1.3858600000", \
                    "0.1849960000, 0.1956840000, 0.2153170000, 0.2519330000, 0.3223210000, 0.4667970000, 0.7714310000, 1.4199700000", \
                    "0.2393390000, 0.2509100000, 0.2716130000, 0.3093290000, 0.3802450000, 0.5249540000, 0.8298720000, 1.4785100000", \
                    "0.3137920000, 0.3276130000, 0.3509980000, 0.3911140000, 0.4638190000, 0.6098480000, 0.9153900000, 1.5645200000", \
                    "0.4086050000, 0.4266690000, 0.4562590000, 0.5029700000, 0.5799080000, 0.7269350000, 1.0331500000, 1.6838500000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0454624000, 0.0518534000, 0.0638663000, 0.0865229000, 0.1297240000, 0.2172660000, 0.4053550000, 0.8212580000", \
                    "0.0454724000, 0.0518675000, 0.0638769000, 0.0865300000, 0.1297230000, 0.2172640000, 0.4053520000, 0.8212670000", \
                    "0.0454997000, 0.0519507000, 0.0639267000, 0.0865794000, 0.1297580000, 0.2172680000, 0.4053520000, 0.8212650000", \
                    "0.0455223000, 0.0518961000, 0.0639971000, 0.0866936000, 0.1298330000, 0.2173390000, 0.4053690000, 0.8212620000", \
                    "0.0455620000, 0.0519766000, 0.0640339000, 0.0868078000, 0.1301650000, 0.2175950000, 0.4054990000, 0.8212950000", \
                    "0.0454383000, 0.0519056000, 0.0640751000, 0.0868872000, 0.1303470000, 0.2176170000, 0.4058750000, 0.8213070000", \
                    "0.0532234000, 0.0593149000, 0.0709328000, 0.0933961000, 0.1363400000, 0.2232140000, 0.4085520000, 0.8226070000", \
                    "0.0686216000, 0.0752271000, 0.0867190000, 0.1078270000, 0.1492610000, 0.2339530000, 0.4185630000, 0.8298830000");
                }
                related_pin : "A0";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0505590000, 0.0600826000, 0.0798831000, 0.1229120000, 0.2174090000, 0.4264810000, 0.8780140000, 1.8434700000", \
                    "0.0505802000, 0.0601042000, 0.0799009000, 0.1229220000, 0.2174100000, 0.4264810000, 0.8780140000, 1.8434700000", \
                    "0.0506294000, 0.0601375000, 0.0799263000, 0.1229610000, 0.2174170000, 0.4264840000, 0.8780140000, 1.8434700000", \
                    "0.0505678000, 0.0601873000, 0.0800666000, 0.1230410000, 0.2174910000, 0.4264900000, 0.8780230000, 1.8434700000", \
                    "0.0514300000, 0.0609264000, 0.0806171000, 0.1234800000, 0.2177150000, 0.4265990000, 0.8780580000, 1.8434900000", \
                    "0.0581887000, 0.0672683000, 0.0858335000, 0.1271030000, 0.2194480000, 0.4269630000, 0.8782460000, 1.8434800000", \
                    "0.0721770000, 0.0810753000, 0.0977394000, 0.1354070000, 0.2246330000, 0.4300320000, 0.8791600000, 1.8438100000", \
                    "0.0952538000, 0.1059780000, 0.1224750000, 0.1556960000, 0.2362490000, 0.4343360000, 0.8818810000, 1.8458200000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.2620510000, 0.2720120000, 0.2895880000, 0.3194920000, 0.3689630000, 0.4541670000, 0.6116450000, 0.9297610000", \
                    "0.2658410000, 0.2757880000, 0.2933490000, 0.3232450000, 0.3727160000, 0.4579390000, 0.6154590000, 0.9335310000", \
                    "0.2732520000, 0.2831760000, 0.3007280000, 0.3306330000, 0.3801280000, 0.4653850000, 0.6229690000, 0.9411740000", \
                    "0.2878920000, 0.2978010000, 0.3153540000, 0.3452870000, 0.3949030000, 0.4803120000, 0.6380550000, 0.9564830000", \
                    "0.3161790000, 0.3260350000, 0.3435360000, 0.3734850000, 0.4232130000, 0.5088490000, 0.6668510000, 0.9855440000", \
                    "0.3717780000, 0.3814740000, 0.3987720000, 0.4285340000, 0.4781970000, 0.5639940000, 0.7222800000, 1.0411300000", \
                    "0.4647850000, 0.4753170000, 0.4938680000, 0.5254770000, 0.5774550000, 0.6653920000, 0.8248370000, 1.1441100000", \
                    "0.5923930000, 0.6044140000, 0.6254140000, 0.6608900000, 0.7179960000, 0.8121150000, 0.9771780000, 1.3000600000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.1460420000, 0.1573170000, 0.1779050000, 0.2158540000, 0.2877420000, 0.4335650000, 0.7392150000, 1.3885700000", \
                    "0.1497460000, 0.1610200000, 0.1816100000, 0.2195600000, 0.2914560000, 0.4372990000, 0.7429900000, 1.3923100000", \
                    "0.1576740000, 0.1689500000, 0.1895380000, 0.2274800000, 0.2993680000, 0.4452140000, 0.7509490000, 1.4003800000", \
                    "0.1744140000, 0.1856790000, 0.2062370000, 0.2441170000, 0.3159440000, 0.4617910000, 0.7675530000, 1.4170900000", \
                    "0.2096550000, 0.2208030000, 0.2411920000, 0.2788640000, 0.3505460000, 0.4963930000, 0.8022310000, 1.4518500000", \
                    "0.2743260000, 0.2858450000, 0.3066680000, 0.3445520000, 0.4161990000, 0.5620770000, 0.8680400000, 1.5177500000", \
                    "0.3671990000, 0.3803410000, 0.4030340000, 0.4427620000, 0.5157450000, 0.6625330000, 0.9687390000, 1.6188500000", \
                    "0.4904530000, 0.5072120000, 0.5347950000, 0.5792740000, 0.6550860000, 0.8022850000, 1.1094300000, 1.7603900000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0459240000, 0.0523212000, 0.0643370000, 0.0869810000, 0.1301420000, 0.2176200000, 0.4055980000, 0.8213630000", \
                    "0.0459473000, 0.0523317000, 0.0643482000, 0.0869908000, 0.1301470000, 0.2176200000, 0.4055990000, 0.8213530000", \
                    "0.0459825000, 0.0524210000, 0.0644040000, 0.0870096000, 0.1301810000, 0.2176350000, 0.4055940000, 0.8213640000", \
                    "0.0460043000, 0.0524307000, 0.0644658000, 0.0872216000, 0.1303050000, 0.2176990000, 0.4056190000, 0.8213600000", \
                    "0.0460333000, 0.0525087000, 0.0645496000, 0.0872247000, 0.1306250000, 0.2177700000, 0.4056560000, 0.8214000000", \
                    "0.0463575000, 0.0527709000, 0.0648521000, 0.0875701000, 0.1305440000, 0.2184840000, 0.4059090000, 0.8215790000", \
                    "0.0526947000, 0.0595936000, 0.0720273000, 0.0945303000, 0.1374130000, 0.2229660000, 0.4088440000, 0.8228090000", \
                    "0.0647041000, 0.0719902000, 0.0848987000, 0.1093160000, 0.1534210000, 0.2387990000, 0.4212530000, 0.8286880000");
                }
                related_pin : "A1";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0540475000, 0.0637850000, 0.0837451000, 0.1267020000, 0.2208260000, 0.4292880000, 0.8802230000, 1.8453400000", \
                    "0.0540509000, 0.0637927000, 0.0837508000, 0.1267030000, 0.2208240000, 0.4292860000, 0.8802230000, 1.8453400000", \
                    "0.0540619000, 0.0638128000, 0.0837838000, 0.1267200000, 0.2208240000, 0.4292850000, 0.8802220000, 1.8453400000", \
                    "0.0540163000, 0.0637266000, 0.0837375000, 0.1267620000, 0.2208710000, 0.4292810000, 0.8802230000, 1.8453400000", \
                    "0.0537370000, 0.0635166000, 0.0836296000, 0.1267220000, 0.2208840000, 0.4293280000, 0.8802410000, 1.8453500000", \
                    "0.0575727000, 0.0670169000, 0.0862322000, 0.1282350000, 0.2212850000, 0.4293960000, 0.8802960000, 1.8453800000", \
                    "0.0691321000, 0.0780895000, 0.0955309000, 0.1349990000, 0.2258250000, 0.4315380000, 0.8809880000, 1.8456800000", \
                    "0.0902513000, 0.0997788000, 0.1162980000, 0.1506000000, 0.2339770000, 0.4351730000, 0.8830410000, 1.8470000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.2581950000, 0.2681310000, 0.2856840000, 0.3155810000, 0.3650730000, 0.4503110000, 0.6077600000, 0.9260030000", \
                    "0.2617510000, 0.2716690000, 0.2892000000, 0.3190720000, 0.3685470000, 0.4537900000, 0.6113200000, 0.9293740000", \
                    "0.2696080000, 0.2794930000, 0.2969970000, 0.3268550000, 0.3763220000, 0.4615710000, 0.6191560000, 0.9373670000", \
                    "0.2853480000, 0.2952190000, 0.3126970000, 0.3425730000, 0.3921160000, 0.4774890000, 0.6352050000, 0.9536250000", \
                    "0.3149230000, 0.3247600000, 0.3422010000, 0.3720780000, 0.4217500000, 0.5073340000, 0.6652980000, 0.9839840000", \
                    "0.3714040000, 0.3810780000, 0.3983540000, 0.4280820000, 0.4777310000, 0.5635140000, 0.7217970000, 1.0406600000", \
                    "0.4640790000, 0.4745700000, 0.4931440000, 0.5247490000, 0.5767410000, 0.6647430000, 0.8244160000, 1.1439000000", \
                    "0.5904060000, 0.6023180000, 0.6233530000, 0.6589050000, 0.7160730000, 0.8101920000, 0.9753340000, 1.2982800000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.1478290000, 0.1577410000, 0.1764080000, 0.2121690000, 0.2824240000, 0.4277710000, 0.7335300000, 1.3829800000", \
                    "0.1520760000, 0.1619880000, 0.1806550000, 0.2164190000, 0.2866820000, 0.4320490000, 0.7378370000, 1.3872400000", \
                    "0.1601680000, 0.1700860000, 0.1887580000, 0.2245210000, 0.2947840000, 0.4401610000, 0.7459840000, 1.3956500000", \
                    "0.1751870000, 0.1851210000, 0.2038170000, 0.2395830000, 0.3098100000, 0.4551840000, 0.7610110000, 1.4106700000", \
                    "0.2052350000, 0.2151230000, 0.2337320000, 0.2693850000, 0.3395510000, 0.4849400000, 0.7908080000, 1.4405000000", \
                    "0.2607160000, 0.2709000000, 0.2898550000, 0.3257390000, 0.3958230000, 0.5412910000, 0.8473050000, 1.4970900000", \
                    "0.3462710000, 0.3572680000, 0.3773650000, 0.4143950000, 0.4852970000, 0.6311490000, 0.9374660000, 1.5866400000", \
                    "0.4662790000, 0.4792520000, 0.5018930000, 0.5416970000, 0.6143620000, 0.7604870000, 1.0674100000, 1.7161100000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0455198000, 0.0519242000, 0.0639567000, 0.0866236000, 0.1297930000, 0.2172950000, 0.4053650000, 0.8212650000", \
                    "0.0455311000, 0.0519392000, 0.0639698000, 0.0866350000, 0.1298010000, 0.2172940000, 0.4053670000, 0.8212720000", \
                    "0.0455942000, 0.0520226000, 0.0640099000, 0.0866609000, 0.1298330000, 0.2173110000, 0.4053620000, 0.8212670000", \
                    "0.0455819000, 0.0519924000, 0.0641219000, 0.0868277000, 0.1299530000, 0.2173450000, 0.4053800000, 0.8212730000", \
                    "0.0456702000, 0.0520497000, 0.0641704000, 0.0869152000, 0.1303000000, 0.2174930000, 0.4054330000, 0.8213130000", \
                    "0.0460265000, 0.0524238000, 0.0645239000, 0.0872127000, 0.1302330000, 0.2181860000, 0.4057030000, 0.8214840000", \
                    "0.0524123000, 0.0592719000, 0.0716516000, 0.0942051000, 0.1370700000, 0.2227380000, 0.4088850000, 0.8229410000", \
                    "0.0643301000, 0.0718320000, 0.0847923000, 0.1093310000, 0.1530320000, 0.2385240000, 0.4209250000, 0.8286440000");
                }
                related_pin : "S";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0476105000, 0.0573459000, 0.0775819000, 0.1214130000, 0.2174150000, 0.4280640000, 0.8801200000, 1.8454300000", \
                    "0.0476163000, 0.0573567000, 0.0775900000, 0.1214130000, 0.2174160000, 0.4280630000, 0.8801210000, 1.8454300000", \
                    "0.0476594000, 0.0574176000, 0.0776424000, 0.1214420000, 0.2174240000, 0.4280660000, 0.8801200000, 1.8454300000", \
                    "0.0477075000, 0.0574289000, 0.0776295000, 0.1214670000, 0.2174610000, 0.4280710000, 0.8801250000, 1.8454400000", \
                    "0.0475668000, 0.0574090000, 0.0776712000, 0.1215210000, 0.2175010000, 0.4281110000, 0.8801440000, 1.8454400000", \
                    "0.0501340000, 0.0596461000, 0.0795478000, 0.1225780000, 0.2179530000, 0.4282030000, 0.8801340000, 1.8455100000", \
                    "0.0559854000, 0.0653982000, 0.0849773000, 0.1268590000, 0.2204920000, 0.4294760000, 0.8808630000, 1.8455300000", \
                    "0.0693091000, 0.0787189000, 0.0969072000, 0.1363350000, 0.2257800000, 0.4318240000, 0.8819240000, 1.8471400000");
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
                    values("0.2503780000, 0.2597920000, 0.2765290000, 0.3052740000, 0.3533390000, 0.4370210000, 0.5929640000, 0.9095350000", \
                    "0.2549160000, 0.2643300000, 0.2810690000, 0.3098160000, 0.3578880000, 0.4415950000, 0.5975980000, 0.9141480000", \
                    "0.2635830000, 0.2729860000, 0.2897200000, 0.3184700000, 0.3665460000, 0.4502590000, 0.6063100000, 0.9230560000", \
                    "0.2798940000, 0.2892940000, 0.3060080000, 0.3347510000, 0.3828200000, 0.4665350000, 0.6225880000, 0.9393720000", \
                    "0.3058280000, 0.3152360000, 0.3319410000, 0.3606970000, 0.4088420000, 0.4925670000, 0.6486030000, 0.9654230000", \
                    "0.3427790000, 0.3521730000, 0.3688630000, 0.3975970000, 0.4457390000, 0.5297110000, 0.6857900000, 1.0025200000", \
                    "0.3936320000, 0.4030260000, 0.4196950000, 0.4484550000, 0.4965460000, 0.5804560000, 0.7373060000, 1.0546900000", \
                    "0.4625730000, 0.4718220000, 0.4885090000, 0.5172410000, 0.5654010000, 0.6494300000, 0.8061950000, 1.1250100000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.1877420000, 0.1977300000, 0.2161140000, 0.2511210000, 0.3203140000, 0.4644800000, 0.7691340000, 1.4178700000", \
                    "0.1913650000, 0.2012850000, 0.2196250000, 0.2546210000, 0.3238130000, 0.4679970000, 0.7727200000, 1.4213000000", \
                    "0.1996860000, 0.2094960000, 0.2277600000, 0.2627270000, 0.3319120000, 0.4760920000, 0.7808460000, 1.4295600000", \
                    "0.2179560000, 0.2276310000, 0.2458060000, 0.2807830000, 0.3499580000, 0.4941260000, 0.7988770000, 1.4476400000", \
                    "0.2536110000, 0.2631740000, 0.2812770000, 0.3161660000, 0.3853350000, 0.5295280000, 0.8342810000, 1.4830200000", \
                    "0.3053480000, 0.3149190000, 0.3330480000, 0.3679820000, 0.4372160000, 0.5817730000, 0.8868900000, 1.5356200000", \
                    "0.3730170000, 0.3826250000, 0.4007890000, 0.4356870000, 0.5049660000, 0.6494910000, 0.9544380000, 1.6022900000", \
                    "0.4594630000, 0.4693400000, 0.4876080000, 0.5226780000, 0.5919870000, 0.7365170000, 1.0411000000, 1.6897700000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0458977000, 0.0522819000, 0.0642795000, 0.0869227000, 0.1301090000, 0.2176090000, 0.4055960000, 0.8213520000", \
                    "0.0459065000, 0.0523012000, 0.0642964000, 0.0869284000, 0.1301120000, 0.2176080000, 0.4055920000, 0.8213650000", \
                    "0.0459562000, 0.0523807000, 0.0643299000, 0.0869883000, 0.1301470000, 0.2176190000, 0.4055960000, 0.8213530000", \
                    "0.0460079000, 0.0524077000, 0.0644328000, 0.0870597000, 0.1302150000, 0.2176840000, 0.4056010000, 0.8213650000", \
                    "0.0460485000, 0.0524006000, 0.0644844000, 0.0871961000, 0.1305860000, 0.2178150000, 0.4056950000, 0.8214010000", \
                    "0.0461668000, 0.0525285000, 0.0646599000, 0.0872370000, 0.1307410000, 0.2181260000, 0.4061160000, 0.8214700000", \
                    "0.0464973000, 0.0527371000, 0.0648606000, 0.0876764000, 0.1308010000, 0.2185100000, 0.4069800000, 0.8218970000", \
                    "0.0477391000, 0.0536096000, 0.0661595000, 0.0883957000, 0.1316700000, 0.2193160000, 0.4069360000, 0.8217830000");
                }
                related_pin : "S";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0440360000, 0.0537466000, 0.0740517000, 0.1181480000, 0.2145270000, 0.4255440000, 0.8779140000, 1.8434200000", \
                    "0.0440602000, 0.0537630000, 0.0740603000, 0.1181570000, 0.2145340000, 0.4255540000, 0.8779310000, 1.8434600000", \
                    "0.0440964000, 0.0538178000, 0.0741110000, 0.1181650000, 0.2145380000, 0.4255590000, 0.8779340000, 1.8434700000", \
                    "0.0441176000, 0.0538520000, 0.0741605000, 0.1182260000, 0.2145490000, 0.4255780000, 0.8779400000, 1.8434700000", \
                    "0.0442104000, 0.0538916000, 0.0742307000, 0.1182760000, 0.2146680000, 0.4256160000, 0.8779700000, 1.8434900000", \
                    "0.0445876000, 0.0542843000, 0.0744602000, 0.1186260000, 0.2148110000, 0.4257630000, 0.8781450000, 1.8434900000", \
                    "0.0456618000, 0.0551348000, 0.0751571000, 0.1190650000, 0.2149750000, 0.4257320000, 0.8780300000, 1.8438200000", \
                    "0.0479560000, 0.0572743000, 0.0764931000, 0.1201530000, 0.2153170000, 0.4261670000, 0.8785020000, 1.8441900000");
                }
                sdf_cond : "A0==1'b1 && A1==1'b0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&!A1";
            }
        }
    }

}
