/* kontakt_sc standard cells, characterized with ngspice from Magic R+C extraction
   (signoff/characterize.py); generated: do not edit. */
library ("kontakt_sc__ff_n40C_1v95") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : -40.0000000000;
    nom_voltage : 1.9500000000;
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0000000000;
        temperature : -40.0000000000;
        voltage : 1.9500000000;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.9500000000);
    voltage_map ("VPWR", 1.9500000000);
    input_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    default_max_transition : 1.5000000000;
    default_cell_leakage_power : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_fanout_load : 1.0000000000;
    in_place_swap_mode : match_footprint;
    lu_table_template ("kontakt_delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0015442500, 0.0047694300, 0.0147304000, 0.0454949000, 0.1405110000, 0.4339700000");
    }
    power_lut_template ("kontakt_power_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0015442500, 0.0047694300, 0.0147304000, 0.0454949000, 0.1405110000, 0.4339700000");
    }

    cell ("kontakt_sc__decap_4") {
        area : 5.0048000000;
        cell_footprint : "kontakt_decap";
        dont_touch : true;
        dont_use : true;
        cell_leakage_power : 0.0000000000;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }

    cell ("kontakt_sc__fill_1") {
        area : 1.2512000000;
        cell_footprint : "kontakt_fill";
        dont_touch : true;
        dont_use : true;
        cell_leakage_power : 0.0000000000;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }

    cell ("kontakt_sc__inv_2") {
        area : 3.7536000000;
        cell_footprint : "kontakt_inv";
        cell_leakage_power : 0.0097770856;
        leakage_power () {
            value : 1.137943950e-05;
            when : "!A";
        }
        leakage_power () {
            value : 0.0195427918;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0052075564;
            rise_capacitance : 0.0054974872;
            fall_capacitance : 0.0049176256;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.4339700000;
            max_transition : 2.2905300000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015442500, 0.0047694300, 0.0147304000, 0.0454949000, 0.1405110000, 0.4339700000");
                    values("0.0102636000, 0.0117542000, 0.0161023000, 0.0289097000, 0.0678917000, 0.1881000000, 0.5593460000", \
                        "0.0130359000, 0.0151564000, 0.0202242000, 0.0330752000, 0.0720549000, 0.1922070000, 0.5634310000", \
                        "0.0151850000, 0.0184488000, 0.0263458000, 0.0428357000, 0.0818935000, 0.2018420000, 0.5726490000", \
                        "0.0144453000, 0.0194075000, 0.0315263000, 0.0569197000, 0.1048920000, 0.2246890000, 0.5950010000", \
                        "0.0048565500, 0.0122744000, 0.0305050000, 0.0692908000, 0.1426940000, 0.2777800000, 0.6474710000", \
                        "-0.0286342000, -0.0175579000, 0.0096841600, 0.0679188000, 0.1799080000, 0.3815050000, 0.7698240000", \
                        "-0.1216240000, -0.1055610000, -0.0653278000, 0.0215672000, 0.1899780000, 0.4975120000, 1.0405500000");
                }
                cell_rise ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015442500, 0.0047694300, 0.0147304000, 0.0454949000, 0.1405110000, 0.4339700000");
                    values("0.0204293000, 0.0247666000, 0.0375453000, 0.0749453000, 0.1874890000, 0.5334020000, 1.6010400000", \
                        "0.0253053000, 0.0293954000, 0.0418557000, 0.0793398000, 0.1922860000, 0.5383070000, 1.6061200000", \
                        "0.0360208000, 0.0411228000, 0.0535815000, 0.0905423000, 0.2036940000, 0.5499960000, 1.6182500000", \
                        "0.0526927000, 0.0601461000, 0.0784566000, 0.1183860000, 0.2308370000, 0.5774400000, 1.6457500000", \
                        "0.0811691000, 0.0917937000, 0.1185920000, 0.1766130000, 0.2956480000, 0.6413430000, 1.7093600000", \
                        "0.1356910000, 0.1498420000, 0.1867560000, 0.2711300000, 0.4386010000, 0.7911690000, 1.8576300000", \
                        "0.2483860000, 0.2667080000, 0.3153920000, 0.4310700000, 0.6756320000, 1.1383100000, 2.2029700000");
                }
                fall_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015442500, 0.0047694300, 0.0147304000, 0.0454949000, 0.1405110000, 0.4339700000");
                    values("0.0051888000, 0.0068466900, 0.0123302000, 0.0292448000, 0.0814281000, 0.2424800000, 0.7402820000", \
                        "0.0079420400, 0.0094500000, 0.0136167000, 0.0292490000, 0.0814434000, 0.2425270000, 0.7404560000", \
                        "0.0129522000, 0.0150946000, 0.0204842000, 0.0334334000, 0.0814694000, 0.2423970000, 0.7401750000", \
                        "0.0218095000, 0.0250634000, 0.0329630000, 0.0499925000, 0.0898610000, 0.2426750000, 0.7401350000", \
                        "0.0377313000, 0.0424922000, 0.0543116000, 0.0795825000, 0.1288210000, 0.2552870000, 0.7402720000", \
                        "0.0691497000, 0.0757821000, 0.0925350000, 0.1296980000, 0.2026800000, 0.3394690000, 0.7538790000", \
                        "0.1353810000, 0.1439010000, 0.1668430000, 0.2193200000, 0.3267040000, 0.5278760000, 0.9123890000");
                }
                rise_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015442500, 0.0047694300, 0.0147304000, 0.0454949000, 0.1405110000, 0.4339700000");
                    values("0.0154132000, 0.0209002000, 0.0378441000, 0.0901252000, 0.2515370000, 0.7499550000, 2.2894300000", \
                        "0.0156599000, 0.0208955000, 0.0378420000, 0.0901224000, 0.2515260000, 0.7499790000, 2.2893300000", \
                        "0.0223199000, 0.0259855000, 0.0397588000, 0.0901273000, 0.2515420000, 0.7499280000, 2.2893600000", \
                        "0.0339693000, 0.0396445000, 0.0539087000, 0.0951822000, 0.2515370000, 0.7499900000, 2.2894900000", \
                        "0.0526308000, 0.0610725000, 0.0817669000, 0.1265550000, 0.2592500000, 0.7499800000, 2.2895100000", \
                        "0.0850636000, 0.0963246000, 0.1263640000, 0.1924040000, 0.3229840000, 0.7569400000, 2.2895000000", \
                        "0.1529240000, 0.1657480000, 0.2029120000, 0.2971020000, 0.4876120000, 0.8747400000, 2.2905300000");
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015442500, 0.0047694300, 0.0147304000, 0.0454949000, 0.1405110000, 0.4339700000");
                    values("-0.0049118355, -0.0066794593, -0.0124861118, -0.0311642565, -0.0895071986, -0.2701177537, -0.8280350520", \
                        "-0.0054602145, -0.0072080263, -0.0128984978, -0.0313846650, -0.0896455901, -0.2701647877, -0.8280657450", \
                        "-0.0059123220, -0.0077251468, -0.0134389988, -0.0317550480, -0.0897975536, -0.2701475302, -0.8281232115", \
                        "-0.0059353905, -0.0078830383, -0.0138217838, -0.0322336755, -0.0900888641, -0.2703623813, -0.8281772850", \
                        "-0.0048564360, -0.0070391368, -0.0134323883, -0.0323773320, -0.0904032626, -0.2705367307, -0.8281757835", \
                        "-0.0008676037, -0.0034231836, -0.0107020704, -0.0309756915, -0.0900741806, -0.2705718892, -0.8282307930", \
                        "0.0101047050, 0.0071013467, -0.0014247563, -0.0244264995, -0.0867773780, -0.2693140417, -0.8277988875");
                }
                rise_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015442500, 0.0047694300, 0.0147304000, 0.0454949000, 0.1405110000, 0.4339700000");
                    values("0.0171606630, 0.0194283497, 0.0261146062, 0.0456550770, 0.1045577764, 0.2853099113, 0.8431921875", \
                        "0.0168233715, 0.0189743897, 0.0255186862, 0.0451601670, 0.1042448014, 0.2852065613, 0.8432974875", \
                        "0.0167666460, 0.0188142947, 0.0251425312, 0.0445827720, 0.1038144364, 0.2850817613, 0.8431590375", \
                        "0.0171530580, 0.0191104997, 0.0252273562, 0.0443052870, 0.1033068514, 0.2845513613, 0.8430868875", \
                        "0.0185532750, 0.0203840447, 0.0262337512, 0.0448351020, 0.1032181264, 0.2842393613, 0.8428002375", \
                        "0.0226326750, 0.0241974647, 0.0295300312, 0.0473443620, 0.1046332414, 0.2845650113, 0.8424141375", \
                        "0.0335084100, 0.0346147547, 0.0388767712, 0.0550258020, 0.1102656214, 0.2877279113, 0.8436133875");
                }
            }
        }
    }

    cell ("kontakt_sc__tap_1") {
        area : 1.2512000000;
        cell_footprint : "kontakt_tap";
        dont_touch : true;
        dont_use : true;
        cell_leakage_power : 2.949102000e-14;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
    }

    cell ("kontakt_sc__tiehi_1") {
        area : 6.2560000000;
        cell_footprint : "kontakt_tiehi";
        cell_leakage_power : 0.0097715280;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("HI") {
            direction : output;
            function : "1";
            power_down_function : "!VPWR";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }

    cell ("kontakt_sc__tielo_1") {
        area : 6.2560000000;
        cell_footprint : "kontakt_tielo";
        cell_leakage_power : 6.056747775e-06;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("LO") {
            direction : output;
            function : "0";
            power_down_function : "VGND";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
