library ("egret_sc__einvp_1__ff_n40C_1v95") {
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

    cell ("egret_sc__einvp_1") {
        leakage_power () {
            value : 0.0904482150;
            when : "A&TE";
        }
        leakage_power () {
            value : 0.0069739410;
            when : "A&!TE";
        }
        leakage_power () {
            value : 0.0490329450;
            when : "!A&TE";
        }
        leakage_power () {
            value : 0.0067011750;
            when : "!A&!TE";
        }
        area : 6.5688000000;
        cell_leakage_power : 0.0382890690;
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
            capacitance : 0.0021285564;
            direction : "input";
            fall_capacitance : 0.0021278359;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021292769;
        }
        pin ("TE") {
            capacitance : 0.0029157462;
            direction : "input";
            fall_capacitance : 0.0029309333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029005590;
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("-0.0016799844, -0.0026863988, -0.0048833962, -0.0097007189, -0.0200376299, -0.0422588576, -0.0895857910, -0.1905277505", \
                    "-0.0017947005, -0.0027833095, -0.0049466032, -0.0097213105, -0.0200234959, -0.0422222752, -0.0895405896, -0.1904693944", \
                    "-0.0019290783, -0.0029120050, -0.0050605624, -0.0097941346, -0.0200523923, -0.0422177233, -0.0895172123, -0.1904528090", \
                    "-0.0020136837, -0.0030361739, -0.0051994870, -0.0099158484, -0.0201316566, -0.0422532433, -0.0895221817, -0.1904407432", \
                    "-0.0018186835, -0.0029337519, -0.0052064523, -0.0099973427, -0.0202225303, -0.0423142683, -0.0895510474, -0.1904489174", \
                    "-0.0007945342, -0.0020716048, -0.0046112111, -0.0097116660, -0.0201317854, -0.0422979120, -0.0895505601, -0.1904455617", \
                    "0.0019400680, 0.0004955588, -0.0023761406, -0.0080798046, -0.0192187194, -0.0418386523, -0.0893033237, -0.1903119440", \
                    "0.0081545829, 0.0065293086, 0.0032978694, -0.0031029235, -0.0155081956, -0.0396741778, -0.0880941642, -0.1895963061");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0076244515, 0.0088625803, 0.0113465400, 0.0164242041, 0.0269379789, 0.0492534979, 0.0966388997, 0.1976336892", \
                    "0.0074231521, 0.0086294569, 0.0111080736, 0.0162373932, 0.0268272181, 0.0492088420, 0.0966160839, 0.1975868883", \
                    "0.0073263134, 0.0084733577, 0.0108895159, 0.0159952015, 0.0266380663, 0.0490967153, 0.0965710371, 0.1975849366", \
                    "0.0074277098, 0.0085178726, 0.0108379933, 0.0158296429, 0.0264204427, 0.0489208217, 0.0964635885, 0.1975420330", \
                    "0.0078743890, 0.0089132278, 0.0111368040, 0.0159756906, 0.0263839704, 0.0487716394, 0.0963261062, 0.1974503757", \
                    "0.0090315625, 0.0100004159, 0.0121122570, 0.0167742006, 0.0269065555, 0.0489861244, 0.0963225813, 0.1973957607", \
                    "0.0117513334, 0.0125927542, 0.0145183314, 0.0189236550, 0.0287077398, 0.0502820638, 0.0970534106, 0.1976940801", \
                    "0.0178694347, 0.0185029075, 0.0200837637, 0.0240197223, 0.0332420121, 0.0540960061, 0.0998880630, 0.1994529174");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0082072150, 0.0082545025, 0.0083200615, 0.0083919190, 0.0084513160, 0.0084911545, 0.0085128580, 0.0085148080", \
                    "0.0080463594, 0.0080942319, 0.0081607464, 0.0082336764, 0.0082938144, 0.0083330289, 0.0083551809, 0.0083531139", \
                    "0.0079792402, 0.0080268592, 0.0080947192, 0.0081700672, 0.0082325647, 0.0082737292, 0.0083000737, 0.0082749187", \
                    "0.0081326462, 0.0081808892, 0.0082523567, 0.0083370452, 0.0084168392, 0.0084609092, 0.0084854207, 0.0084651407", \
                    "0.0087137062, 0.0087591217, 0.0088272547, 0.0089146732, 0.0089471017, 0.0090226642, 0.0090478972, 0.0090606502", \
                    "0.0102376682, 0.0102805487, 0.0103460102, 0.0104237567, 0.0104855912, 0.0105220367, 0.0105262487, 0.0105364082", \
                    "0.0138727760, 0.0139121270, 0.0139717775, 0.0140425430, 0.0141048065, 0.0141230195, 0.0142006295, 0.0141978020", \
                    "0.0221100549, 0.0221441799, 0.0221960499, 0.0222584499, 0.0223066149, 0.0223112949, 0.0223099299, 0.0224805549");
                }
                related_pin : "TE";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0070209070, 0.0082227073, 0.0106798350, 0.0157920141, 0.0263584389, 0.0487098379, 0.0961235147, 0.1972319892", \
                    "0.0068041051, 0.0079995289, 0.0104619216, 0.0155897982, 0.0261759181, 0.0485497420, 0.0959583489, 0.1970545383", \
                    "0.0066222269, 0.0078200687, 0.0102838459, 0.0154219015, 0.0260236213, 0.0484284503, 0.0958780071, 0.1968926866", \
                    "0.0065955083, 0.0077679806, 0.0102413518, 0.0153563779, 0.0259805227, 0.0484161617, 0.0958902885, 0.1969043830", \
                    "0.0069682630, 0.0081398773, 0.0105657660, 0.0156765606, 0.0261956004, 0.0486624394, 0.0961796612, 0.1972495257", \
                    "0.0083328970, 0.0094920704, 0.0119062785, 0.0169797306, 0.0275210005, 0.0498632344, 0.0973837713, 0.1984858107", \
                    "0.0119741404, 0.0131020357, 0.0154408764, 0.0203886900, 0.0308958348, 0.0532501588, 0.1006835306, 0.2018144301", \
                    "0.0203792992, 0.0215000575, 0.0237733587, 0.0285805773, 0.0388125771, 0.0608549011, 0.1078452330, 0.2087836674");
                }
                when : "!A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0017016725, 0.0006264543, -0.0016464235, -0.0065247344, -0.0169014020, -0.0391514117, -0.0864834560, -0.1874483320", \
                    "0.0015869719, 0.0005063912, -0.0017731946, -0.0066575895, -0.0170380401, -0.0392859048, -0.0866499096, -0.1875786325", \
                    "0.0014800112, 0.0004047929, -0.0018767428, -0.0067626977, -0.0171451568, -0.0393915005, -0.0867267623, -0.1876901953", \
                    "0.0014754806, 0.0003894204, -0.0018921349, -0.0067524473, -0.0171344189, -0.0393819911, -0.0867250724, -0.1877499109", \
                    "0.0018679436, 0.0007839894, -0.0014990284, -0.0064024943, -0.0167964973, -0.0390416711, -0.0863848109, -0.1873435248", \
                    "0.0033050075, 0.0022161198, -0.0000678145, -0.0049557779, -0.0153270439, -0.0376011752, -0.0847808465, -0.1857387609", \
                    "0.0069992260, 0.0059138288, 0.0036197155, -0.0012923694, -0.0116816145, -0.0339060012, -0.0809958945, -0.1823609689", \
                    "0.0153515259, 0.0142611561, 0.0119581314, 0.0070444280, -0.0033688216, -0.0256374928, -0.0730159666, -0.1739093166");
                }
                related_pin : "TE";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0079574979, 0.0079482354, 0.0079341174, 0.0079169769, 0.0079015329, 0.0078911589, 0.0078837684, 0.0079179909", \
                    "0.0077917478, 0.0077847083, 0.0077736323, 0.0077593388, 0.0077455523, 0.0077346713, 0.0077292308, 0.0076996883", \
                    "0.0077237510, 0.0077180570, 0.0077100230, 0.0076994345, 0.0076883390, 0.0076793105, 0.0076760735, 0.0076527905", \
                    "0.0078801600, 0.0078754995, 0.0078693960, 0.0078737250, 0.0078726915, 0.0078656715, 0.0078605625, 0.0078321705", \
                    "0.0084748505, 0.0084690785, 0.0084660950, 0.0084625265, 0.0084482525, 0.0084493640, 0.0084455030, 0.0084428315", \
                    "0.0100180979, 0.0100131839, 0.0100097129, 0.0100044869, 0.0100029074, 0.0099818279, 0.0099887699, 0.0099868199", \
                    "0.0136790625, 0.0136766250, 0.0136731930, 0.0136691760, 0.0136644180, 0.0136538880, 0.0137062455, 0.0136196460", \
                    "0.0219478141, 0.0219456691, 0.0219433291, 0.0219384541, 0.0219359191, 0.0219224641, 0.0219285091, 0.0221706991");
                }
                when : "A";
            }
            max_capacitance : 0.0673000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            three_state : "!TE";
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0153755000, 0.0183575000, 0.0244171000, 0.0370998000, 0.0637431000, 0.1205620000, 0.2412880000, 0.4986920000", \
                    "0.0185076000, 0.0214438000, 0.0275322000, 0.0402759000, 0.0669897000, 0.1238720000, 0.2446600000, 0.5020250000", \
                    "0.0228956000, 0.0269608000, 0.0340542000, 0.0467802000, 0.0735213000, 0.1304490000, 0.2513020000, 0.5087770000", \
                    "0.0266572000, 0.0324378000, 0.0425437000, 0.0593621000, 0.0870037000, 0.1438560000, 0.2646980000, 0.5222410000", \
                    "0.0279758000, 0.0360078000, 0.0502212000, 0.0741039000, 0.1117650000, 0.1717030000, 0.2922420000, 0.5496520000", \
                    "0.0226500000, 0.0338046000, 0.0534593000, 0.0866818000, 0.1397670000, 0.2219630000, 0.3495330000, 0.6061610000", \
                    "0.0004242930, 0.0160153000, 0.0434527000, 0.0895949000, 0.1632350000, 0.2785240000, 0.4531110000, 0.7238880000", \
                    "-0.0601370000, -0.0387243000, -0.0007109060, 0.0636969000, 0.1661850000, 0.3258670000, 0.5703050000, 0.9387530000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0336815000, 0.0429203000, 0.0614296000, 0.0992275000, 0.1773880000, 0.3431940000, 0.6950610000, 1.4449600000", \
                    "0.0358260000, 0.0447994000, 0.0632397000, 0.1013520000, 0.1800220000, 0.3462570000, 0.6983680000, 1.4482500000", \
                    "0.0425590000, 0.0509613000, 0.0688633000, 0.1067550000, 0.1857280000, 0.3524710000, 0.7050120000, 1.4551900000", \
                    "0.0562836000, 0.0659722000, 0.0832621000, 0.1202040000, 0.1986900000, 0.3656190000, 0.7185960000, 1.4692000000", \
                    "0.0750592000, 0.0881089000, 0.1114450000, 0.1513430000, 0.2282100000, 0.3941650000, 0.7470370000, 1.4979100000", \
                    "0.1033950000, 0.1201030000, 0.1510150000, 0.2050880000, 0.2933230000, 0.4565780000, 0.8075170000, 1.5576600000", \
                    "0.1520490000, 0.1723870000, 0.2106500000, 0.2808320000, 0.3999580000, 0.5911210000, 0.9372700000, 1.6835000000", \
                    "0.2400420000, 0.2650790000, 0.3119810000, 0.3980380000, 0.5508290000, 0.8086520000, 1.2139200000, 1.9508700000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0117132000, 0.0155998000, 0.0237419000, 0.0410706000, 0.0776878000, 0.1559160000, 0.3222840000, 0.6770200000", \
                    "0.0124595000, 0.0159081000, 0.0236725000, 0.0410558000, 0.0776854000, 0.1559180000, 0.3222780000, 0.6770230000", \
                    "0.0168934000, 0.0201609000, 0.0264649000, 0.0418320000, 0.0776490000, 0.1559260000, 0.3222840000, 0.6770260000", \
                    "0.0237200000, 0.0280934000, 0.0358561000, 0.0497934000, 0.0806691000, 0.1559220000, 0.3223070000, 0.6770180000", \
                    "0.0358253000, 0.0412930000, 0.0513341000, 0.0689445000, 0.0989197000, 0.1634120000, 0.3223720000, 0.6770350000", \
                    "0.0570233000, 0.0643720000, 0.0774042000, 0.0999762000, 0.1380250000, 0.2021870000, 0.3386040000, 0.6773400000", \
                    "0.0950950000, 0.1049290000, 0.1225490000, 0.1521690000, 0.2012370000, 0.2827680000, 0.4184130000, 0.7100630000", \
                    "0.1650590000, 0.1782050000, 0.2020370000, 0.2422720000, 0.3071940000, 0.4129400000, 0.5852600000, 0.8720870000");
                }
                related_pin : "A";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0386645000, 0.0507043000, 0.0757689000, 0.1291070000, 0.2421900000, 0.4843700000, 0.9996910000, 2.0985800000", \
                    "0.0383447000, 0.0505412000, 0.0757317000, 0.1291070000, 0.2421900000, 0.4843690000, 0.9996920000, 2.0985800000", \
                    "0.0392228000, 0.0503859000, 0.0754721000, 0.1290940000, 0.2422000000, 0.4843710000, 0.9996900000, 2.0985800000", \
                    "0.0482078000, 0.0574767000, 0.0788099000, 0.1289850000, 0.2422220000, 0.4843850000, 0.9996990000, 2.0985900000", \
                    "0.0626976000, 0.0754917000, 0.0969591000, 0.1400250000, 0.2435190000, 0.4844160000, 0.9997360000, 2.0986000000", \
                    "0.0832503000, 0.0990644000, 0.1280500000, 0.1786630000, 0.2689190000, 0.4883720000, 0.9997170000, 2.0986700000", \
                    "0.1194700000, 0.1375530000, 0.1730530000, 0.2382460000, 0.3470500000, 0.5416830000, 1.0077300000, 2.0987100000", \
                    "0.1901280000, 0.2094370000, 0.2486590000, 0.3265610000, 0.4681480000, 0.7010890000, 1.1167400000, 2.1134000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0180984000, 0.0213290000, 0.0277672000, 0.0407622000, 0.0675140000, 0.1243680000, 0.2451270000, 0.5025470000", \
                    "0.0215038000, 0.0247609000, 0.0312166000, 0.0442192000, 0.0709756000, 0.1278460000, 0.2486390000, 0.5061890000", \
                    "0.0263770000, 0.0302504000, 0.0372648000, 0.0503988000, 0.0771993000, 0.1340830000, 0.2549100000, 0.5124520000", \
                    "0.0317323000, 0.0369721000, 0.0460405000, 0.0614119000, 0.0890617000, 0.1460910000, 0.2669870000, 0.5245650000", \
                    "0.0346426000, 0.0422677000, 0.0552782000, 0.0761845000, 0.1097870000, 0.1694770000, 0.2907490000, 0.5484900000", \
                    "0.0280211000, 0.0394335000, 0.0587658000, 0.0894974000, 0.1363680000, 0.2105450000, 0.3380740000, 0.5967510000", \
                    "-0.0058632800, 0.0119114000, 0.0413915000, 0.0881119000, 0.1576880000, 0.2623660000, 0.4218350000, 0.6936160000", \
                    "-0.1084860000, -0.0799183000, -0.0333150000, 0.0395705000, 0.1461810000, 0.3009720000, 0.5266960000, 0.8663440000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0527265000, 0.0617973000, 0.0801106000, 0.1180630000, 0.1964810000, 0.3624900000, 0.7145690000, 1.4648900000", \
                    "0.0555056000, 0.0645658000, 0.0829430000, 0.1210220000, 0.1995810000, 0.3657110000, 0.7178580000, 1.4678400000", \
                    "0.0602813000, 0.0692567000, 0.0876690000, 0.1258260000, 0.2044910000, 0.3708130000, 0.7231520000, 1.4735100000", \
                    "0.0654285000, 0.0744158000, 0.0929378000, 0.1309870000, 0.2098120000, 0.3763490000, 0.7288450000, 1.4792200000", \
                    "0.0700237000, 0.0789856000, 0.0972048000, 0.1353870000, 0.2139680000, 0.3809320000, 0.7337030000, 1.4842300000", \
                    "0.0706203000, 0.0798088000, 0.0981674000, 0.1360140000, 0.2141810000, 0.3811480000, 0.7328720000, 1.4835700000", \
                    "0.0583108000, 0.0685739000, 0.0877456000, 0.1257940000, 0.2047850000, 0.3709910000, 0.7226380000, 1.4724700000", \
                    "0.0146152000, 0.0268505000, 0.0486571000, 0.0892241000, 0.1693250000, 0.3366360000, 0.6882500000, 1.4353300000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0133562000, 0.0171182000, 0.0249849000, 0.0417932000, 0.0778907000, 0.1559300000, 0.3222840000, 0.6770260000", \
                    "0.0139131000, 0.0173898000, 0.0250246000, 0.0417906000, 0.0778948000, 0.1559320000, 0.3222760000, 0.6770200000", \
                    "0.0169279000, 0.0199381000, 0.0266688000, 0.0423495000, 0.0779277000, 0.1559430000, 0.3222840000, 0.6770140000", \
                    "0.0234489000, 0.0266336000, 0.0330441000, 0.0470735000, 0.0795996000, 0.1560130000, 0.3222850000, 0.6770280000", \
                    "0.0352228000, 0.0388666000, 0.0461107000, 0.0607441000, 0.0906578000, 0.1602480000, 0.3224660000, 0.6770510000", \
                    "0.0553609000, 0.0601990000, 0.0693509000, 0.0867937000, 0.1195210000, 0.1845390000, 0.3321110000, 0.6772500000", \
                    "0.0906853000, 0.0968476000, 0.1093460000, 0.1322090000, 0.1724050000, 0.2446370000, 0.3830110000, 0.6964930000", \
                    "0.1542320000, 0.1620960000, 0.1788820000, 0.2101560000, 0.2635600000, 0.3535260000, 0.5074130000, 0.8009840000");
                }
                related_pin : "TE";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0393784000, 0.0510601000, 0.0758650000, 0.1291170000, 0.2421900000, 0.4843690000, 0.9996900000, 2.0985900000", \
                    "0.0394351000, 0.0510851000, 0.0758709000, 0.1291200000, 0.2421920000, 0.4843690000, 0.9996910000, 2.0985800000", \
                    "0.0395715000, 0.0511898000, 0.0759051000, 0.1291350000, 0.2421970000, 0.4843730000, 0.9996910000, 2.0985800000", \
                    "0.0399730000, 0.0514742000, 0.0761309000, 0.1292620000, 0.2422180000, 0.4843850000, 0.9996940000, 2.0985800000", \
                    "0.0403426000, 0.0517462000, 0.0762616000, 0.1294060000, 0.2424430000, 0.4843940000, 0.9997380000, 2.0986000000", \
                    "0.0422053000, 0.0530337000, 0.0768847000, 0.1296030000, 0.2425110000, 0.4846150000, 0.9999000000, 2.0986200000", \
                    "0.0471654000, 0.0571621000, 0.0798270000, 0.1311300000, 0.2431830000, 0.4849690000, 1.0001900000, 2.0989900000", \
                    "0.0585446000, 0.0683872000, 0.0886537000, 0.1375370000, 0.2470990000, 0.4871350000, 1.0007600000, 2.0989900000");
                }
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0385137000, 0.0385137000, 0.0385137000, 0.0385137000, 0.0385137000, 0.0385137000, 0.0385137000, 0.0385137000", \
                    "0.0420337000, 0.0420337000, 0.0420337000, 0.0420337000, 0.0420337000, 0.0420337000, 0.0420337000, 0.0420337000", \
                    "0.0498053000, 0.0498053000, 0.0498053000, 0.0498053000, 0.0498053000, 0.0498053000, 0.0498053000, 0.0498053000", \
                    "0.0623473000, 0.0623473000, 0.0623473000, 0.0623473000, 0.0623473000, 0.0623473000, 0.0623473000, 0.0623473000", \
                    "0.0784497000, 0.0784497000, 0.0784497000, 0.0784497000, 0.0784497000, 0.0784497000, 0.0784497000, 0.0784497000", \
                    "0.1015880000, 0.1015880000, 0.1015880000, 0.1015880000, 0.1015880000, 0.1015880000, 0.1015880000, 0.1015880000", \
                    "0.1410400000, 0.1410400000, 0.1410400000, 0.1410400000, 0.1410400000, 0.1410400000, 0.1410400000, 0.1410400000", \
                    "0.2097600000, 0.2097600000, 0.2097600000, 0.2097600000, 0.2097600000, 0.2097600000, 0.2097600000, 0.2097600000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0070343500, 0.0070343500, 0.0070343500, 0.0070343500, 0.0070343500, 0.0070343500, 0.0070343500, 0.0070343500", \
                    "0.0045412300, 0.0045412300, 0.0045412300, 0.0045412300, 0.0045412300, 0.0045412300, 0.0045412300, 0.0045412300", \
                    "0.0028446700, 0.0028446700, 0.0028446700, 0.0028446700, 0.0028446700, 0.0028446700, 0.0028446700, 0.0028446700", \
                    "-0.0004638100, -0.0004638100, -0.0004638100, -0.0004638100, -0.0004638100, -0.0004638100, -0.0004638100, -0.0004638100", \
                    "-0.0073158200, -0.0073158200, -0.0073158200, -0.0073158200, -0.0073158200, -0.0073158200, -0.0073158200, -0.0073158200", \
                    "-0.0217677000, -0.0217677000, -0.0217677000, -0.0217677000, -0.0217677000, -0.0217677000, -0.0217677000, -0.0217677000", \
                    "-0.0517276000, -0.0517276000, -0.0517276000, -0.0517276000, -0.0517276000, -0.0517276000, -0.0517276000, -0.0517276000", \
                    "-0.1132650000, -0.1132650000, -0.1132650000, -0.1132650000, -0.1132650000, -0.1132650000, -0.1132650000, -0.1132650000");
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
