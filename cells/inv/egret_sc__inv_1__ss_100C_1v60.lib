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
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("-0.0009566073, -0.0016491406, -0.0031456596, -0.0064037246, -0.0133731231, -0.0283387650, -0.0602058650, -0.1281719641", \
                    "-0.0010603178, -0.0017375791, -0.0032106901, -0.0064436367, -0.0133943920, -0.0283490483, -0.0602104411, -0.1281737840", \
                    "-0.0011954598, -0.0018599083, -0.0033121617, -0.0065141291, -0.0134356588, -0.0283707359, -0.0602214103, -0.1281793407", \
                    "-0.0013074613, -0.0019839898, -0.0034386417, -0.0066155563, -0.0135027836, -0.0284085822, -0.0602408999, -0.1281888189", \
                    "-0.0013498312, -0.0020526925, -0.0035315892, -0.0067255918, -0.0135956319, -0.0284684449, -0.0602734250, -0.1282051696", \
                    "-0.0012040683, -0.0019471121, -0.0034881559, -0.0067502737, -0.0136606882, -0.0285314517, -0.0603143517, -0.1282272548", \
                    "-0.0006465037, -0.0014503777, -0.0030888615, -0.0064856546, -0.0135382819, -0.0285032805, -0.0603199341, -0.1282321940", \
                    "0.0008190042, -0.0000698411, -0.0018593026, -0.0054904332, -0.0128346173, -0.0280845838, -0.0600995754, -0.1281162469");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0057902026, 0.0065798498, 0.0081842162, 0.0115321487, 0.0185606213, 0.0335586853, 0.0654416914, 0.1334158591", \
                    "0.0056600105, 0.0064546177, 0.0080782801, 0.0114593486, 0.0185164611, 0.0335351652, 0.0654296913, 0.1334094589", \
                    "0.0055449541, 0.0063246654, 0.0079470157, 0.0113462282, 0.0184415808, 0.0334919649, 0.0654068109, 0.1333966586", \
                    "0.0054950655, 0.0062511287, 0.0078401191, 0.0112206276, 0.0183297401, 0.0334177242, 0.0653632903, 0.1333726579", \
                    "0.0055480561, 0.0062803914, 0.0078292697, 0.0111574262, 0.0182287788, 0.0333127628, 0.0652887289, 0.1333246566", \
                    "0.0057878294, 0.0064947886, 0.0079994429, 0.0112596634, 0.0182374160, 0.0332538801, 0.0652031261, 0.1332622538", \
                    "0.0064282397, 0.0070988149, 0.0085437093, 0.0117082978, 0.0185609303, 0.0334183544, 0.0652356005, 0.1332110481", \
                    "0.0079429161, 0.0085528513, 0.0098995377, 0.0129217262, 0.0195737187, 0.0341770628, 0.0657000689, 0.1334206365");
                }
            }
            max_capacitance : 0.0835000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0218658000, 0.0254848000, 0.0328593000, 0.0482996000, 0.0807656000, 0.1501000000, 0.2975210000, 0.6118300000", \
                    "0.0259275000, 0.0296022000, 0.0370685000, 0.0526093000, 0.0851514000, 0.1545310000, 0.3019760000, 0.6162970000", \
                    "0.0346233000, 0.0383274000, 0.0458380000, 0.0614763000, 0.0941287000, 0.1635830000, 0.3110700000, 0.6254130000", \
                    "0.0477707000, 0.0534555000, 0.0633659000, 0.0798751000, 0.1125910000, 0.1821170000, 0.3296660000, 0.6440410000", \
                    "0.0656998000, 0.0741912000, 0.0890293000, 0.1133330000, 0.1507730000, 0.2202650000, 0.3678060000, 0.6821950000", \
                    "0.0895290000, 0.1021310000, 0.1241610000, 0.1605140000, 0.2161670000, 0.2989830000, 0.4462470000, 0.7604410000", \
                    "0.1199660000, 0.1385310000, 0.1710890000, 0.2250560000, 0.3080160000, 0.4310170000, 0.6080240000, 0.9215380000", \
                    "0.1564530000, 0.1833640000, 0.2310300000, 0.3104320000, 0.4333080000, 0.6160990000, 0.8786370000, 1.2530900000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0354482000, 0.0425266000, 0.0568971000, 0.0868351000, 0.1495710000, 0.2833600000, 0.5677080000, 1.1738900000", \
                    "0.0388282000, 0.0459240000, 0.0604198000, 0.0905921000, 0.1535580000, 0.2875060000, 0.5719450000, 1.1781700000", \
                    "0.0469585000, 0.0538999000, 0.0683250000, 0.0986133000, 0.1618330000, 0.2960250000, 0.5806210000, 1.1869400000", \
                    "0.0638882000, 0.0717439000, 0.0858523000, 0.1158610000, 0.1791520000, 0.3135810000, 0.5984040000, 1.2048600000", \
                    "0.0868422000, 0.0986768000, 0.1192060000, 0.1528060000, 0.2156510000, 0.3499810000, 0.6349560000, 1.2416100000", \
                    "0.1153930000, 0.1331280000, 0.1641030000, 0.2147860000, 0.2918730000, 0.4258300000, 0.7104460000, 1.3171000000", \
                    "0.1495050000, 0.1749110000, 0.2202160000, 0.2960190000, 0.4121470000, 0.5823060000, 0.8670280000, 1.4727300000", \
                    "0.1903580000, 0.2249320000, 0.2878550000, 0.3965690000, 0.5686670000, 0.8246660000, 1.1879900000, 1.7940800000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0154076000, 0.0199814000, 0.0295994000, 0.0501994000, 0.0939624000, 0.1877350000, 0.3872990000, 0.8128700000", \
                    "0.0154165000, 0.0199936000, 0.0296110000, 0.0502111000, 0.0939688000, 0.1877370000, 0.3873000000, 0.8128710000", \
                    "0.0176429000, 0.0214955000, 0.0300824000, 0.0502063000, 0.0939855000, 0.1877480000, 0.3873050000, 0.8128720000", \
                    "0.0264642000, 0.0301959000, 0.0369566000, 0.0535109000, 0.0942045000, 0.1878050000, 0.3873320000, 0.8128780000", \
                    "0.0410853000, 0.0461690000, 0.0554696000, 0.0712865000, 0.1040580000, 0.1889280000, 0.3874110000, 0.8129270000", \
                    "0.0653853000, 0.0727222000, 0.0856954000, 0.1073810000, 0.1429970000, 0.2111610000, 0.3903080000, 0.8130170000", \
                    "0.1060550000, 0.1167620000, 0.1354290000, 0.1664710000, 0.2156620000, 0.2926440000, 0.4372040000, 0.8183400000", \
                    "0.1754920000, 0.1912730000, 0.2187010000, 0.2636290000, 0.3335680000, 0.4408130000, 0.6045580000, 0.9136870000");
                }
                related_pin : "A";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0329228000, 0.0425641000, 0.0629227000, 0.1065870000, 0.1994050000, 0.3983290000, 0.8216930000, 1.7245400000", \
                    "0.0329237000, 0.0425684000, 0.0629293000, 0.1065890000, 0.1994070000, 0.3983290000, 0.8216930000, 1.7245400000", \
                    "0.0332670000, 0.0425520000, 0.0629459000, 0.1066080000, 0.1994130000, 0.3983320000, 0.8216950000, 1.7245400000", \
                    "0.0418505000, 0.0489294000, 0.0658058000, 0.1066460000, 0.1994240000, 0.3983320000, 0.8217040000, 1.7245400000", \
                    "0.0633814000, 0.0714985000, 0.0854632000, 0.1181040000, 0.2011280000, 0.3984380000, 0.8217210000, 1.7245600000", \
                    "0.0957950000, 0.1078160000, 0.1285450000, 0.1630770000, 0.2290430000, 0.4033140000, 0.8218880000, 1.7246100000", \
                    "0.1434530000, 0.1619810000, 0.1938440000, 0.2452470000, 0.3229950000, 0.4637800000, 0.8325150000, 1.7246000000", \
                    "0.2151130000, 0.2416310000, 0.2890560000, 0.3679160000, 0.4855140000, 0.6561440000, 0.9566250000, 1.7449500000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

}
