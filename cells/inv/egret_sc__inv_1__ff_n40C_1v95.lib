library ("egret_sc__inv_1__ff_n40C_1v95") {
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

    cell ("egret_sc__inv_1") {
        leakage_power () {
            value : 0.0452242050;
            when : "A";
        }
        leakage_power () {
            value : 0.0038062050;
            when : "!A";
        }
        area : 3.2844000000;
        cell_leakage_power : 0.0245152050;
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
            capacitance : 0.0023743513;
            direction : "input";
            fall_capacitance : 0.0023731077;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023755949;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("-0.0018211240, -0.0028339598, -0.0050336362, -0.0098494925, -0.0201846895, -0.0424043169, -0.0897329748, -0.1906833237", \
                    "-0.0019859875, -0.0029853917, -0.0051545545, -0.0099308181, -0.0202314747, -0.0424283553, -0.0897444318, -0.1906884004", \
                    "-0.0021242753, -0.0031308399, -0.0053040665, -0.0100518445, -0.0203104084, -0.0424726687, -0.0897673752, -0.1907000357", \
                    "-0.0021379754, -0.0031936722, -0.0054081257, -0.0101691403, -0.0204106105, -0.0425332956, -0.0898001619, -0.1907164424", \
                    "-0.0016486472, -0.0028358520, -0.0052214005, -0.0101369564, -0.0204454559, -0.0425846048, -0.0898315519, -0.1907323845", \
                    "-0.0000361007, -0.0013850385, -0.0040657506, -0.0094215601, -0.0201088217, -0.0424339382, -0.0897717377, -0.1907013660", \
                    "0.0039337122, 0.0023974984, -0.0006449193, -0.0066553437, -0.0183243348, -0.0414868535, -0.0892503452, -0.1904235563", \
                    "0.0127264579, 0.0109941521, 0.0075492349, 0.0007518100, -0.0123227235, -0.0375929894, -0.0870965993, -0.1891626564");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0079570507, 0.0091606489, 0.0116141967, 0.0166886803, 0.0272200422, 0.0495592355, 0.0969510463, 0.1979346909", \
                    "0.0078027277, 0.0089660389, 0.0113869827, 0.0164759352, 0.0270642371, 0.0494662204, 0.0969013212, 0.1979093409", \
                    "0.0077926265, 0.0089018642, 0.0112533490, 0.0162750851, 0.0268649470, 0.0493203603, 0.0968141561, 0.1978605907", \
                    "0.0080268798, 0.0090934514, 0.0113553338, 0.0162489548, 0.0267268867, 0.0491550000, 0.0966862358, 0.1977806405", \
                    "0.0087109392, 0.0097226379, 0.0118995197, 0.0166566992, 0.0269195461, 0.0491407644, 0.0965848352, 0.1976811899", \
                    "0.0103979805, 0.0113198817, 0.0133600880, 0.0179240031, 0.0279142399, 0.0497419483, 0.0968254640, 0.1977260387", \
                    "0.0143190382, 0.0150752478, 0.0168627147, 0.0210808557, 0.0306475526, 0.0519429109, 0.0982786017, 0.1984709364", \
                    "0.0230154483, 0.0235430205, 0.0249047048, 0.0284787608, 0.0372559027, 0.0576339810, 0.1028733818, 0.2016084815");
                }
            }
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0114078000, 0.0131612000, 0.0167259000, 0.0241507000, 0.0397075000, 0.0728847000, 0.1433990000, 0.2937250000", \
                    "0.0142859000, 0.0164009000, 0.0200504000, 0.0274791000, 0.0430557000, 0.0762491000, 0.1467740000, 0.2971050000", \
                    "0.0171470000, 0.0202058000, 0.0255404000, 0.0344202000, 0.0499888000, 0.0831646000, 0.1536850000, 0.3040140000", \
                    "0.0191828000, 0.0235317000, 0.0311602000, 0.0439078000, 0.0639357000, 0.0974765000, 0.1678850000, 0.3181700000", \
                    "0.0185701000, 0.0245922000, 0.0352690000, 0.0533806000, 0.0820949000, 0.1259470000, 0.1972970000, 0.3473130000", \
                    "0.0107875000, 0.0191946000, 0.0340638000, 0.0593103000, 0.0996767000, 0.1621940000, 0.2558670000, 0.4076520000", \
                    "-0.0141540000, -0.0025687500, 0.0181177000, 0.0533847000, 0.1097600000, 0.1977430000, 0.3307000000, 0.5285100000", \
                    "-0.0766676000, -0.0610820000, -0.0328069000, 0.0159879000, 0.0947024000, 0.2177070000, 0.4044980000, 0.6851130000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0208957000, 0.0252979000, 0.0342817000, 0.0528804000, 0.0914966000, 0.1734210000, 0.3472230000, 0.7175560000", \
                    "0.0244885000, 0.0287335000, 0.0375708000, 0.0561705000, 0.0949473000, 0.1770640000, 0.3510010000, 0.7214110000", \
                    "0.0324206000, 0.0368776000, 0.0454076000, 0.0637021000, 0.1024080000, 0.1846660000, 0.3587790000, 0.7293120000", \
                    "0.0434477000, 0.0498925000, 0.0612464000, 0.0804197000, 0.1186180000, 0.2006820000, 0.3748580000, 0.7455270000", \
                    "0.0591447000, 0.0680293000, 0.0839572000, 0.1108240000, 0.1534260000, 0.2346880000, 0.4084030000, 0.7789730000", \
                    "0.0838442000, 0.0952428000, 0.1163910000, 0.1536450000, 0.2136590000, 0.3064700000, 0.4788020000, 0.8483350000", \
                    "0.1268930000, 0.1410430000, 0.1675830000, 0.2159770000, 0.2983510000, 0.4291380000, 0.6263720000, 0.9932940000", \
                    "0.2057590000, 0.2231480000, 0.2561140000, 0.3166060000, 0.4226060000, 0.6012350000, 0.8791000000, 1.2956100000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0068633300, 0.0090061200, 0.0136016000, 0.0234192000, 0.0442514000, 0.0888762000, 0.1838380000, 0.3863410000", \
                    "0.0090153800, 0.0105997000, 0.0144387000, 0.0234871000, 0.0442620000, 0.0888838000, 0.1838400000, 0.3863410000", \
                    "0.0136566000, 0.0157470000, 0.0194142000, 0.0266936000, 0.0450216000, 0.0888990000, 0.1838460000, 0.3863490000", \
                    "0.0204734000, 0.0232870000, 0.0284808000, 0.0376355000, 0.0528222000, 0.0909824000, 0.1838620000, 0.3863760000", \
                    "0.0318543000, 0.0357406000, 0.0427909000, 0.0549908000, 0.0751092000, 0.1082040000, 0.1884330000, 0.3864770000", \
                    "0.0519858000, 0.0571189000, 0.0666134000, 0.0829568000, 0.1100700000, 0.1539440000, 0.2239120000, 0.3955180000", \
                    "0.0886431000, 0.0955891000, 0.1082300000, 0.1300830000, 0.1660780000, 0.2251560000, 0.3178840000, 0.4668290000", \
                    "0.1585490000, 0.1669510000, 0.1835360000, 0.2127730000, 0.2613170000, 0.3393280000, 0.4648450000, 0.6600220000");
                }
                related_pin : "A";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0188553000, 0.0249294000, 0.0377396000, 0.0651946000, 0.1235370000, 0.2485650000, 0.5146520000, 1.0820900000", \
                    "0.0189309000, 0.0249111000, 0.0377419000, 0.0651952000, 0.1235370000, 0.2485650000, 0.5146530000, 1.0820900000", \
                    "0.0232653000, 0.0280020000, 0.0389397000, 0.0652043000, 0.1235470000, 0.2485730000, 0.5146540000, 1.0820900000", \
                    "0.0331946000, 0.0387134000, 0.0478584000, 0.0699961000, 0.1239080000, 0.2485850000, 0.5146670000, 1.0821000000", \
                    "0.0467771000, 0.0542949000, 0.0674413000, 0.0896822000, 0.1354800000, 0.2499520000, 0.5147250000, 1.0821200000", \
                    "0.0671706000, 0.0771917000, 0.0955314000, 0.1267610000, 0.1764050000, 0.2742690000, 0.5175260000, 1.0822400000", \
                    "0.1033010000, 0.1147970000, 0.1376230000, 0.1799270000, 0.2496230000, 0.3580150000, 0.5667420000, 1.0872200000", \
                    "0.1741690000, 0.1863910000, 0.2118480000, 0.2620350000, 0.3552360000, 0.5070170000, 0.7364280000, 1.1844300000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

}
