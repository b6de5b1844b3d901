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
            capacitance : 0.0023028219;
            direction : "input";
            fall_capacitance : 0.0023015125;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023041312;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("-0.0009553529, -0.0016484798, -0.0031454324, -0.0064037214, -0.0133726143, -0.0283384066, -0.0602039546, -0.1281590097", \
                    "-0.0010586458, -0.0017365791, -0.0032102709, -0.0064435695, -0.0133944480, -0.0283490979, -0.0602113035, -0.1281765762", \
                    "-0.0011935974, -0.0018586971, -0.0033115649, -0.0065139963, -0.0134357132, -0.0283708351, -0.0602227735, -0.1281786406", \
                    "-0.0013063637, -0.0019831354, -0.0034380689, -0.0066153899, -0.0135028316, -0.0284086958, -0.0602410087, -0.1281888861", \
                    "-0.0013497416, -0.0020525277, -0.0035314628, -0.0067255790, -0.0135957519, -0.0284686049, -0.0602735706, -0.1282052880", \
                    "-0.0012054987, -0.0019482401, -0.0034888871, -0.0067507201, -0.0136610210, -0.0285317189, -0.0603145837, -0.1282274148", \
                    "-0.0006502439, -0.0014532790, -0.0030909495, -0.0064869314, -0.0135390531, -0.0285037829, -0.0603202861, -0.1282324292", \
                    "0.0008123450, -0.0000754923, -0.0018634626, -0.0054931644, -0.0128362157, -0.0280855227, -0.0601001645, -0.1281166235");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0058414346, 0.0066292258, 0.0082340242, 0.0115815887, 0.0186092613, 0.0336033253, 0.0654853714, 0.1334542591", \
                    "0.0057124105, 0.0065052257, 0.0081282641, 0.0115087886, 0.0185659011, 0.0335836452, 0.0654700113, 0.1334302589", \
                    "0.0055968741, 0.0063748894, 0.0079969197, 0.0113956682, 0.0184908608, 0.0335412449, 0.0654554509, 0.1334334586", \
                    "0.0055437535, 0.0063000567, 0.0078909511, 0.0112699076, 0.0183790201, 0.0334668442, 0.0654124103, 0.1334206579", \
                    "0.0055966161, 0.0063290794, 0.0078781017, 0.0112076662, 0.0182778988, 0.0333618828, 0.0653412089, 0.1333742566", \
                    "0.0058354454, 0.0065421646, 0.0080476189, 0.0113081434, 0.0182862160, 0.0333028401, 0.0652520861, 0.1333118538", \
                    "0.0064740797, 0.0071451349, 0.0085910053, 0.0117561378, 0.0186081303, 0.0334669944, 0.0652844005, 0.1332606481", \
                    "0.0079869641, 0.0085978113, 0.0099455377, 0.0129686062, 0.0196213987, 0.0342250628, 0.0657485489, 0.1334686365");
                }
            }
            max_capacitance : 0.0834000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0219915000, 0.0256081000, 0.0329792000, 0.0484180000, 0.0808796000, 0.1501860000, 0.2975010000, 0.6115980000", \
                    "0.0260543000, 0.0297252000, 0.0371896000, 0.0527281000, 0.0852695000, 0.1546450000, 0.3020350000, 0.6161140000", \
                    "0.0347619000, 0.0384512000, 0.0459584000, 0.0615960000, 0.0942467000, 0.1637000000, 0.3111810000, 0.6254070000", \
                    "0.0479790000, 0.0536344000, 0.0635135000, 0.0799929000, 0.1127090000, 0.1822350000, 0.3297840000, 0.6441460000", \
                    "0.0660008000, 0.0744577000, 0.0892395000, 0.1134940000, 0.1508900000, 0.2203820000, 0.3679230000, 0.6823130000", \
                    "0.0899811000, 0.1025140000, 0.1244720000, 0.1607540000, 0.2163350000, 0.2990990000, 0.4463640000, 0.7605580000", \
                    "0.1206340000, 0.1390910000, 0.1715460000, 0.2254070000, 0.3082660000, 0.4311900000, 0.6081440000, 0.9216540000", \
                    "0.1573940000, 0.1841820000, 0.2316920000, 0.3109350000, 0.4336720000, 0.6163520000, 0.8788110000, 1.2532100000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0356943000, 0.0427639000, 0.0571282000, 0.0870627000, 0.1497940000, 0.2835540000, 0.5677910000, 1.1737800000", \
                    "0.0390729000, 0.0461625000, 0.0606509000, 0.0908204000, 0.1537850000, 0.2877290000, 0.5721100000, 1.1780900000", \
                    "0.0471978000, 0.0541299000, 0.0685596000, 0.0988406000, 0.1620590000, 0.2962520000, 0.5808410000, 1.1870300000", \
                    "0.0641724000, 0.0719780000, 0.0860794000, 0.1160920000, 0.1793780000, 0.3138070000, 0.5986300000, 1.2050800000", \
                    "0.0872643000, 0.0990487000, 0.1195000000, 0.1530300000, 0.2158750000, 0.3502060000, 0.6351820000, 1.2418400000", \
                    "0.1160170000, 0.1336700000, 0.1645490000, 0.2151130000, 0.2921050000, 0.4260540000, 0.7106720000, 1.3173300000", \
                    "0.1503860000, 0.1756890000, 0.2208670000, 0.2965080000, 0.4124890000, 0.5825410000, 0.8672510000, 1.4729600000", \
                    "0.1915460000, 0.2260160000, 0.2887610000, 0.3972830000, 0.5691790000, 0.8250140000, 1.1882300000, 1.7943000000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0155631000, 0.0201302000, 0.0297465000, 0.0503468000, 0.0941106000, 0.1878870000, 0.3874530000, 0.8130370000", \
                    "0.0155563000, 0.0201461000, 0.0297536000, 0.0503592000, 0.0941167000, 0.1878860000, 0.3874540000, 0.8130300000", \
                    "0.0177909000, 0.0216087000, 0.0302237000, 0.0503651000, 0.0941366000, 0.1878950000, 0.3874520000, 0.8130380000", \
                    "0.0266155000, 0.0303348000, 0.0370587000, 0.0536208000, 0.0943481000, 0.1879530000, 0.3874800000, 0.8130370000", \
                    "0.0412615000, 0.0463577000, 0.0555992000, 0.0713752000, 0.1041840000, 0.1890650000, 0.3875620000, 0.8130730000", \
                    "0.0656329000, 0.0729494000, 0.0858690000, 0.1075440000, 0.1431070000, 0.2112850000, 0.3904470000, 0.8131610000", \
                    "0.1064350000, 0.1170890000, 0.1356670000, 0.1666670000, 0.2158050000, 0.2927590000, 0.4373250000, 0.8184740000", \
                    "0.1760420000, 0.1917580000, 0.2190660000, 0.2639290000, 0.3337680000, 0.4409420000, 0.6046710000, 0.9138020000");
                }
                related_pin : "A";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0332331000, 0.0428786000, 0.0632357000, 0.1069010000, 0.1997180000, 0.3986430000, 0.8220090000, 1.7248600000", \
                    "0.0332238000, 0.0428859000, 0.0632392000, 0.1069050000, 0.1997200000, 0.3986430000, 0.8220100000, 1.7248500000", \
                    "0.0335545000, 0.0428788000, 0.0632510000, 0.1069170000, 0.1997290000, 0.3986450000, 0.8220080000, 1.7248600000", \
                    "0.0420784000, 0.0491543000, 0.0660982000, 0.1069690000, 0.1997280000, 0.3986480000, 0.8220180000, 1.7248600000", \
                    "0.0636949000, 0.0717608000, 0.0856883000, 0.1183480000, 0.2014300000, 0.3987530000, 0.8220310000, 1.7248800000", \
                    "0.0962200000, 0.1081350000, 0.1288630000, 0.1632790000, 0.2292690000, 0.4035950000, 0.8222050000, 1.7249300000", \
                    "0.1441280000, 0.1625150000, 0.1943220000, 0.2455560000, 0.3232330000, 0.4640090000, 0.8328190000, 1.7249300000", \
                    "0.2160290000, 0.2424250000, 0.2897240000, 0.3683840000, 0.4858710000, 0.6563630000, 0.9568510000, 1.7452400000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

}
