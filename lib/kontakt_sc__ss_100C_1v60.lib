/* kontakt_sc standard cells, characterized with ngspice from Magic R+C extraction
   (signoff/characterize.py); generated: do not edit. */
library ("kontakt_sc__ss_100C_1v60") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        process : 1.0000000000;
        temperature : 100.0000000000;
        voltage : 1.6000000000;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.6000000000);
    voltage_map ("VPWR", 1.6000000000);
    input_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    default_max_transition : 5.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_fanout_load : 1.0000000000;
    in_place_swap_mode : match_footprint;
    lu_table_template ("kontakt_delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
        index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
    }
    power_lut_template ("kontakt_power_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
        index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
    }

    cell ("kontakt_sc__inv_2") {
        area : 5.0048000000;
        cell_footprint : "kontakt_inv";
        cell_leakage_power : 0.0120388933;
        leakage_power () {
            value : 0.0156767318;
            when : "!A";
        }
        leakage_power () {
            value : 0.0084010548;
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
            capacitance : 0.0045027250;
            rise_capacitance : 0.0046787750;
            fall_capacitance : 0.0043266750;
            max_transition : 5.0000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.7049660000;
            max_transition : 5.4839600000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("0.0187182000, 0.0221758000, 0.0329895000, 0.0678224000, 0.1836120000, 0.5713650000, 1.8695700000", \
                        "0.0258259000, 0.0293143000, 0.0403461000, 0.0754630000, 0.1912280000, 0.5784700000, 1.8767300000", \
                        "0.0405536000, 0.0464621000, 0.0612294000, 0.0970233000, 0.2131530000, 0.6000180000, 1.8966900000", \
                        "0.0615545000, 0.0724334000, 0.0993156000, 0.1550960000, 0.2748150000, 0.6622470000, 1.9567500000", \
                        "0.0834089000, 0.1039330000, 0.1540310000, 0.2563260000, 0.4418530000, 0.8367840000, 2.1330300000", \
                        "0.0774403000, 0.1141780000, 0.2084730000, 0.3995300000, 0.7390300000, 1.3206800000, 2.6253400000", \
                        "-0.0552377000, 0.0078277800, 0.1811390000, 0.5363020000, 1.1691100000, 2.2263400000, 4.0126800000");
                }
                cell_rise ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("0.0318152000, 0.0391086000, 0.0618229000, 0.1344980000, 0.3752580000, 1.1809000000, 3.8781000000", \
                        "0.0394349000, 0.0466047000, 0.0695234000, 0.1428620000, 0.3839130000, 1.1897200000, 3.8870400000", \
                        "0.0638937000, 0.0710829000, 0.0935271000, 0.1670760000, 0.4089860000, 1.2141800000, 3.9124700000", \
                        "0.1127580000, 0.1267930000, 0.1611890000, 0.2376160000, 0.4798030000, 1.2860700000, 3.9838900000", \
                        "0.2011160000, 0.2280290000, 0.2935950000, 0.4246700000, 0.6814320000, 1.4880600000, 4.1854400000", \
                        "0.3629630000, 0.4129960000, 0.5340560000, 0.7841410000, 1.2188900000, 2.0590300000, 4.7559200000", \
                        "0.6968110000, 0.7753640000, 0.9832590000, 1.4417900000, 2.2647300000, 3.6184700000, 6.3668700000");
                }
                fall_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("0.0110031000, 0.0151970000, 0.0291909000, 0.0759104000, 0.2322760000, 0.7557770000, 2.5088100000", \
                        "0.0116365000, 0.0153740000, 0.0291698000, 0.0759169000, 0.2322520000, 0.7556820000, 2.5088000000", \
                        "0.0210575000, 0.0248405000, 0.0350385000, 0.0763400000, 0.2322470000, 0.7558530000, 2.5086800000", \
                        "0.0422534000, 0.0485411000, 0.0639636000, 0.0995477000, 0.2338890000, 0.7559730000, 2.5088800000", \
                        "0.0881705000, 0.0984695000, 0.1253530000, 0.1825350000, 0.2992660000, 0.7582700000, 2.5093200000", \
                        "0.1880740000, 0.2092600000, 0.2575310000, 0.3547930000, 0.5399710000, 0.9224720000, 2.5089600000", \
                        "0.3952320000, 0.4601360000, 0.5414610000, 0.7202350000, 1.0424000000, 1.6210200000, 2.8934900000");
                }
                rise_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("0.0242097000, 0.0332596000, 0.0636446000, 0.1654730000, 0.5065000000, 1.6483600000, 5.4720600000", \
                        "0.0241634000, 0.0332386000, 0.0636510000, 0.1654750000, 0.5064910000, 1.6484300000, 5.4720900000", \
                        "0.0294467000, 0.0364159000, 0.0637399000, 0.1654890000, 0.5065100000, 1.6483900000, 5.4723200000", \
                        "0.0565450000, 0.0651902000, 0.0860549000, 0.1689560000, 0.5065630000, 1.6485100000, 5.4722500000", \
                        "0.1124250000, 0.1273810000, 0.1647220000, 0.2404030000, 0.5157740000, 1.6487300000, 5.4725100000", \
                        "0.2219040000, 0.2518670000, 0.3218740000, 0.4586050000, 0.7095440000, 1.6634700000, 5.4729700000", \
                        "0.4327920000, 0.4885590000, 0.6215460000, 0.8896730000, 1.3402400000, 2.1509500000, 5.4839600000");
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("-0.0028916000, -0.0042594208, -0.0091291872, -0.0259079840, -0.0822775680, -0.2712624480, -0.9041359680", \
                        "-0.0033143200, -0.0046299008, -0.0093592192, -0.0259754080, -0.0823283200, -0.2712842080, -0.9041583840", \
                        "-0.0037497280, -0.0050932608, -0.0097757792, -0.0262023840, -0.0824039520, -0.2712972800, -0.9041662560", \
                        "-0.0039616320, -0.0053879328, -0.0102109472, -0.0265982400, -0.0825956640, -0.2713752960, -0.9041610240", \
                        "-0.0036793440, -0.0052134688, -0.0102334912, -0.0269190720, -0.0829139200, -0.2715270720, -0.9042425440", \
                        "-0.0021834256, -0.0038289728, -0.0091408352, -0.0263602880, -0.0829282400, -0.2716747360, -0.9043077600", \
                        "0.0031330080, 0.0013025312, -0.0045586272, -0.0227944752, -0.0808413984, -0.2708925920, -0.9040774720");
                }
                rise_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("0.0120187200, 0.0137137792, 0.0190134208, 0.0360334400, 0.0925167360, 0.2813612800, 0.9136435200", \
                        "0.0116391360, 0.0133071712, 0.0186703808, 0.0358611200, 0.0923615360, 0.2813516800, 0.9136275200", \
                        "0.0113842400, 0.0129849312, 0.0182566208, 0.0355219200, 0.0922463360, 0.2810476800, 0.9136435200", \
                        "0.0113504800, 0.0128887392, 0.0180014208, 0.0351236800, 0.0919487360, 0.2809660800, 0.9136115200", \
                        "0.0117070880, 0.0131491872, 0.0181684608, 0.0350139200, 0.0916063360, 0.2807900800, 0.9134995200", \
                        "0.0131692480, 0.0146250432, 0.0192473408, 0.0357342400, 0.0916655360, 0.2805964800, 0.9131795200", \
                        "0.0183193600, 0.0196069632, 0.0234185408, 0.0390108800, 0.0941391360, 0.2812124800, 0.9131955200");
                }
            }
        }
    }

    cell ("kontakt_sc__tap_1") {
        area : 1.2512000000;
        cell_footprint : "kontakt_tap";
        dont_touch : true;
        dont_use : true;
        cell_leakage_power : 0.0000000000;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
    }
}
