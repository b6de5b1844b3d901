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
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("-0.0018211240, -0.0030869440, -0.0062436702, -0.0140633017, -0.0330947165, -0.0792775913, -0.1906833237", \
                    "-0.0020127475, -0.0032652237, -0.0063756589, -0.0141401814, -0.0331320132, -0.0792938182, -0.1906898611", \
                    "-0.0021508332, -0.0034364457, -0.0065382248, -0.0142631039, -0.0332014725, -0.0793273800, -0.1907050149", \
                    "-0.0019918529, -0.0033737604, -0.0065998500, -0.0143631597, -0.0332896079, -0.0793730366, -0.1907256491", \
                    "-0.0007584220, -0.0023584843, -0.0059664728, -0.0141251840, -0.0332264556, -0.0793674054, -0.1907237989", \
                    "0.0030292694, 0.0011693936, -0.0029906700, -0.0121491169, -0.0322664945, -0.0789076505, -0.1905058518", \
                    "0.0127264579, 0.0105797176, 0.0057690755, -0.0047543616, -0.0273017727, -0.0763711330, -0.1891626564");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0079570507, 0.0094499703, 0.0129127209, 0.0210111465, 0.0402173733, 0.0864879344, 0.1979346909", \
                    "0.0077907937, 0.0092266953, 0.0126497828, 0.0207884564, 0.0400806782, 0.0864192943, 0.1979015409", \
                    "0.0078390560, 0.0092024566, 0.0125109426, 0.0205606962, 0.0398749530, 0.0862921541, 0.1978371907", \
                    "0.0082843770, 0.0095866256, 0.0127679912, 0.0206039858, 0.0397482026, 0.0861336187, 0.1977318902", \
                    "0.0096682910, 0.0108673846, 0.0138824931, 0.0214612048, 0.0401857815, 0.0862332627, 0.1976772892", \
                    "0.0134297802, 0.0144236168, 0.0171135823, 0.0242438524, 0.0423851842, 0.0875651103, 0.1982505869", \
                    "0.0230154483, 0.0236869304, 0.0257427169, 0.0319445920, 0.0489644788, 0.0927778449, 0.2016084815");
                }
            }
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0114078000, 0.0135834000, 0.0186194000, 0.0305200000, 0.0589991000, 0.1278270000, 0.2937250000", \
                    "0.0147808000, 0.0175236000, 0.0227839000, 0.0346936000, 0.0631950000, 0.1320370000, 0.2979430000", \
                    "0.0179821000, 0.0221979000, 0.0302483000, 0.0445114000, 0.0729253000, 0.1417420000, 0.3076360000", \
                    "0.0193986000, 0.0256595000, 0.0378416000, 0.0594837000, 0.0955173000, 0.1642790000, 0.3300030000", \
                    "0.0146443000, 0.0238488000, 0.0417879000, 0.0742137000, 0.1288100000, 0.2168380000, 0.3824850000", \
                    "-0.0081606800, 0.0053300000, 0.0317560000, 0.0795672000, 0.1607160000, 0.2938700000, 0.5044050000", \
                    "-0.0766676000, -0.0575117000, -0.0192289000, 0.0510021000, 0.1708410000, 0.3681470000, 0.6851130000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0208957000, 0.0263633000, 0.0390437000, 0.0687277000, 0.1391620000, 0.3088520000, 0.7175560000", \
                    "0.0254681000, 0.0307046000, 0.0431892000, 0.0729565000, 0.1436460000, 0.3135490000, 0.7223680000", \
                    "0.0356619000, 0.0419731000, 0.0543150000, 0.0836584000, 0.1543320000, 0.3244520000, 0.7334590000", \
                    "0.0504814000, 0.0598316000, 0.0778813000, 0.1102210000, 0.1801060000, 0.3499890000, 0.7591070000", \
                    "0.0741417000, 0.0871437000, 0.1134780000, 0.1616260000, 0.2426510000, 0.4110540000, 0.8194260000", \
                    "0.1179420000, 0.1347600000, 0.1698170000, 0.2383270000, 0.3589390000, 0.5560430000, 0.9613490000", \
                    "0.2057590000, 0.2272200000, 0.2725070000, 0.3626170000, 0.5321680000, 0.8250760000, 1.2956100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0068633300, 0.0095355000, 0.0160886000, 0.0319277000, 0.0701882000, 0.1628620000, 0.3863410000", \
                    "0.0097101900, 0.0116839000, 0.0169912000, 0.0319533000, 0.0701960000, 0.1628640000, 0.3863420000", \
                    "0.0155739000, 0.0183294000, 0.0241287000, 0.0360061000, 0.0705742000, 0.1628950000, 0.3863540000", \
                    "0.0252871000, 0.0295152000, 0.0376621000, 0.0530894000, 0.0814266000, 0.1639980000, 0.3864110000", \
                    "0.0439280000, 0.0497821000, 0.0612278000, 0.0830429000, 0.1209600000, 0.1902500000, 0.3888120000", \
                    "0.0808910000, 0.0890417000, 0.1053560000, 0.1355330000, 0.1895020000, 0.2812410000, 0.4483670000", \
                    "0.1585490000, 0.1691170000, 0.1913100000, 0.2342090000, 0.3095060000, 0.4397270000, 0.6600220000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0188553000, 0.0264241000, 0.0446826000, 0.0890221000, 0.1962030000, 0.4558780000, 1.0820900000", \
                    "0.0193143000, 0.0264270000, 0.0446843000, 0.0890243000, 0.1962050000, 0.4558780000, 1.0820900000", \
                    "0.0261591000, 0.0315648000, 0.0468083000, 0.0890554000, 0.1962190000, 0.4558840000, 1.0820900000", \
                    "0.0393800000, 0.0470444000, 0.0618982000, 0.0967686000, 0.1964420000, 0.4559110000, 1.0821000000", \
                    "0.0592777000, 0.0705710000, 0.0927458000, 0.1326830000, 0.2162290000, 0.4568410000, 1.0821700000", \
                    "0.0956287000, 0.1096390000, 0.1402790000, 0.1992690000, 0.2989190000, 0.5023680000, 1.0830600000", \
                    "0.1741690000, 0.1895260000, 0.2248330000, 0.3023610000, 0.4489930000, 0.6917640000, 1.1844300000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

}
