library ("egret_sc__inv_1__ss_100C_1v60") {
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
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);

    cell ("egret_sc__inv_1") {
        leakage_power () {
            value : 1.5591024000;
            when : "A";
        }
        leakage_power () {
            value : 0.0090821280;
            when : "!A";
        }
        area : 3.2844000000;
        cell_leakage_power : 0.7840922640;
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
            capacitance : 0.0023007250;
            direction : "input";
            fall_capacitance : 0.0022994125;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023020375;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("-0.0009566073, -0.0018217925, -0.0039658468, -0.0092470062, -0.0220694382, -0.0531664188, -0.1281719641", \
                    "-0.0010811021, -0.0019246858, -0.0040345481, -0.0092833442, -0.0220859171, -0.0531731360, -0.1281744128", \
                    "-0.0012361977, -0.0020724821, -0.0041524644, -0.0093565934, -0.0221231054, -0.0531901340, -0.1281820461", \
                    "-0.0013446103, -0.0022021987, -0.0042926243, -0.0094679452, -0.0221891053, -0.0532218090, -0.1281959135", \
                    "-0.0012830341, -0.0021890049, -0.0043469664, -0.0095691978, -0.0222765850, -0.0532724584, -0.1282197757", \
                    "-0.0007842102, -0.0017672774, -0.0040553717, -0.0094422574, -0.0222699231, -0.0532958140, -0.1282353153", \
                    "0.0008190042, -0.0002837667, -0.0027977858, -0.0085277595, -0.0217354636, -0.0530441021, -0.1281162469");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0057902026, 0.0067689057, 0.0090368073, 0.0144089457, 0.0272809320, 0.0584004189, 0.1334158591", \
                    "0.0056397224, 0.0066243935, 0.0089220551, 0.0143390255, 0.0272446118, 0.0583834587, 0.1334062589", \
                    "0.0055199460, 0.0064825530, 0.0087692867, 0.0142175850, 0.0271726114, 0.0583466583, 0.1333902584", \
                    "0.0055045529, 0.0064332240, 0.0086685336, 0.0140803040, 0.0270593303, 0.0582764172, 0.1333550574", \
                    "0.0056775745, 0.0065706295, 0.0087434752, 0.0140603016, 0.0269601279, 0.0581780148, 0.1332862550", \
                    "0.0062793129, 0.0071248000, 0.0092119816, 0.0143945360, 0.0271142023, 0.0581722492, 0.1332142494", \
                    "0.0079429161, 0.0087061151, 0.0106512328, 0.0156143631, 0.0280282695, 0.0587055164, 0.1334206365");
                }
            }
            max_capacitance : 0.0833000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0218658000, 0.0263581000, 0.0367910000, 0.0615832000, 0.1210750000, 0.2649620000, 0.6118300000", \
                    "0.0269619000, 0.0315274000, 0.0420939000, 0.0670157000, 0.1265900000, 0.2705180000, 0.6174040000", \
                    "0.0385123000, 0.0438448000, 0.0544978000, 0.0795621000, 0.1392590000, 0.2832640000, 0.6301850000", \
                    "0.0560093000, 0.0645127000, 0.0806293000, 0.1087810000, 0.1685210000, 0.3126030000, 0.6595690000", \
                    "0.0808946000, 0.0944138000, 0.1202610000, 0.1650700000, 0.2371980000, 0.3810480000, 0.7279380000", \
                    "0.1144560000, 0.1358030000, 0.1766960000, 0.2480530000, 0.3627340000, 0.5401510000, 0.8861970000", \
                    "0.1564530000, 0.1895260000, 0.2534190000, 0.3658360000, 0.5477500000, 0.8285610000, 1.2530900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0354482000, 0.0442316000, 0.0645337000, 0.1125210000, 0.2273650000, 0.5049120000, 1.1738900000", \
                    "0.0397513000, 0.0485524000, 0.0690551000, 0.1173750000, 0.2324890000, 0.5101880000, 1.1792400000", \
                    "0.0514987000, 0.0600549000, 0.0804025000, 0.1288990000, 0.2443660000, 0.5223360000, 1.1915300000", \
                    "0.0745297000, 0.0863067000, 0.1085070000, 0.1565800000, 0.2721050000, 0.5503860000, 1.2198200000", \
                    "0.1052740000, 0.1243350000, 0.1603980000, 0.2224710000, 0.3380810000, 0.6160860000, 1.2857100000", \
                    "0.1434330000, 0.1729060000, 0.2302280000, 0.3303320000, 0.4894090000, 0.7699270000, 1.4385000000", \
                    "0.1903580000, 0.2328650000, 0.3180630000, 0.4738010000, 0.7291540000, 1.1191600000, 1.7940800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0154076000, 0.0211002000, 0.0348091000, 0.0680733000, 0.1484640000, 0.3432190000, 0.8128700000", \
                    "0.0153794000, 0.0210980000, 0.0348274000, 0.0680831000, 0.1484690000, 0.3432210000, 0.8128710000", \
                    "0.0199489000, 0.0242058000, 0.0358588000, 0.0681018000, 0.1484940000, 0.3432240000, 0.8128760000", \
                    "0.0327987000, 0.0380835000, 0.0486678000, 0.0741008000, 0.1485800000, 0.3432870000, 0.8128860000", \
                    "0.0558369000, 0.0638769000, 0.0792709000, 0.1075550000, 0.1664390000, 0.3440010000, 0.8130390000", \
                    "0.0977861000, 0.1101080000, 0.1335520000, 0.1751990000, 0.2462640000, 0.3872720000, 0.8141070000", \
                    "0.1754920000, 0.1947400000, 0.2313340000, 0.2951410000, 0.4001320000, 0.5722180000, 0.9136870000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0329228000, 0.0449379000, 0.0739614000, 0.1444930000, 0.3150180000, 0.7281780000, 1.7245400000", \
                    "0.0329270000, 0.0449482000, 0.0739608000, 0.1444970000, 0.3150190000, 0.7281790000, 1.7245400000", \
                    "0.0348109000, 0.0455591000, 0.0740044000, 0.1445150000, 0.3150260000, 0.7281820000, 1.7245400000", \
                    "0.0518252000, 0.0594798000, 0.0813711000, 0.1451590000, 0.3150710000, 0.7282010000, 1.7245400000", \
                    "0.0834439000, 0.0963328000, 0.1208550000, 0.1702130000, 0.3187020000, 0.7282210000, 1.7245600000", \
                    "0.1342690000, 0.1554400000, 0.1949350000, 0.2618940000, 0.3820560000, 0.7376730000, 1.7248700000", \
                    "0.2151130000, 0.2476000000, 0.3114640000, 0.4216090000, 0.5921990000, 0.8852460000, 1.7449500000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

}
