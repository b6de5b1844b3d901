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
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("-0.0013855622, -0.0024696724, -0.0051693798, -0.0118423913, -0.0280648592, -0.0674189191, -0.1623458499", \
                    "-0.0015528825, -0.0026154126, -0.0052730287, -0.0118999747, -0.0280914753, -0.0674299958, -0.1623500309", \
                    "-0.0017223135, -0.0027869693, -0.0054331735, -0.0120057451, -0.0281470797, -0.0674558660, -0.1623616936", \
                    "-0.0017791620, -0.0028926663, -0.0055715836, -0.0121443406, -0.0282345678, -0.0675007247, -0.1623815089", \
                    "-0.0014364199, -0.0026504055, -0.0054740915, -0.0121746773, -0.0283085041, -0.0675513204, -0.1624072070", \
                    "-0.0000036914, -0.0013852804, -0.0045158466, -0.0116155996, -0.0280729232, -0.0674667433, -0.1623716529", \
                    "0.0040716565, 0.0024697943, -0.0011176460, -0.0090320456, -0.0264844210, -0.0666298059, -0.1619417928");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0070461700, 0.0083106156, 0.0112282888, 0.0180777546, 0.0344023095, 0.0738053771, 0.1687553472", \
                    "0.0068555319, 0.0080987015, 0.0110268687, 0.0179353746, 0.0343231094, 0.0737673970, 0.1687355471", \
                    "0.0067739737, 0.0079678414, 0.0108351505, 0.0177355744, 0.0341821693, 0.0736898169, 0.1686995469", \
                    "0.0069012154, 0.0080475090, 0.0108216501, 0.0176070540, 0.0340126089, 0.0735611165, 0.1686275465", \
                    "0.0074454624, 0.0085351101, 0.0112129692, 0.0178309731, 0.0340181880, 0.0734581556, 0.1685231456", \
                    "0.0090139443, 0.0100112340, 0.0125331771, 0.0189095310, 0.0347574459, 0.0737693735, 0.1685501435", \
                    "0.0131242575, 0.0139508352, 0.0161780283, 0.0221291862, 0.0373966011, 0.0756467686, 0.1695563387");
                }
            }
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0153520000, 0.0183930000, 0.0254118000, 0.0420231000, 0.0818168000, 0.1780220000, 0.4099240000", \
                    "0.0200537000, 0.0230953000, 0.0301684000, 0.0468615000, 0.0867147000, 0.1829500000, 0.4148660000", \
                    "0.0273768000, 0.0320951000, 0.0410974000, 0.0581049000, 0.0980001000, 0.1942720000, 0.4262070000", \
                    "0.0359374000, 0.0433374000, 0.0574615000, 0.0820972000, 0.1241970000, 0.2203890000, 0.4523020000", \
                    "0.0441038000, 0.0554641000, 0.0773375000, 0.1159470000, 0.1787660000, 0.2816200000, 0.5131570000", \
                    "0.0459226000, 0.0631484000, 0.0964833000, 0.1558050000, 0.2535950000, 0.4074380000, 0.6546840000", \
                    "0.0258288000, 0.0514906000, 0.1016520000, 0.1916150000, 0.3414080000, 0.5799790000, 0.9470470000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0265315000, 0.0333249000, 0.0489826000, 0.0857188000, 0.1732280000, 0.3844040000, 0.8932390000", \
                    "0.0309917000, 0.0376398000, 0.0533031000, 0.0902833000, 0.1780840000, 0.3894530000, 0.8983830000", \
                    "0.0427381000, 0.0493204000, 0.0645870000, 0.1014400000, 0.1894600000, 0.4011090000, 0.9102180000", \
                    "0.0609329000, 0.0714283000, 0.0914638000, 0.1287690000, 0.2163970000, 0.4281670000, 0.9374980000", \
                    "0.0868585000, 0.1029110000, 0.1340220000, 0.1886480000, 0.2811330000, 0.4920820000, 1.0012400000", \
                    "0.1263260000, 0.1489980000, 0.1947060000, 0.2785830000, 0.4170540000, 0.6425810000, 1.1499400000", \
                    "0.1936800000, 0.2244580000, 0.2873670000, 0.4077450000, 0.6184740000, 0.9563640000, 1.4975800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0098530500, 0.0136349000, 0.0227240000, 0.0447761000, 0.0980463000, 0.2270890000, 0.5382720000", \
                    "0.0109660000, 0.0141971000, 0.0227468000, 0.0447944000, 0.0980525000, 0.2270930000, 0.5382730000", \
                    "0.0174153000, 0.0205964000, 0.0271700000, 0.0458950000, 0.0980906000, 0.2271090000, 0.5382790000", \
                    "0.0284108000, 0.0331063000, 0.0422480000, 0.0590622000, 0.1020260000, 0.2272030000, 0.5383160000", \
                    "0.0483630000, 0.0553421000, 0.0688214000, 0.0930721000, 0.1352250000, 0.2380200000, 0.5384940000", \
                    "0.0856142000, 0.0958420000, 0.1158240000, 0.1518890000, 0.2130630000, 0.3152460000, 0.5624820000", \
                    "0.1574350000, 0.1726870000, 0.2027880000, 0.2560620000, 0.3462860000, 0.4948440000, 0.7379740000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0231000000, 0.0531000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012100000, 0.0029200000, 0.0070700000, 0.0171000000, 0.0414000000, 0.1000000000");
                    values("0.0242502000, 0.0335212000, 0.0559009000, 0.1102830000, 0.2417500000, 0.5602740000, 1.3284100000", \
                    "0.0242164000, 0.0335264000, 0.0559108000, 0.1102850000, 0.2417510000, 0.5602740000, 1.3284100000", \
                    "0.0289834000, 0.0362990000, 0.0564296000, 0.1102940000, 0.2417620000, 0.5602780000, 1.3284100000", \
                    "0.0449571000, 0.0529872000, 0.0686583000, 0.1139600000, 0.2418200000, 0.5602880000, 1.3284200000", \
                    "0.0699509000, 0.0821962000, 0.1052750000, 0.1466740000, 0.2531410000, 0.5604570000, 1.3284500000", \
                    "0.1090810000, 0.1275750000, 0.1638570000, 0.2271380000, 0.3309210000, 0.5877100000, 1.3284600000", \
                    "0.1799550000, 0.2041400000, 0.2552510000, 0.3521720000, 0.5125120000, 0.7660160000, 1.3878900000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

}
