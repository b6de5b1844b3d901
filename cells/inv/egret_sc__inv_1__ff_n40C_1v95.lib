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
            capacitance : 0.0023764436;
            direction : "input";
            fall_capacitance : 0.0023752051;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023776821;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("-0.0018188152, -0.0028325792, -0.0050330902, -0.0098494145, -0.0201841220, -0.0424033380, -0.0897227314, -0.1906790396", \
                    "-0.0019836728, -0.0029836036, -0.0051537589, -0.0099306484, -0.0202315488, -0.0424282578, -0.0897428562, -0.1906857718", \
                    "-0.0021228947, -0.0031293404, -0.0053034484, -0.0100516300, -0.0203105039, -0.0424728325, -0.0897690814, -0.1906953888", \
                    "-0.0021390616, -0.0031935435, -0.0054078703, -0.0101691890, -0.0204107450, -0.0425335062, -0.0898003530, -0.1907162825", \
                    "-0.0016539843, -0.0028398339, -0.0052233193, -0.0101377208, -0.0204459610, -0.0425849656, -0.0898318308, -0.1907325932", \
                    "-0.0000472118, -0.0013938077, -0.0040719984, -0.0094247795, -0.0201102257, -0.0424346558, -0.0897722720, -0.1907016858", \
                    "0.0039163962, 0.0023828149, -0.0006564438, -0.0066630267, -0.0183283050, -0.0414884954, -0.0892512049, -0.1904240594", \
                    "0.0127029994, 0.0109729556, 0.0075317239, 0.0007387840, -0.0123310890, -0.0375972209, -0.0870983543, -0.1891635534");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0080334907, 0.0092346319, 0.0116887842, 0.0167623903, 0.0272923872, 0.0496228055, 0.0969875113, 0.1979990409", \
                    "0.0078792457, 0.0090405289, 0.0114611412, 0.0165494502, 0.0271375571, 0.0495375904, 0.0969557262, 0.1979873409", \
                    "0.0078675650, 0.0089748332, 0.0113264935, 0.0163482101, 0.0269378770, 0.0493934853, 0.0968855261, 0.1978995907", \
                    "0.0080989128, 0.0091644704, 0.0114291413, 0.0163212998, 0.0267994267, 0.0492277350, 0.0967591658, 0.1978488905", \
                    "0.0087801057, 0.0097924674, 0.0119701682, 0.0167315792, 0.0269913061, 0.0492131094, 0.0966626402, 0.1977552899", \
                    "0.0104636760, 0.0113864352, 0.0134289230, 0.0179942031, 0.0279852199, 0.0498137083, 0.0968978090, 0.1978001387", \
                    "0.0143781037, 0.0151370433, 0.0169280397, 0.0211489107, 0.0307159976, 0.0520136959, 0.0983503617, 0.1985430864", \
                    "0.0230675133, 0.0235982055, 0.0249643748, 0.0285431108, 0.0373237627, 0.0577035960, 0.1029441668, 0.2016806315");
                }
            }
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0114692000, 0.0132207000, 0.0167834000, 0.0242075000, 0.0397613000, 0.0729207000, 0.1433700000, 0.2935580000", \
                    "0.0143649000, 0.0164673000, 0.0201081000, 0.0275358000, 0.0431120000, 0.0763038000, 0.1467900000, 0.2969730000", \
                    "0.0172583000, 0.0202994000, 0.0256198000, 0.0344802000, 0.0500447000, 0.0832210000, 0.1537370000, 0.3039830000", \
                    "0.0193390000, 0.0236632000, 0.0312691000, 0.0439910000, 0.0639978000, 0.0975330000, 0.1679420000, 0.3182170000", \
                    "0.0187814000, 0.0247760000, 0.0354219000, 0.0535012000, 0.0821798000, 0.1260090000, 0.1973540000, 0.3473700000", \
                    "0.0110789000, 0.0194475000, 0.0342780000, 0.0594765000, 0.0998002000, 0.1622820000, 0.2559280000, 0.4077090000", \
                    "-0.0137447000, -0.0022168800, 0.0184113000, 0.0536151000, 0.1099300000, 0.1978680000, 0.3307880000, 0.5285710000", \
                    "-0.0761270000, -0.0605983000, -0.0324055000, 0.0163030000, 0.0949393000, 0.2178750000, 0.4046200000, 0.6852000000");
                }
                cell_rise ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0210447000, 0.0254439000, 0.0344241000, 0.0530204000, 0.0916325000, 0.1735340000, 0.3472500000, 0.7174670000", \
                    "0.0246281000, 0.0288767000, 0.0377118000, 0.0563103000, 0.0950861000, 0.1771980000, 0.3510900000, 0.7213110000", \
                    "0.0325861000, 0.0370125000, 0.0455443000, 0.0638386000, 0.1025450000, 0.1848040000, 0.3589120000, 0.7293450000", \
                    "0.0436776000, 0.0500942000, 0.0614103000, 0.0805520000, 0.1187550000, 0.2008190000, 0.3749960000, 0.7456580000", \
                    "0.0594594000, 0.0683053000, 0.0841835000, 0.1109990000, 0.1535580000, 0.2348220000, 0.4085400000, 0.7791100000", \
                    "0.0842394000, 0.0955967000, 0.1166970000, 0.1538930000, 0.2138400000, 0.3066040000, 0.4789370000, 0.8484710000", \
                    "0.1273800000, 0.1414850000, 0.1679720000, 0.2162980000, 0.2986020000, 0.4293240000, 0.6265060000, 0.9934270000", \
                    "0.2063440000, 0.2236990000, 0.2565990000, 0.3170120000, 0.4229340000, 0.6014870000, 0.8792840000, 1.2957500000");
                }
                fall_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0069244600, 0.0090792800, 0.0136713000, 0.0234876000, 0.0443259000, 0.0889562000, 0.1839220000, 0.3864530000", \
                    "0.0090716700, 0.0106645000, 0.0144975000, 0.0235590000, 0.0443304000, 0.0889566000, 0.1839200000, 0.3864540000", \
                    "0.0137190000, 0.0158074000, 0.0194572000, 0.0267605000, 0.0450830000, 0.0889714000, 0.1839130000, 0.3864230000", \
                    "0.0205736000, 0.0233552000, 0.0285586000, 0.0376833000, 0.0528661000, 0.0910423000, 0.1839350000, 0.3864360000", \
                    "0.0319835000, 0.0358572000, 0.0428849000, 0.0550835000, 0.0751582000, 0.1082560000, 0.1884920000, 0.3865460000", \
                    "0.0521697000, 0.0572947000, 0.0667399000, 0.0830547000, 0.1101550000, 0.1539980000, 0.2239650000, 0.3955840000", \
                    "0.0888767000, 0.0957951000, 0.1084060000, 0.1302150000, 0.1661850000, 0.2252290000, 0.3179360000, 0.4668790000", \
                    "0.1588310000, 0.1672300000, 0.1837760000, 0.2129690000, 0.2614630000, 0.3394380000, 0.4649230000, 0.6600720000");
                }
                related_pin : "A";
                rise_transition ("del_1_8_8") {
                    index_1("0.0100000000, 0.0205000000, 0.0419000000, 0.0856000000, 0.1750000000, 0.3580000000, 0.7330000000, 1.5000000000");
                    index_2("0.0005000000, 0.0010700000, 0.0022700000, 0.0048400000, 0.0103000000, 0.0220000000, 0.0469000000, 0.1000000000");
                    values("0.0190518000, 0.0251275000, 0.0379344000, 0.0653904000, 0.1237340000, 0.2487610000, 0.5148520000, 1.0822900000", \
                    "0.0191093000, 0.0251154000, 0.0379338000, 0.0653954000, 0.1237330000, 0.2487640000, 0.5148490000, 1.0823000000", \
                    "0.0234025000, 0.0281657000, 0.0391159000, 0.0653934000, 0.1237400000, 0.2487690000, 0.5148530000, 1.0823000000", \
                    "0.0334094000, 0.0388734000, 0.0480067000, 0.0701670000, 0.1241020000, 0.2487840000, 0.5148630000, 1.0823000000", \
                    "0.0470075000, 0.0544987000, 0.0676061000, 0.0898204000, 0.1356440000, 0.2501370000, 0.5149230000, 1.0823200000", \
                    "0.0675512000, 0.0774758000, 0.0957976000, 0.1269650000, 0.1765530000, 0.2744340000, 0.5177120000, 1.0824300000", \
                    "0.1036670000, 0.1151350000, 0.1379450000, 0.1801910000, 0.2498400000, 0.3581570000, 0.5668960000, 1.0874200000", \
                    "0.1745600000, 0.1868370000, 0.2122270000, 0.2623540000, 0.3555260000, 0.5072130000, 0.7365660000, 1.1846000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

}
