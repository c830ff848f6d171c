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

    cell ("kontakt_sc__inv_2") {
        area : 5.0048000000;
        cell_footprint : "kontakt_inv";
        cell_leakage_power : 0.0097779659;
        leakage_power () {
            value : 1.216592130e-05;
            when : "!A";
        }
        leakage_power () {
            value : 0.0195437660;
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
            capacitance : 0.0048157949;
            rise_capacitance : 0.0050894872;
            fall_capacitance : 0.0045421026;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.4339700000;
            max_transition : 2.2928600000;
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
                    values("0.0102411000, 0.0117324000, 0.0160782000, 0.0288896000, 0.0678505000, 0.1879810000, 0.5589550000", \
                        "0.0129805000, 0.0151214000, 0.0202236000, 0.0330614000, 0.0720162000, 0.1920630000, 0.5630210000", \
                        "0.0150992000, 0.0183929000, 0.0263224000, 0.0428329000, 0.0818627000, 0.2017010000, 0.5721700000", \
                        "0.0143021000, 0.0193074000, 0.0314779000, 0.0568959000, 0.1048710000, 0.2245670000, 0.5945830000", \
                        "0.0046200900, 0.0120972000, 0.0304038000, 0.0692361000, 0.1426340000, 0.2776630000, 0.6470590000", \
                        "-0.0290504000, -0.0178845000, 0.0094797500, 0.0678015000, 0.1797980000, 0.3813280000, 0.7694140000", \
                        "-0.1223150000, -0.1061400000, -0.0657298000, 0.0213249000, 0.1897750000, 0.4972190000, 1.0400600000");
                }
                cell_rise ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015442500, 0.0047694300, 0.0147304000, 0.0454949000, 0.1405110000, 0.4339700000");
                    values("0.0200711000, 0.0244195000, 0.0372055000, 0.0746144000, 0.1872350000, 0.5333120000, 1.6016600000", \
                        "0.0250042000, 0.0290991000, 0.0415641000, 0.0790417000, 0.1920270000, 0.5382820000, 1.6068300000", \
                        "0.0356144000, 0.0407810000, 0.0533278000, 0.0902901000, 0.2034630000, 0.5499580000, 1.6188000000", \
                        "0.0521330000, 0.0596749000, 0.0781197000, 0.1181630000, 0.2306480000, 0.5774190000, 1.6463800000", \
                        "0.0804675000, 0.0911674000, 0.1181130000, 0.1763190000, 0.2954880000, 0.6413580000, 1.7100100000", \
                        "0.1349040000, 0.1491140000, 0.1861370000, 0.2707020000, 0.4383980000, 0.7912050000, 1.8583000000", \
                        "0.2475080000, 0.2658860000, 0.3146860000, 0.4305120000, 0.6753120000, 1.1383100000, 2.2036400000");
                }
                fall_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015442500, 0.0047694300, 0.0147304000, 0.0454949000, 0.1405110000, 0.4339700000");
                    values("0.0050646500, 0.0067163800, 0.0122032000, 0.0291690000, 0.0813589000, 0.2424320000, 0.7394390000", \
                        "0.0078210900, 0.0093542300, 0.0135311000, 0.0291694000, 0.0813673000, 0.2423800000, 0.7399380000", \
                        "0.0128380000, 0.0149914000, 0.0203988000, 0.0333768000, 0.0813913000, 0.2424650000, 0.7398110000", \
                        "0.0216670000, 0.0249427000, 0.0328717000, 0.0499277000, 0.0898093000, 0.2425380000, 0.7397950000", \
                        "0.0375602000, 0.0423404000, 0.0541912000, 0.0794942000, 0.1287650000, 0.2551920000, 0.7398940000", \
                        "0.0689275000, 0.0755965000, 0.0923867000, 0.1295740000, 0.2025730000, 0.3393890000, 0.7535710000", \
                        "0.1351310000, 0.1436430000, 0.1666370000, 0.2191580000, 0.3265370000, 0.5276890000, 0.9122230000");
                }
                rise_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015442500, 0.0047694300, 0.0147304000, 0.0454949000, 0.1405110000, 0.4339700000");
                    values("0.0149883000, 0.0204916000, 0.0374660000, 0.0898116000, 0.2514180000, 0.7504790000, 2.2916900000", \
                        "0.0153086000, 0.0204759000, 0.0374500000, 0.0898125000, 0.2514080000, 0.7504340000, 2.2918200000", \
                        "0.0220509000, 0.0256775000, 0.0394232000, 0.0898108000, 0.2514240000, 0.7504330000, 2.2916700000", \
                        "0.0334557000, 0.0391929000, 0.0536136000, 0.0949052000, 0.2514160000, 0.7504780000, 2.2918300000", \
                        "0.0518714000, 0.0604080000, 0.0812713000, 0.1262880000, 0.2591550000, 0.7504600000, 2.2918600000", \
                        "0.0841867000, 0.0954775000, 0.1256280000, 0.1919630000, 0.3228940000, 0.7574260000, 2.2918600000", \
                        "0.1520660000, 0.1648620000, 0.2020420000, 0.2964020000, 0.4873480000, 0.8751900000, 2.2928600000");
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015442500, 0.0047694300, 0.0147304000, 0.0454949000, 0.1405110000, 0.4339700000");
                    values("-0.0046988370, -0.0064646278, -0.0122712413, -0.0309599160, -0.0892995821, -0.2699077582, -0.8278276305", \
                        "-0.0052205595, -0.0069711208, -0.0126677543, -0.0311657385, -0.0894394556, -0.2699538367, -0.8278537605", \
                        "-0.0056420520, -0.0074607658, -0.0131859278, -0.0315221790, -0.0895763846, -0.2699459782, -0.8279088090", \
                        "-0.0056359095, -0.0075914548, -0.0135442988, -0.0319773870, -0.0898557416, -0.2701430647, -0.8279681670", \
                        "-0.0045238440, -0.0067179523, -0.0131306648, -0.0320971950, -0.0901499381, -0.2703080152, -0.8279587485", \
                        "-0.0005037259, -0.0030704254, -0.0103709741, -0.0306727980, -0.0897975341, -0.2703250387, -0.8280062895", \
                        "0.0104966745, 0.0074833127, -0.0010630703, -0.0240956625, -0.0864791658, -0.2690442124, -0.8275586475");
                }
                rise_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015442500, 0.0047694300, 0.0147304000, 0.0454949000, 0.1405110000, 0.4339700000");
                    values("0.0164288085, 0.0186883247, 0.0253595662, 0.0448815120, 0.1037822614, 0.2845143113, 0.8425545375", \
                        "0.0161285670, 0.0182733647, 0.0248016712, 0.0444150720, 0.1034768914, 0.2844265613, 0.8424921375", \
                        "0.0160922580, 0.0181354997, 0.0244532062, 0.0438702420, 0.1030677814, 0.2843056613, 0.8423614875", \
                        "0.0164967465, 0.0184484747, 0.0245555812, 0.0436171320, 0.1025900314, 0.2837967113, 0.8423107875", \
                        "0.0179261745, 0.0197450297, 0.0255789412, 0.0441641070, 0.1025270464, 0.2835139613, 0.8420358375", \
                        "0.0220558650, 0.0235993997, 0.0289007662, 0.0466893570, 0.1039595164, 0.2838669113, 0.8416789875", \
                        "0.0329895150, 0.0340744097, 0.0382935262, 0.0543951720, 0.1096065214, 0.2870473612, 0.8429074875");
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
}
