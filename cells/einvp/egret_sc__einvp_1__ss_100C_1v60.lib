library ("egret_sc__einvp_1__ss_100C_1v60") {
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

    cell ("egret_sc__einvp_1") {
        leakage_power () {
            value : 3.1179200000;
            when : "A&TE";
        }
        leakage_power () {
            value : 0.0247641600;
            when : "A&!TE";
        }
        leakage_power () {
            value : 1.5680880000;
            when : "!A&TE";
        }
        leakage_power () {
            value : 0.0156599680;
            when : "!A&!TE";
        }
        area : 6.5688000000;
        cell_leakage_power : 1.1816080320;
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
            capacitance : 0.0020582969;
            direction : "input";
            fall_capacitance : 0.0020573563;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020592375;
        }
        pin ("TE") {
            capacitance : 0.0027955937;
            direction : "input";
            fall_capacitance : 0.0028125312;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027786562;
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("-0.0008975664, -0.0015879274, -0.0030850054, -0.0063440805, -0.0133138004, -0.0282795884, -0.0601479481, -0.1281106992", \
                    "-0.0009682545, -0.0016391611, -0.0031092647, -0.0063432190, -0.0132949798, -0.0282503804, -0.0601126930, -0.1280679808", \
                    "-0.0010733577, -0.0017328403, -0.0031749551, -0.0063742371, -0.0132971654, -0.0282339239, -0.0600868687, -0.1280451050", \
                    "-0.0011980104, -0.0018585314, -0.0032866846, -0.0064513154, -0.0133365032, -0.0282442041, -0.0600785270, -0.1280283628", \
                    "-0.0012876190, -0.0019688376, -0.0034159428, -0.0065726216, -0.0134212007, -0.0282891284, -0.0600962029, -0.1280303636", \
                    "-0.0012324692, -0.0019549869, -0.0034588314, -0.0066652397, -0.0135222413, -0.0283608733, -0.0601356491, -0.1280476268", \
                    "-0.0008380115, -0.0016197996, -0.0032188585, -0.0065502780, -0.0135146428, -0.0283996412, -0.0601702163, -0.1280658365", \
                    "0.0002878492, -0.0005754926, -0.0023161210, -0.0058607934, -0.0130779313, -0.0281800403, -0.0600717173, -0.1280166992");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0055169602, 0.0063085701, 0.0079102079, 0.0112497314, 0.0182681271, 0.0332517751, 0.0651099183, 0.1330540685", \
                    "0.0054036688, 0.0062094387, 0.0078398764, 0.0112157839, 0.0182610597, 0.0332650277, 0.0651346909, 0.1330668411", \
                    "0.0052757888, 0.0060761188, 0.0077210365, 0.0111312480, 0.0182186038, 0.0332513718, 0.0651424750, 0.1330891851", \
                    "0.0051826026, 0.0059605006, 0.0075855623, 0.0110026538, 0.0181263295, 0.0332024576, 0.0651218807, 0.1330890709", \
                    "0.0051813450, 0.0059280909, 0.0075056807, 0.0108848202, 0.0180060959, 0.0331107039, 0.0650717271, 0.1330616373", \
                    "0.0053447067, 0.0060615487, 0.0075864984, 0.0108846619, 0.0179310576, 0.0330150256, 0.0649914088, 0.1330195590", \
                    "0.0058294387, 0.0065123606, 0.0079790543, 0.0111795218, 0.0180887976, 0.0330436456, 0.0649560288, 0.1329721790", \
                    "0.0070021861, 0.0076316361, 0.0090128738, 0.0120866373, 0.0188109530, 0.0335144410, 0.0651916242, 0.1330581744");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0058884879, 0.0059239119, 0.0059754319, 0.0060351919, 0.0060876239, 0.0061247279, 0.0061433199, 0.0061641039", \
                    "0.0057902636, 0.0058259116, 0.0058776556, 0.0059375116, 0.0059896716, 0.0060253036, 0.0060450796, 0.0060512236", \
                    "0.0056846951, 0.0057195911, 0.0057716071, 0.0058320391, 0.0058846151, 0.0059205831, 0.0059415111, 0.0059458471", \
                    "0.0056073819, 0.0056416059, 0.0056939899, 0.0057508059, 0.0058057659, 0.0058430299, 0.0058642619, 0.0058734139", \
                    "0.0056148036, 0.0056496516, 0.0057018756, 0.0057675396, 0.0058298276, 0.0058825796, 0.0059059876, 0.0059181156", \
                    "0.0057947988, 0.0058280628, 0.0058797748, 0.0059451668, 0.0060077908, 0.0060651828, 0.0060963988, 0.0061102068", \
                    "0.0063460370, 0.0063770290, 0.0064265970, 0.0064915090, 0.0065570450, 0.0066098770, 0.0066237490, 0.0065946770", \
                    "0.0077102090, 0.0077386890, 0.0077846570, 0.0078472810, 0.0079128490, 0.0079624170, 0.0079900330, 0.0081009290");
                }
                related_pin : "TE";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0048126722, 0.0056001061, 0.0072279679, 0.0106186914, 0.0176860471, 0.0327092151, 0.0645795183, 0.1325612685", \
                    "0.0046981808, 0.0054844467, 0.0071110764, 0.0105015439, 0.0175700197, 0.0325911077, 0.0644753309, 0.1323836411", \
                    "0.0045589728, 0.0053406468, 0.0069664925, 0.0103586080, 0.0174328438, 0.0324619318, 0.0643538350, 0.1322763851", \
                    "0.0044456106, 0.0052255086, 0.0068516903, 0.0102560938, 0.0173434495, 0.0323795776, 0.0642766007, 0.1322138709", \
                    "0.0044123210, 0.0051895469, 0.0068063527, 0.0101944202, 0.0173012959, 0.0323479839, 0.0642611671, 0.1322280373", \
                    "0.0045548027, 0.0053266527, 0.0069396824, 0.0103056219, 0.0174142576, 0.0324835056, 0.0644467688, 0.1324307590", \
                    "0.0050670867, 0.0058324886, 0.0074309743, 0.0108102418, 0.0178532776, 0.0329207656, 0.0648419488, 0.1327865790", \
                    "0.0064007461, 0.0071694921, 0.0087518498, 0.0121101573, 0.0191314330, 0.0341877210, 0.0659537042, 0.1339493744");
                }
                when : "!A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0014402032, 0.0007428966, -0.0007605606, -0.0040250905, -0.0109992761, -0.0259664921, -0.0578528415, -0.1257820917", \
                    "0.0013762607, 0.0006738661, -0.0008355111, -0.0041056251, -0.0110831067, -0.0260554746, -0.0579295521, -0.1259305463", \
                    "0.0012873655, 0.0005785709, -0.0009362463, -0.0042110963, -0.0111920339, -0.0261644978, -0.0580360153, -0.1260380975", \
                    "0.0012029944, 0.0004893358, -0.0010234334, -0.0043066354, -0.0112781810, -0.0262530449, -0.0581242424, -0.1261154126", \
                    "0.0011768338, 0.0004652872, -0.0010538340, -0.0043382040, -0.0113108535, -0.0263098135, -0.0581816509, -0.1261511892", \
                    "0.0013198988, 0.0006069283, -0.0009147530, -0.0041961789, -0.0111767485, -0.0261811325, -0.0579955779, -0.1259658201", \
                    "0.0018457421, 0.0011302276, -0.0003953577, -0.0036794556, -0.0106750972, -0.0256458492, -0.0574935746, -0.1255790648", \
                    "0.0032206684, 0.0025035538, 0.0009764006, -0.0023121614, -0.0093068589, -0.0242898829, -0.0561334803, -0.1242197866");
                }
                related_pin : "TE";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0057321472, 0.0057258752, 0.0057163712, 0.0057048352, 0.0056943712, 0.0056881792, 0.0056820192, 0.0056877472", \
                    "0.0056282908, 0.0056228668, 0.0056144828, 0.0056040348, 0.0055942908, 0.0055872028, 0.0055820988, 0.0055746588", \
                    "0.0055181619, 0.0055129619, 0.0055059859, 0.0054969459, 0.0054881459, 0.0054815859, 0.0054783859, 0.0054718899", \
                    "0.0054408961, 0.0054362081, 0.0054306721, 0.0054187201, 0.0054120481, 0.0054060801, 0.0054023041, 0.0053989121", \
                    "0.0054533564, 0.0054506204, 0.0054459004, 0.0054415964, 0.0054369244, 0.0054438844, 0.0054404604, 0.0054384764", \
                    "0.0056447248, 0.0056422448, 0.0056384848, 0.0056334768, 0.0056292848, 0.0056361968, 0.0056356208, 0.0056338448", \
                    "0.0062119574, 0.0062096214, 0.0062062614, 0.0062020054, 0.0061990294, 0.0062006454, 0.0061846134, 0.0061526774", \
                    "0.0075961817, 0.0075942137, 0.0075912057, 0.0075875897, 0.0075845657, 0.0075816377, 0.0075754937, 0.0076660217");
                }
                when : "A";
            }
            max_capacitance : 0.0404000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            three_state : "!TE";
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0350030000, 0.0422073000, 0.0569279000, 0.0878521000, 0.1529440000, 0.2919480000, 0.5874580000, 1.2175400000", \
                    "0.0384991000, 0.0458515000, 0.0607881000, 0.0919265000, 0.1571800000, 0.2963030000, 0.5919170000, 1.2220000000", \
                    "0.0461489000, 0.0535440000, 0.0686662000, 0.1000880000, 0.1655830000, 0.3048720000, 0.6006270000, 1.2308600000", \
                    "0.0619760000, 0.0701668000, 0.0851304000, 0.1166990000, 0.1824920000, 0.3220220000, 0.6179280000, 1.2483500000", \
                    "0.0839530000, 0.0958667000, 0.1167100000, 0.1513700000, 0.2171990000, 0.3569220000, 0.6530270000, 1.2835700000", \
                    "0.1129740000, 0.1301820000, 0.1604010000, 0.2106540000, 0.2891670000, 0.4288840000, 0.7249280000, 1.3555300000", \
                    "0.1507540000, 0.1754770000, 0.2189360000, 0.2914980000, 0.4048650000, 0.5770750000, 0.8734020000, 1.5034000000", \
                    "0.1979490000, 0.2332310000, 0.2954710000, 0.3995720000, 0.5628780000, 0.8110720000, 1.1779800000, 1.8080900000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0618479000, 0.0768333000, 0.1070660000, 0.1699420000, 0.3017840000, 0.5830600000, 1.1809300000, 2.4555300000", \
                    "0.0634959000, 0.0787002000, 0.1094250000, 0.1729130000, 0.3052400000, 0.5868420000, 1.1849100000, 2.4595800000", \
                    "0.0688406000, 0.0839268000, 0.1148330000, 0.1789140000, 0.3119270000, 0.5940330000, 1.1924400000, 2.4673600000", \
                    "0.0831448000, 0.0975059000, 0.1279220000, 0.1920690000, 0.3256970000, 0.6085040000, 1.2074100000, 2.4827000000", \
                    "0.1105400000, 0.1279410000, 0.1586290000, 0.2216650000, 0.3550840000, 0.6383830000, 1.2379100000, 2.5136500000", \
                    "0.1443460000, 0.1692170000, 0.2130620000, 0.2867580000, 0.4186430000, 0.7011880000, 1.3008600000, 2.5770500000", \
                    "0.1845130000, 0.2191680000, 0.2812470000, 0.3863160000, 0.5520350000, 0.8345480000, 1.4323700000, 2.7079200000", \
                    "0.2328330000, 0.2790080000, 0.3632650000, 0.5097620000, 0.7454800000, 1.1080400000, 1.7081800000, 2.9796500000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0304063000, 0.0397585000, 0.0593149000, 0.1008950000, 0.1888230000, 0.3769150000, 0.7770620000, 1.6303200000", \
                    "0.0303280000, 0.0397011000, 0.0592874000, 0.1008930000, 0.1888220000, 0.3769150000, 0.7770630000, 1.6303100000", \
                    "0.0300788000, 0.0394743000, 0.0591887000, 0.1008830000, 0.1888230000, 0.3769210000, 0.7770620000, 1.6303200000", \
                    "0.0359607000, 0.0433761000, 0.0604748000, 0.1006940000, 0.1888450000, 0.3769370000, 0.7770680000, 1.6303200000", \
                    "0.0514108000, 0.0601102000, 0.0756849000, 0.1085740000, 0.1895580000, 0.3770270000, 0.7771250000, 1.6303200000", \
                    "0.0778849000, 0.0889274000, 0.1090090000, 0.1447070000, 0.2114990000, 0.3800020000, 0.7772490000, 1.6303500000", \
                    "0.1225590000, 0.1380040000, 0.1650540000, 0.2114910000, 0.2885500000, 0.4300190000, 0.7850240000, 1.6307600000", \
                    "0.1979270000, 0.2199500000, 0.2580640000, 0.3219170000, 0.4243660000, 0.5902980000, 0.8896290000, 1.6463600000");
                }
                related_pin : "A";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0695085000, 0.0893112000, 0.1307260000, 0.2190170000, 0.4062100000, 0.8070760000, 1.6600400000, 3.4789300000", \
                    "0.0693514000, 0.0892354000, 0.1307110000, 0.2190160000, 0.4062110000, 0.8070760000, 1.6600400000, 3.4789300000", \
                    "0.0688481000, 0.0889719000, 0.1306410000, 0.2190220000, 0.4062140000, 0.8070780000, 1.6600400000, 3.4789300000", \
                    "0.0706518000, 0.0889354000, 0.1300340000, 0.2189850000, 0.4062250000, 0.8070870000, 1.6600500000, 3.4789300000", \
                    "0.0900608000, 0.1045040000, 0.1383080000, 0.2194370000, 0.4062710000, 0.8070930000, 1.6600700000, 3.4789300000", \
                    "0.1231830000, 0.1435200000, 0.1798890000, 0.2463800000, 0.4114200000, 0.8071420000, 1.6601000000, 3.4789800000", \
                    "0.1734840000, 0.2009840000, 0.2496640000, 0.3322300000, 0.4744880000, 0.8214920000, 1.6601600000, 3.4791300000", \
                    "0.2500060000, 0.2872520000, 0.3544840000, 0.4687210000, 0.6498190000, 0.9551970000, 1.6912900000, 3.4793600000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0361083000, 0.0438672000, 0.0594231000, 0.0909764000, 0.1563150000, 0.2954640000, 0.5910920000, 1.2211200000", \
                    "0.0415825000, 0.0493342000, 0.0648647000, 0.0963878000, 0.1617270000, 0.3009020000, 0.5965400000, 1.2266600000", \
                    "0.0509071000, 0.0586498000, 0.0741613000, 0.1056770000, 0.1710160000, 0.3101920000, 0.6058930000, 1.2361700000", \
                    "0.0663133000, 0.0746618000, 0.0903921000, 0.1220010000, 0.1873830000, 0.3265760000, 0.6222880000, 1.2526000000", \
                    "0.0892732000, 0.0998148000, 0.1187930000, 0.1529300000, 0.2185300000, 0.3578200000, 0.6535850000, 1.2839300000", \
                    "0.1207790000, 0.1359810000, 0.1620430000, 0.2054640000, 0.2796910000, 0.4200690000, 0.7161100000, 1.3465500000", \
                    "0.1570910000, 0.1808170000, 0.2206320000, 0.2834900000, 0.3808820000, 0.5432990000, 0.8426160000, 1.4735700000", \
                    "0.1824560000, 0.2214290000, 0.2855740000, 0.3844570000, 0.5286930000, 0.7454140000, 1.0938500000, 1.7320700000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0919963000, 0.1076400000, 0.1388520000, 0.2028320000, 0.3355860000, 0.6174710000, 1.2157200000, 2.4904900000", \
                    "0.0956885000, 0.1113350000, 0.1425380000, 0.2065220000, 0.3392970000, 0.6212210000, 1.2195500000, 2.4943300000", \
                    "0.1040270000, 0.1196900000, 0.1508890000, 0.2149010000, 0.3477780000, 0.6298150000, 1.2282300000, 2.5031700000", \
                    "0.1208790000, 0.1364770000, 0.1676290000, 0.2319010000, 0.3648340000, 0.6469800000, 1.2454700000, 2.5205100000", \
                    "0.1462830000, 0.1620060000, 0.1930800000, 0.2571380000, 0.3906670000, 0.6730410000, 1.2717900000, 2.5470400000", \
                    "0.1818630000, 0.1975650000, 0.2287320000, 0.2924420000, 0.4260670000, 0.7088730000, 1.3077000000, 2.5832300000", \
                    "0.2302430000, 0.2464890000, 0.2778070000, 0.3418710000, 0.4746640000, 0.7571710000, 1.3566200000, 2.6321800000", \
                    "0.2929570000, 0.3112370000, 0.3441490000, 0.4091290000, 0.5415770000, 0.8241600000, 1.4239300000, 2.6975000000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0338849000, 0.0428240000, 0.0615864000, 0.1020640000, 0.1890410000, 0.3769190000, 0.7770610000, 1.6303100000", \
                    "0.0337137000, 0.0426804000, 0.0614774000, 0.1019940000, 0.1890260000, 0.3769190000, 0.7770620000, 1.6303200000", \
                    "0.0339413000, 0.0426884000, 0.0614450000, 0.1019630000, 0.1890310000, 0.3769200000, 0.7770620000, 1.6303100000", \
                    "0.0375040000, 0.0453728000, 0.0628304000, 0.1022260000, 0.1891110000, 0.3769510000, 0.7770730000, 1.6303100000", \
                    "0.0491014000, 0.0565038000, 0.0719734000, 0.1073970000, 0.1902320000, 0.3770510000, 0.7771220000, 1.6303200000", \
                    "0.0724402000, 0.0802100000, 0.0963424000, 0.1303200000, 0.2037430000, 0.3802730000, 0.7772450000, 1.6304400000", \
                    "0.1170450000, 0.1258850000, 0.1440400000, 0.1805880000, 0.2542050000, 0.4117520000, 0.7846090000, 1.6308200000", \
                    "0.2003420000, 0.2108640000, 0.2326750000, 0.2760450000, 0.3576350000, 0.5190840000, 0.8513740000, 1.6453300000");
                }
                related_pin : "TE";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0719066000, 0.0905023000, 0.1310870000, 0.2190600000, 0.4062110000, 0.8070760000, 1.6600400000, 3.4789300000", \
                    "0.0720448000, 0.0905624000, 0.1311030000, 0.2190630000, 0.4062120000, 0.8070760000, 1.6600400000, 3.4789300000", \
                    "0.0722395000, 0.0906552000, 0.1311280000, 0.2190670000, 0.4062170000, 0.8070790000, 1.6600400000, 3.4789300000", \
                    "0.0725095000, 0.0907766000, 0.1311580000, 0.2190970000, 0.4062370000, 0.8070840000, 1.6600400000, 3.4789300000", \
                    "0.0735966000, 0.0915504000, 0.1315880000, 0.2191710000, 0.4062850000, 0.8071360000, 1.6600600000, 3.4789300000", \
                    "0.0754002000, 0.0928084000, 0.1323560000, 0.2196110000, 0.4064650000, 0.8071800000, 1.6601000000, 3.4789800000", \
                    "0.0804608000, 0.0962779000, 0.1342130000, 0.2202630000, 0.4069470000, 0.8075350000, 1.6602400000, 3.4790200000", \
                    "0.0925815000, 0.1055120000, 0.1405830000, 0.2234530000, 0.4078630000, 0.8081320000, 1.6606500000, 3.4795000000");
                }
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("-0.0077920900, -0.0077920900, -0.0077920900, -0.0077920900, -0.0077920900, -0.0077920900, -0.0077920900, -0.0077920900", \
                    "0.0690972000, 0.0690972000, 0.0690972000, 0.0690972000, 0.0690972000, 0.0690972000, 0.0690972000, 0.0690972000", \
                    "0.0772135000, 0.0772135000, 0.0772135000, 0.0772135000, 0.0772135000, 0.0772135000, 0.0772135000, 0.0772135000", \
                    "0.0941221000, 0.0941221000, 0.0941221000, 0.0941221000, 0.0941221000, 0.0941221000, 0.0941221000, 0.0941221000", \
                    "0.1195910000, 0.1195910000, 0.1195910000, 0.1195910000, 0.1195910000, 0.1195910000, 0.1195910000, 0.1195910000", \
                    "0.1481940000, 0.1481940000, 0.1481940000, 0.1481940000, 0.1481940000, 0.1481940000, 0.1481940000, 0.1481940000", \
                    "0.1794800000, 0.1794800000, 0.1794800000, 0.1794800000, 0.1794800000, 0.1794800000, 0.1794800000, 0.1794800000", \
                    "0.2129730000, 0.2129730000, 0.2129730000, 0.2129730000, 0.2129730000, 0.2129730000, 0.2129730000, 0.2129730000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0113417000, 0.0113417000, 0.0113417000, 0.0113417000, 0.0113417000, 0.0113417000, 0.0113417000, 0.0113417000", \
                    "0.0138225000, 0.0138225000, 0.0138225000, 0.0138225000, 0.0138225000, 0.0138225000, 0.0138225000, 0.0138225000", \
                    "0.0056848000, 0.0056848000, 0.0056848000, 0.0056848000, 0.0056848000, 0.0056848000, 0.0056848000, 0.0056848000", \
                    "-0.0035338300, -0.0035338300, -0.0035338300, -0.0035338300, -0.0035338300, -0.0035338300, -0.0035338300, -0.0035338300", \
                    "-0.0210705000, -0.0210705000, -0.0210705000, -0.0210705000, -0.0210705000, -0.0210705000, -0.0210705000, -0.0210705000", \
                    "-0.0574152000, -0.0574152000, -0.0574152000, -0.0574152000, -0.0574152000, -0.0574152000, -0.0574152000, -0.0574152000", \
                    "-0.1319650000, -0.1319650000, -0.1319650000, -0.1319650000, -0.1319650000, -0.1319650000, -0.1319650000, -0.1319650000", \
                    "-0.2848990000, -0.2848990000, -0.2848990000, -0.2848990000, -0.2848990000, -0.2848990000, -0.2848990000, -0.2848990000");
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
