library ("egret_sc__einvp_1__tt_025C_1v80") {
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

    cell ("egret_sc__einvp_1") {
        leakage_power () {
            value : 0.4549230000;
            when : "A&TE";
        }
        leakage_power () {
            value : 0.0089142480;
            when : "A&!TE";
        }
        leakage_power () {
            value : 0.2308410000;
            when : "!A&TE";
        }
        leakage_power () {
            value : 0.0066302460;
            when : "!A&!TE";
        }
        area : 6.5688000000;
        cell_leakage_power : 0.1753271235;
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
        pin ("A") {
            capacitance : 0.0020953556;
            direction : "input";
            fall_capacitance : 0.0020943667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020963444;
        }
        pin ("TE") {
            capacitance : 0.0028590194;
            direction : "input";
            fall_capacitance : 0.0028760333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028420056;
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("-0.0012876670, -0.0021504639, -0.0040321739, -0.0081465319, -0.0169607287, -0.0358983965, -0.0762284152, -0.1622382113", \
                    "-0.0013871699, -0.0022292146, -0.0040768219, -0.0081549513, -0.0169422021, -0.0358632271, -0.0761851260, -0.1621856272", \
                    "-0.0015179813, -0.0023551930, -0.0041743765, -0.0082101591, -0.0169579827, -0.0358517557, -0.0761589610, -0.1621646387", \
                    "-0.0016517707, -0.0024967080, -0.0043168113, -0.0083240404, -0.0170227420, -0.0358773416, -0.0761579599, -0.1621504785", \
                    "-0.0016803271, -0.0025690530, -0.0044334200, -0.0084564028, -0.0171312058, -0.0359409458, -0.0761872213, -0.1621585570", \
                    "-0.0013782368, -0.0023492821, -0.0043283920, -0.0084658296, -0.0172034472, -0.0360109281, -0.0762279735, -0.1621776807", \
                    "-0.0002903383, -0.0013818342, -0.0035655690, -0.0079784475, -0.0169678541, -0.0359290155, -0.0762060062, -0.1621633085", \
                    "0.0024417771, 0.0012107362, -0.0012407297, -0.0061198374, -0.0157120230, -0.0351951988, -0.0758034439, -0.1619440726");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0067448774, 0.0077811357, 0.0098578981, 0.0141334931, 0.0230517641, 0.0420417190, 0.0824000968, 0.1684170181", \
                    "0.0065651974, 0.0075993676, 0.0097007181, 0.0140312491, 0.0230024400, 0.0420330749, 0.0824038727, 0.1684260141", \
                    "0.0064184711, 0.0074199714, 0.0095050139, 0.0138582609, 0.0228906518, 0.0419767267, 0.0823896445, 0.1684404058", \
                    "0.0063774683, 0.0073363626, 0.0093597550, 0.0136687041, 0.0227169350, 0.0418629499, 0.0823287877, 0.1684205890", \
                    "0.0065228919, 0.0074398282, 0.0093883226, 0.0135990097, 0.0225687606, 0.0417066755, 0.0822239933, 0.1683575546", \
                    "0.0070086955, 0.0078835478, 0.0097580982, 0.0138431993, 0.0226426702, 0.0416450451, 0.0821130429, 0.1682800842", \
                    "0.0082100693, 0.0090247295, 0.0108040960, 0.0147372950, 0.0233103259, 0.0420193008, 0.0822356586, 0.1682691400", \
                    "0.0109689222, 0.0116785164, 0.0132935969, 0.0170015799, 0.0252642908, 0.0435304657, 0.0832055635, 0.1687584449");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0072237206, 0.0072662186, 0.0073265006, 0.0073943966, 0.0074520686, 0.0074917766, 0.0075076166, 0.0075246806", \
                    "0.0070769305, 0.0071197525, 0.0071805385, 0.0072489565, 0.0073070605, 0.0073461745, 0.0073675945, 0.0073650385", \
                    "0.0069593362, 0.0070016002, 0.0070631602, 0.0071328922, 0.0071920402, 0.0072317302, 0.0072543742, 0.0072570202", \
                    "0.0069380777, 0.0069785957, 0.0070414697, 0.0071077997, 0.0071745437, 0.0072165917, 0.0072403157, 0.0072418457", \
                    "0.0071156648, 0.0071575328, 0.0072204248, 0.0072975368, 0.0073806608, 0.0073965368, 0.0074225108, 0.0074358488", \
                    "0.0077037407, 0.0077438087, 0.0078050807, 0.0078808787, 0.0079567487, 0.0079877267, 0.0080841347, 0.0080985347", \
                    "0.0091890246, 0.0092259426, 0.0092835606, 0.0093571986, 0.0094256886, 0.0094766286, 0.0094878606, 0.0094226826", \
                    "0.0126407861, 0.0126741401, 0.0127271321, 0.0127952441, 0.0128610881, 0.0129046841, 0.0129403601, 0.0131059781");
                }
                related_pin : "TE";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0060261014, 0.0070275657, 0.0091135981, 0.0134476931, 0.0224253641, 0.0414644590, 0.0818629768, 0.1678752181", \
                    "0.0058508494, 0.0068538076, 0.0089443041, 0.0132842491, 0.0222711000, 0.0413148749, 0.0816903527, 0.1676700141", \
                    "0.0056732531, 0.0066685794, 0.0087634139, 0.0131091009, 0.0221078318, 0.0411672667, 0.0815647045, 0.1676448058", \
                    "0.0055610063, 0.0065598786, 0.0086560990, 0.0130043241, 0.0220062950, 0.0410837299, 0.0814979077, 0.1675943890", \
                    "0.0056226759, 0.0066205942, 0.0086826326, 0.0130363297, 0.0220230006, 0.0411603755, 0.0815997533, 0.1676825546", \
                    "0.0060724795, 0.0070641518, 0.0091175142, 0.0134351393, 0.0224351302, 0.0415831251, 0.0818862429, 0.1680010842", \
                    "0.0074290673, 0.0084138635, 0.0104475160, 0.0147435950, 0.0236791459, 0.0427315608, 0.0831576186, 0.1693851400", \
                    "0.0108494202, 0.0118018344, 0.0138314189, 0.0180311799, 0.0268772708, 0.0458398657, 0.0862936435, 0.1723746449");
                }
                when : "!A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0016187228, 0.0007219959, -0.0011951579, -0.0053377093, -0.0141708259, -0.0331182623, -0.0734343994, -0.1594738289", \
                    "0.0015271309, 0.0006246980, -0.0012990799, -0.0054475533, -0.0142843239, -0.0332355043, -0.0735899994, -0.1596982068", \
                    "0.0014145607, 0.0005049818, -0.0014246461, -0.0055784115, -0.0144191061, -0.0333713125, -0.0737193996, -0.1597353031", \
                    "0.0013389095, 0.0004283766, -0.0014984253, -0.0056511826, -0.0145082572, -0.0334607516, -0.0737983627, -0.1597680602", \
                    "0.0014018237, 0.0004944768, -0.0014440070, -0.0056005084, -0.0144015670, -0.0333616754, -0.0737004205, -0.1597230380", \
                    "0.0018654370, 0.0009521141, -0.0009836338, -0.0051389292, -0.0139796238, -0.0329023461, -0.0732954693, -0.1593180867", \
                    "0.0032699267, 0.0023574858, 0.0004150779, -0.0037452215, -0.0125875541, -0.0315624765, -0.0720114536, -0.1577045091", \
                    "0.0067229151, 0.0058091242, 0.0038708203, -0.0003014670, -0.0091615836, -0.0281029180, -0.0684478732, -0.1542825166");
                }
                related_pin : "TE";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0070102754, 0.0070024094, 0.0069904934, 0.0069760574, 0.0069631334, 0.0069544574, 0.0069431714, 0.0069538994", \
                    "0.0068565012, 0.0068501472, 0.0068401572, 0.0068275392, 0.0068156232, 0.0068068752, 0.0068012232, 0.0068019612", \
                    "0.0067367829, 0.0067313469, 0.0067236069, 0.0067133829, 0.0067030689, 0.0066950949, 0.0066905769, 0.0066765729", \
                    "0.0067179543, 0.0067126443, 0.0067077123, 0.0066949683, 0.0066909903, 0.0066842223, 0.0066796863, 0.0066672843", \
                    "0.0069048289, 0.0069009769, 0.0068969629, 0.0068917789, 0.0068930029, 0.0068725369, 0.0068687029, 0.0068663269", \
                    "0.0075077542, 0.0075046222, 0.0075004642, 0.0074946142, 0.0074944522, 0.0074828962, 0.0075326842, 0.0075307042", \
                    "0.0090120447, 0.0090092907, 0.0090048807, 0.0090003087, 0.0089976447, 0.0089984547, 0.0089759547, 0.0088874307", \
                    "0.0124864653, 0.0124843233, 0.0124813713, 0.0124768893, 0.0124736853, 0.0124678713, 0.0124745313, 0.0126505713");
                }
                when : "A";
            }
            max_capacitance : 0.0539000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            three_state : "!TE";
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0222923000, 0.0267460000, 0.0358121000, 0.0548138000, 0.0947637000, 0.1800130000, 0.3611890000, 0.7475060000", \
                    "0.0256576000, 0.0301615000, 0.0393458000, 0.0584838000, 0.0985474000, 0.1838870000, 0.3651530000, 0.7514300000", \
                    "0.0328467000, 0.0374551000, 0.0466182000, 0.0658742000, 0.1060770000, 0.1915270000, 0.3728970000, 0.7593210000", \
                    "0.0422885000, 0.0491090000, 0.0610108000, 0.0811071000, 0.1213800000, 0.2069370000, 0.3883870000, 0.7749450000", \
                    "0.0526100000, 0.0624585000, 0.0796868000, 0.1082810000, 0.1530650000, 0.2385270000, 0.4200010000, 0.8065880000", \
                    "0.0622332000, 0.0761369000, 0.1006540000, 0.1416850000, 0.2058910000, 0.3040480000, 0.4850650000, 0.8714540000", \
                    "0.0664530000, 0.0860489000, 0.1206040000, 0.1787200000, 0.2704590000, 0.4108010000, 0.6200270000, 1.0051300000", \
                    "0.0536330000, 0.0812342000, 0.1299370000, 0.2118200000, 0.3413650000, 0.5413240000, 0.8396680000, 1.2818900000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0446124000, 0.0561686000, 0.0792826000, 0.1267840000, 0.2256680000, 0.4360700000, 0.8829730000, 1.8354800000", \
                    "0.0464099000, 0.0579089000, 0.0812491000, 0.1292850000, 0.2287140000, 0.4395110000, 0.8866410000, 1.8392700000", \
                    "0.0524857000, 0.0635857000, 0.0866733000, 0.1349060000, 0.2349140000, 0.4462720000, 0.8938080000, 1.8467300000", \
                    "0.0678796000, 0.0783922000, 0.1005320000, 0.1481950000, 0.2482950000, 0.4601990000, 0.9082670000, 1.8616100000", \
                    "0.0900814000, 0.1050970000, 0.1317160000, 0.1788420000, 0.2778910000, 0.4896150000, 0.9380940000, 1.8918800000", \
                    "0.1198620000, 0.1405070000, 0.1774760000, 0.2402760000, 0.3429280000, 0.5527180000, 1.0004200000, 1.9542800000", \
                    "0.1630270000, 0.1898980000, 0.2393060000, 0.3258330000, 0.4658150000, 0.6882520000, 1.1323400000, 2.0841900000", \
                    "0.2317400000, 0.2659440000, 0.3291860000, 0.4426050000, 0.6339200000, 0.9387260000, 1.4114900000, 2.3562900000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0180250000, 0.0237929000, 0.0358653000, 0.0615412000, 0.1157920000, 0.2317570000, 0.4784140000, 1.0043800000", \
                    "0.0178970000, 0.0237160000, 0.0358364000, 0.0615315000, 0.1157910000, 0.2317580000, 0.4784180000, 1.0043800000", \
                    "0.0203459000, 0.0251051000, 0.0361381000, 0.0614797000, 0.1158010000, 0.2317620000, 0.4784160000, 1.0043800000", \
                    "0.0282962000, 0.0337601000, 0.0430181000, 0.0643908000, 0.1157940000, 0.2318090000, 0.4784190000, 1.0043800000", \
                    "0.0417523000, 0.0484137000, 0.0605773000, 0.0821781000, 0.1250620000, 0.2324680000, 0.4785220000, 1.0044100000", \
                    "0.0645749000, 0.0736491000, 0.0896103000, 0.1172770000, 0.1637580000, 0.2541110000, 0.4804880000, 1.0045600000", \
                    "0.1038370000, 0.1162360000, 0.1379630000, 0.1748950000, 0.2354620000, 0.3350620000, 0.5259180000, 1.0079200000", \
                    "0.1719390000, 0.1893160000, 0.2199000000, 0.2705690000, 0.3519420000, 0.4824800000, 0.6934700000, 1.0989400000");
                }
                related_pin : "A";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0504939000, 0.0655105000, 0.0968555000, 0.1636400000, 0.3052400000, 0.6084800000, 1.2537200000, 2.6296600000", \
                    "0.0502754000, 0.0653979000, 0.0968314000, 0.1636410000, 0.3052410000, 0.6084800000, 1.2537200000, 2.6296600000", \
                    "0.0494837000, 0.0649266000, 0.0966947000, 0.1636400000, 0.3052470000, 0.6084800000, 1.2537200000, 2.6296600000", \
                    "0.0560557000, 0.0685966000, 0.0971920000, 0.1635150000, 0.3052650000, 0.6084960000, 1.2537300000, 2.6296600000", \
                    "0.0750418000, 0.0884512000, 0.1119020000, 0.1688400000, 0.3050920000, 0.6085260000, 1.2537500000, 2.6296700000", \
                    "0.0998864000, 0.1179030000, 0.1499750000, 0.2041620000, 0.3209200000, 0.6084790000, 1.2538300000, 2.6297300000", \
                    "0.1391780000, 0.1624700000, 0.2049690000, 0.2781770000, 0.3969350000, 0.6443570000, 1.2540400000, 2.6299300000", \
                    "0.2051000000, 0.2332540000, 0.2871190000, 0.3846810000, 0.5455290000, 0.8010880000, 1.3273900000, 2.6305100000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0244889000, 0.0292998000, 0.0389292000, 0.0583892000, 0.0984992000, 0.1838240000, 0.3650550000, 0.7513940000", \
                    "0.0288769000, 0.0336896000, 0.0433122000, 0.0627632000, 0.1028750000, 0.1882160000, 0.3694870000, 0.7559490000", \
                    "0.0360284000, 0.0410145000, 0.0506708000, 0.0701598000, 0.1102770000, 0.1956220000, 0.3769360000, 0.7634240000", \
                    "0.0461315000, 0.0523095000, 0.0634860000, 0.0837778000, 0.1239980000, 0.2093820000, 0.3907190000, 0.7772240000", \
                    "0.0584744000, 0.0672358000, 0.0822272000, 0.1072480000, 0.1506370000, 0.2363750000, 0.4178130000, 0.8043700000", \
                    "0.0689198000, 0.0821555000, 0.1044620000, 0.1398730000, 0.1952140000, 0.2897460000, 0.4720860000, 0.8589160000", \
                    "0.0658188000, 0.0866652000, 0.1212990000, 0.1753410000, 0.2556720000, 0.3785340000, 0.5809960000, 0.9697920000", \
                    "0.0185206000, 0.0523999000, 0.1080950000, 0.1941350000, 0.3174710000, 0.4971970000, 0.7617700000, 1.1928800000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0676238000, 0.0791088000, 0.1025110000, 0.1506360000, 0.2500760000, 0.4608540000, 0.9080060000, 1.8610900000", \
                    "0.0708387000, 0.0823839000, 0.1058590000, 0.1540540000, 0.2535850000, 0.4644530000, 0.9117720000, 1.8647800000", \
                    "0.0780090000, 0.0895697000, 0.1131070000, 0.1613710000, 0.2610250000, 0.4720590000, 0.9194690000, 1.8723800000", \
                    "0.0890315000, 0.1006250000, 0.1241650000, 0.1725880000, 0.2723670000, 0.4835800000, 0.9310790000, 1.8842500000", \
                    "0.1027210000, 0.1143950000, 0.1377210000, 0.1862060000, 0.2857370000, 0.4975250000, 0.9452720000, 1.8985000000", \
                    "0.1185080000, 0.1302650000, 0.1536060000, 0.2015110000, 0.3013280000, 0.5125370000, 0.9620140000, 1.9155500000", \
                    "0.1328480000, 0.1452190000, 0.1689290000, 0.2171310000, 0.3163500000, 0.5278370000, 0.9752040000, 1.9275800000", \
                    "0.1357900000, 0.1501620000, 0.1760930000, 0.2251750000, 0.3248620000, 0.5364630000, 0.9840270000, 1.9349000000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0203448000, 0.0259394000, 0.0375766000, 0.0624967000, 0.1160240000, 0.2317670000, 0.4784140000, 1.0043700000", \
                    "0.0203902000, 0.0259014000, 0.0375238000, 0.0624635000, 0.1160170000, 0.2317670000, 0.4784190000, 1.0043700000", \
                    "0.0220418000, 0.0270393000, 0.0379094000, 0.0625404000, 0.1160460000, 0.2317770000, 0.4784140000, 1.0043800000", \
                    "0.0280032000, 0.0324097000, 0.0420100000, 0.0646068000, 0.1162310000, 0.2318000000, 0.4784360000, 1.0043800000", \
                    "0.0403071000, 0.0449683000, 0.0547093000, 0.0751762000, 0.1218020000, 0.2327030000, 0.4785070000, 1.0044200000", \
                    "0.0630127000, 0.0686587000, 0.0796131000, 0.1014970000, 0.1461880000, 0.2451800000, 0.4803460000, 1.0045100000", \
                    "0.1038000000, 0.1107840000, 0.1245470000, 0.1510010000, 0.2003530000, 0.2983940000, 0.5080290000, 1.0084500000", \
                    "0.1775850000, 0.1862040000, 0.2048480000, 0.2390900000, 0.3005380000, 0.4111140000, 0.6189290000, 1.0635800000");
                }
                related_pin : "TE";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0516406000, 0.0660897000, 0.0970223000, 0.1636580000, 0.3052400000, 0.6084800000, 1.2537200000, 2.6296600000", \
                    "0.0517352000, 0.0661334000, 0.0970340000, 0.1636610000, 0.3052400000, 0.6084800000, 1.2537200000, 2.6296600000", \
                    "0.0518619000, 0.0661928000, 0.0970600000, 0.1636730000, 0.3052450000, 0.6084830000, 1.2537200000, 2.6296600000", \
                    "0.0523598000, 0.0664733000, 0.0971562000, 0.1637230000, 0.3052750000, 0.6084970000, 1.2537200000, 2.6296600000", \
                    "0.0529114000, 0.0670083000, 0.0975541000, 0.1639510000, 0.3053680000, 0.6085490000, 1.2537500000, 2.6296700000", \
                    "0.0544392000, 0.0679640000, 0.0979741000, 0.1640670000, 0.3055890000, 0.6087320000, 1.2537900000, 2.6297200000", \
                    "0.0590136000, 0.0713366000, 0.0999096000, 0.1648020000, 0.3058120000, 0.6089630000, 1.2542300000, 2.6297900000", \
                    "0.0702222000, 0.0805178000, 0.1066110000, 0.1685860000, 0.3076220000, 0.6098750000, 1.2545000000, 2.6302400000");
                }
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0488138000, 0.0488138000, 0.0488138000, 0.0488138000, 0.0488138000, 0.0488138000, 0.0488138000, 0.0488138000", \
                    "0.0523899000, 0.0523899000, 0.0523899000, 0.0523899000, 0.0523899000, 0.0523899000, 0.0523899000, 0.0523899000", \
                    "0.0605099000, 0.0605099000, 0.0605099000, 0.0605099000, 0.0605099000, 0.0605099000, 0.0605099000, 0.0605099000", \
                    "0.0762633000, 0.0762633000, 0.0762633000, 0.0762633000, 0.0762633000, 0.0762633000, 0.0762633000, 0.0762633000", \
                    "0.0956041000, 0.0956041000, 0.0956041000, 0.0956041000, 0.0956041000, 0.0956041000, 0.0956041000, 0.0956041000", \
                    "0.1199130000, 0.1199130000, 0.1199130000, 0.1199130000, 0.1199130000, 0.1199130000, 0.1199130000, 0.1199130000", \
                    "0.1546370000, 0.1546370000, 0.1546370000, 0.1546370000, 0.1546370000, 0.1546370000, 0.1546370000, 0.1546370000", \
                    "0.2071520000, 0.2071520000, 0.2071520000, 0.2071520000, 0.2071520000, 0.2071520000, 0.2071520000, 0.2071520000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0088985000, 0.0088985000, 0.0088985000, 0.0088985000, 0.0088985000, 0.0088985000, 0.0088985000, 0.0088985000", \
                    "0.0068830900, 0.0068830900, 0.0068830900, 0.0068830900, 0.0068830900, 0.0068830900, 0.0068830900, 0.0068830900", \
                    "0.0031689700, 0.0031689700, 0.0031689700, 0.0031689700, 0.0031689700, 0.0031689700, 0.0031689700, 0.0031689700", \
                    "-0.0023783100, -0.0023783100, -0.0023783100, -0.0023783100, -0.0023783100, -0.0023783100, -0.0023783100, -0.0023783100", \
                    "-0.0139390000, -0.0139390000, -0.0139390000, -0.0139390000, -0.0139390000, -0.0139390000, -0.0139390000, -0.0139390000", \
                    "-0.0378147000, -0.0378147000, -0.0378147000, -0.0378147000, -0.0378147000, -0.0378147000, -0.0378147000, -0.0378147000", \
                    "-0.0872611000, -0.0872611000, -0.0872611000, -0.0872611000, -0.0872611000, -0.0872611000, -0.0872611000, -0.0872611000", \
                    "-0.1886660000, -0.1886660000, -0.1886660000, -0.1886660000, -0.1886660000, -0.1886660000, -0.1886660000, -0.1886660000");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE";
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
            }
        }
    }

}
