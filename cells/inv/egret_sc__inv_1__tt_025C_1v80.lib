library ("egret_sc__inv_1__tt_025C_1v80") {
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

    cell ("egret_sc__inv_1") {
        leakage_power () {
            value : 0.2274642000;
            when : "A";
        }
        leakage_power () {
            value : 0.0034039260;
            when : "!A";
        }
        area : 3.2844000000;
        cell_leakage_power : 0.1154340630;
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
            capacitance : 0.0023394694;
            direction : "input";
            fall_capacitance : 0.0023380944;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023408444;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("-0.0013855622, -0.0022530304, -0.0041351802, -0.0082479547, -0.0170614558, -0.0359984112, -0.0763279043, -0.1623458499", \
                    "-0.0015272496, -0.0023800514, -0.0042330682, -0.0083103646, -0.0170955499, -0.0360151461, -0.0763355673, -0.1623490237", \
                    "-0.0016752123, -0.0025357217, -0.0043717771, -0.0084109262, -0.0171572206, -0.0360486882, -0.0763528158, -0.1623577708", \
                    "-0.0017864922, -0.0026539857, -0.0045080158, -0.0085426559, -0.0172507094, -0.0361041250, -0.0763816504, -0.1623717841", \
                    "-0.0017095347, -0.0026307870, -0.0045497863, -0.0086315504, -0.0173504579, -0.0361744795, -0.0764228917, -0.1623931768", \
                    "-0.0011841067, -0.0021972688, -0.0042468833, -0.0084889122, -0.0173289795, -0.0362047367, -0.0764509493, -0.1624098638", \
                    "0.0003624137, -0.0007767213, -0.0030520217, -0.0076225956, -0.0168135320, -0.0359507854, -0.0763382278, -0.1623491552", \
                    "0.0040716565, 0.0027787511, 0.0002120902, -0.0048762735, -0.0148094358, -0.0346948598, -0.0756120458, -0.1619417928");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0070461700, 0.0080663737, 0.0101341771, 0.0144167358, 0.0233486930, 0.0423539870, 0.0827186143, 0.1687553472", \
                    "0.0068768799, 0.0078827556, 0.0099540690, 0.0142738157, 0.0232550929, 0.0423014269, 0.0826912542, 0.1687409471", \
                    "0.0067788158, 0.0077492495, 0.0097855709, 0.0140934556, 0.0231128928, 0.0422108868, 0.0826406741, 0.1687139470", \
                    "0.0068163096, 0.0077500053, 0.0097223907, 0.0139607953, 0.0229485526, 0.0420766066, 0.0825537339, 0.1686635468", \
                    "0.0070617390, 0.0079621708, 0.0098778201, 0.0140209148, 0.0228949120, 0.0419473661, 0.0824333134, 0.1685789462", \
                    "0.0077456480, 0.0086017817, 0.0104435591, 0.0144755938, 0.0231758910, 0.0420344850, 0.0823803923, 0.1685015452", \
                    "0.0093889739, 0.0101717576, 0.0118988210, 0.0157579117, 0.0242303289, 0.0427773429, 0.0827630702, 0.1685951431", \
                    "0.0131242575, 0.0137810052, 0.0153039486, 0.0188740673, 0.0269683045, 0.0450282386, 0.0844061058, 0.1695563387");
                }
            }
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0153520000, 0.0178025000, 0.0227714000, 0.0331290000, 0.0548581000, 0.1012240000, 0.1997890000, 0.4099240000", \
                    "0.0190969000, 0.0215449000, 0.0265528000, 0.0369741000, 0.0587564000, 0.1051570000, 0.2037410000, 0.4138840000", \
                    "0.0251317000, 0.0285141000, 0.0344579000, 0.0449429000, 0.0667657000, 0.1132040000, 0.2118140000, 0.4219710000", \
                    "0.0321851000, 0.0371948000, 0.0459284000, 0.0603162000, 0.0833187000, 0.1297370000, 0.2283480000, 0.4385080000", \
                    "0.0396944000, 0.0470006000, 0.0597624000, 0.0809280000, 0.1136470000, 0.1638940000, 0.2623450000, 0.4724210000", \
                    "0.0456940000, 0.0561431000, 0.0745303000, 0.1053340000, 0.1532710000, 0.2252390000, 0.3325470000, 0.5421720000", \
                    "0.0449532000, 0.0598458000, 0.0862037000, 0.1304530000, 0.1999220000, 0.3052090000, 0.4585970000, 0.6862540000", \
                    "0.0258288000, 0.0467174000, 0.0839766000, 0.1470260000, 0.2466880000, 0.3988990000, 0.6229550000, 0.9470470000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0265315000, 0.0320047000, 0.0431044000, 0.0660861000, 0.1139780000, 0.2158460000, 0.4321720000, 0.8932390000", \
                    "0.0300248000, 0.0354098000, 0.0464929000, 0.0696138000, 0.1177300000, 0.2197870000, 0.4362290000, 0.8973600000", \
                    "0.0384057000, 0.0435418000, 0.0543907000, 0.0774099000, 0.1256470000, 0.2279280000, 0.4445540000, 0.9057950000", \
                    "0.0523957000, 0.0594988000, 0.0719257000, 0.0945126000, 0.1425110000, 0.2448450000, 0.4616670000, 0.9230700000", \
                    "0.0709738000, 0.0813377000, 0.0994646000, 0.1294590000, 0.1784490000, 0.2802960000, 0.4970420000, 0.9585560000", \
                    "0.0962677000, 0.1108040000, 0.1368630000, 0.1805880000, 0.2484520000, 0.3546600000, 0.5705570000, 1.0316700000", \
                    "0.1337150000, 0.1529820000, 0.1883240000, 0.2499950000, 0.3485700000, 0.4974010000, 0.7237710000, 1.1831600000", \
                    "0.1936800000, 0.2186570000, 0.2648380000, 0.3470920000, 0.4844480000, 0.7000330000, 1.0169900000, 1.4975800000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0098530500, 0.0128897000, 0.0192729000, 0.0329290000, 0.0619322000, 0.1240670000, 0.2562960000, 0.5382720000", \
                    "0.0105168000, 0.0132186000, 0.0192781000, 0.0329442000, 0.0619417000, 0.1240730000, 0.2562980000, 0.5382730000", \
                    "0.0152956000, 0.0173369000, 0.0221388000, 0.0338787000, 0.0619725000, 0.1240870000, 0.2562990000, 0.5382730000", \
                    "0.0229440000, 0.0261554000, 0.0319864000, 0.0420400000, 0.0653139000, 0.1241380000, 0.2563130000, 0.5382840000", \
                    "0.0355531000, 0.0401132000, 0.0481084000, 0.0615898000, 0.0838780000, 0.1327060000, 0.2564180000, 0.5383260000", \
                    "0.0567157000, 0.0630317000, 0.0742252000, 0.0932002000, 0.1237020000, 0.1715670000, 0.2745920000, 0.5388170000", \
                    "0.0931147000, 0.1020560000, 0.1177240000, 0.1442880000, 0.1867480000, 0.2533550000, 0.3551100000, 0.5750800000", \
                    "0.1574350000, 0.1700740000, 0.1922470000, 0.2296890000, 0.2888050000, 0.3812750000, 0.5226740000, 0.7379740000");
                }
                related_pin : "A";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0242502000, 0.0316911000, 0.0473881000, 0.0810575000, 0.1526170000, 0.3059780000, 0.6323680000, 1.3284100000", \
                    "0.0242327000, 0.0316914000, 0.0473930000, 0.0810614000, 0.1526180000, 0.3059790000, 0.6323680000, 1.3284100000", \
                    "0.0265303000, 0.0328887000, 0.0474294000, 0.0810825000, 0.1526240000, 0.3059810000, 0.6323690000, 1.3284100000", \
                    "0.0375426000, 0.0423775000, 0.0540413000, 0.0831085000, 0.1526290000, 0.3059840000, 0.6323730000, 1.3284100000", \
                    "0.0543926000, 0.0621036000, 0.0756915000, 0.0996625000, 0.1589660000, 0.3060040000, 0.6323720000, 1.3284400000", \
                    "0.0792380000, 0.0906198000, 0.1103430000, 0.1427900000, 0.1955480000, 0.3207870000, 0.6324420000, 1.3284600000", \
                    "0.1166890000, 0.1321820000, 0.1607900000, 0.2088020000, 0.2820360000, 0.3971730000, 0.6632370000, 1.3289800000", \
                    "0.1799550000, 0.1997080000, 0.2369670000, 0.3038670000, 0.4117380000, 0.5729960000, 0.8181770000, 1.3878900000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

}
