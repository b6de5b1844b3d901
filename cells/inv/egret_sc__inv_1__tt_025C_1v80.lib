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
            capacitance : 0.0023415639;
            direction : "input";
            fall_capacitance : 0.0023401889;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023429389;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("-0.0013837100, -0.0022519666, -0.0041347932, -0.0082479151, -0.0170611354, -0.0359982744, -0.0763250909, -0.1623358563", \
                    "-0.0015252138, -0.0023786168, -0.0042324328, -0.0083102368, -0.0170956129, -0.0360154143, -0.0763361685, -0.1623468655", \
                    "-0.0016731747, -0.0025344437, -0.0043709311, -0.0084107156, -0.0171572908, -0.0360488214, -0.0763542666, -0.1623556846", \
                    "-0.0017856570, -0.0026531559, -0.0045073768, -0.0085425137, -0.0172508012, -0.0361042852, -0.0763817998, -0.1623717571", \
                    "-0.0017105859, -0.0026314476, -0.0045502093, -0.0086317430, -0.0173507135, -0.0361747225, -0.0764230987, -0.1623933388", \
                    "-0.0011888515, -0.0022006528, -0.0042490055, -0.0084900624, -0.0173296185, -0.0362051849, -0.0764512949, -0.1624100960", \
                    "0.0003532697, -0.0007839465, -0.0030572327, -0.0076256862, -0.0168151102, -0.0359516494, -0.0763387858, -0.1623495080", \
                    "0.0040576705, 0.0027665111, 0.0002026402, -0.0048827175, -0.0148130178, -0.0346966274, -0.0756130142, -0.1619423837");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0071114560, 0.0081293017, 0.0101975371, 0.0144793758, 0.0234104330, 0.0424092470, 0.0827461543, 0.1688129472", \
                    "0.0069428499, 0.0079467096, 0.0100174290, 0.0143366357, 0.0233175529, 0.0423628069, 0.0827398542, 0.1687535471", \
                    "0.0068437598, 0.0078121955, 0.0098484089, 0.0141560956, 0.0231751728, 0.0422731668, 0.0827018741, 0.1687535470", \
                    "0.0068776176, 0.0078107733, 0.0097861107, 0.0140228953, 0.0230108326, 0.0421388866, 0.0826160139, 0.1687229468", \
                    "0.0071221650, 0.0080228848, 0.0099388761, 0.0140840948, 0.0229566520, 0.0420092861, 0.0824995534, 0.1686401462", \
                    "0.0078043820, 0.0086605157, 0.0105035711, 0.0145362538, 0.0232369110, 0.0420960450, 0.0824423123, 0.1685627452", \
                    "0.0094444859, 0.0102283856, 0.0119572850, 0.0158174917, 0.0242895489, 0.0428383629, 0.0828244502, 0.1686581431", \
                    "0.0131757915, 0.0138345552, 0.0153595686, 0.0189320273, 0.0270277045, 0.0450885386, 0.0844669458, 0.1696175387");
                }
            }
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0154371000, 0.0178848000, 0.0228516000, 0.0332085000, 0.0549339000, 0.1012770000, 0.1997570000, 0.4097180000", \
                    "0.0191807000, 0.0216289000, 0.0266344000, 0.0370539000, 0.0588352000, 0.1052340000, 0.2037690000, 0.4137090000", \
                    "0.0252521000, 0.0286226000, 0.0345453000, 0.0450225000, 0.0668445000, 0.1132830000, 0.2118870000, 0.4219440000", \
                    "0.0323634000, 0.0373511000, 0.0460531000, 0.0604135000, 0.0833979000, 0.1298160000, 0.2284270000, 0.4385790000", \
                    "0.0399501000, 0.0472197000, 0.0599488000, 0.0810654000, 0.1137490000, 0.1639720000, 0.2624240000, 0.4725000000", \
                    "0.0460571000, 0.0564711000, 0.0747907000, 0.1055360000, 0.1534170000, 0.2253400000, 0.3326240000, 0.5422510000", \
                    "0.0454753000, 0.0603083000, 0.0865699000, 0.1307330000, 0.2001260000, 0.3053590000, 0.4586980000, 0.6863320000", \
                    "0.0265563000, 0.0473618000, 0.0845009000, 0.1474310000, 0.2469830000, 0.3991120000, 0.6231030000, 0.9471470000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0267197000, 0.0321877000, 0.0432820000, 0.0662595000, 0.1141470000, 0.2159900000, 0.4322140000, 0.8931330000", \
                    "0.0302109000, 0.0355915000, 0.0466689000, 0.0697883000, 0.1179020000, 0.2199560000, 0.4363460000, 0.8972500000", \
                    "0.0385782000, 0.0437154000, 0.0545681000, 0.0775822000, 0.1258190000, 0.2280990000, 0.4447210000, 0.9058510000", \
                    "0.0526506000, 0.0597194000, 0.0720982000, 0.0946797000, 0.1426820000, 0.2450160000, 0.4618390000, 0.9232320000", \
                    "0.0713434000, 0.0816555000, 0.0997268000, 0.1296570000, 0.1786190000, 0.2804650000, 0.4972130000, 0.9587270000", \
                    "0.0967827000, 0.1112570000, 0.1372310000, 0.1808740000, 0.2486580000, 0.3548320000, 0.5707260000, 1.0318500000", \
                    "0.1343790000, 0.1535850000, 0.1888370000, 0.2504020000, 0.3488640000, 0.4976090000, 0.7239420000, 1.1833300000", \
                    "0.1945370000, 0.2194330000, 0.2655010000, 0.3476330000, 0.4848690000, 0.7003300000, 1.0172000000, 1.4977500000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0099509800, 0.0129889000, 0.0193705000, 0.0330251000, 0.0620326000, 0.1241720000, 0.2564000000, 0.5384010000", \
                    "0.0105833000, 0.0133123000, 0.0193804000, 0.0330401000, 0.0620388000, 0.1241720000, 0.2564080000, 0.5383910000", \
                    "0.0153775000, 0.0174017000, 0.0222198000, 0.0339644000, 0.0620729000, 0.1241870000, 0.2564080000, 0.5383940000", \
                    "0.0230602000, 0.0262450000, 0.0320674000, 0.0421025000, 0.0653878000, 0.1242400000, 0.2564140000, 0.5383930000", \
                    "0.0356943000, 0.0402397000, 0.0482177000, 0.0616823000, 0.0839382000, 0.1327920000, 0.2565200000, 0.5384220000", \
                    "0.0569213000, 0.0632316000, 0.0743720000, 0.0933315000, 0.1237810000, 0.1716350000, 0.2746800000, 0.5389140000", \
                    "0.0934303000, 0.1023180000, 0.1179540000, 0.1444660000, 0.1868820000, 0.2534470000, 0.3551710000, 0.5751640000", \
                    "0.1578460000, 0.1704550000, 0.1925440000, 0.2299240000, 0.2889820000, 0.3814040000, 0.5227580000, 0.7380310000");
                }
                related_pin : "A";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0244925000, 0.0319293000, 0.0476317000, 0.0812993000, 0.1528590000, 0.3062210000, 0.6326130000, 1.3286600000", \
                    "0.0244667000, 0.0319350000, 0.0476378000, 0.0813044000, 0.1528590000, 0.3062190000, 0.6326120000, 1.3286500000", \
                    "0.0267467000, 0.0331082000, 0.0476762000, 0.0813251000, 0.1528690000, 0.3062240000, 0.6326120000, 1.3286600000", \
                    "0.0377222000, 0.0425241000, 0.0542374000, 0.0833122000, 0.1528800000, 0.3062240000, 0.6326160000, 1.3286600000", \
                    "0.0546595000, 0.0623472000, 0.0758903000, 0.0998286000, 0.1591650000, 0.3062560000, 0.6326090000, 1.3286800000", \
                    "0.0796788000, 0.0909802000, 0.1106360000, 0.1430160000, 0.1957090000, 0.3210050000, 0.6326930000, 1.3287100000", \
                    "0.1172480000, 0.1327100000, 0.1611800000, 0.2090950000, 0.2822570000, 0.3973440000, 0.6634500000, 1.3292200000", \
                    "0.1805670000, 0.2003610000, 0.2374960000, 0.3042960000, 0.4120710000, 0.5732010000, 0.8183480000, 1.3880900000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

}
