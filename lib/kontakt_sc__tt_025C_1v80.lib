/* kontakt_sc standard cells, characterized with ngspice from Magic R+C extraction
   (signoff/characterize.py); generated: do not edit. */
library ("kontakt_sc__tt_025C_1v80") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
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
        index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
    }
    power_lut_template ("kontakt_power_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
    }

    cell ("kontakt_sc__inv_2") {
        area : 5.0048000000;
        cell_footprint : "kontakt_inv";
        cell_leakage_power : 0.0093789304;
        leakage_power () {
            value : 0.0068752761;
            when : "!A";
        }
        leakage_power () {
            value : 0.0118825846;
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
            capacitance : 0.0046484694;
            rise_capacitance : 0.0048773333;
            fall_capacitance : 0.0044196056;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.3314310000;
            max_transition : 1.9265900000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0134067000, 0.0153638000, 0.0207802000, 0.0359896000, 0.0801548000, 0.2104460000, 0.5949910000", \
                        "0.0178170000, 0.0200072000, 0.0254533000, 0.0407928000, 0.0850303000, 0.2150360000, 0.5996300000", \
                        "0.0236185000, 0.0271332000, 0.0352881000, 0.0520279000, 0.0963875000, 0.2264070000, 0.6098440000", \
                        "0.0296175000, 0.0351113000, 0.0480714000, 0.0740118000, 0.1227380000, 0.2528920000, 0.6361880000", \
                        "0.0317632000, 0.0404737000, 0.0610119000, 0.1022470000, 0.1763230000, 0.3139550000, 0.6975840000", \
                        "0.0189438000, 0.0325718000, 0.0651396000, 0.1309920000, 0.2479010000, 0.4474010000, 0.8385210000", \
                        "-0.0359839000, -0.0156228000, 0.0359122000, 0.1383720000, 0.3248010000, 0.6386440000, 1.1618800000");
                }
                cell_rise ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0233315000, 0.0278454000, 0.0403906000, 0.0753877000, 0.1762880000, 0.4730950000, 1.3488400000", \
                        "0.0286742000, 0.0330199000, 0.0454461000, 0.0806906000, 0.1819610000, 0.4788920000, 1.3547600000", \
                        "0.0420397000, 0.0466150000, 0.0586351000, 0.0936882000, 0.1953260000, 0.4923410000, 1.3685400000", \
                        "0.0642332000, 0.0716665000, 0.0888758000, 0.1252240000, 0.2266720000, 0.5241920000, 1.3997800000", \
                        "0.1004360000, 0.1122450000, 0.1398270000, 0.1943680000, 0.3005210000, 0.5978500000, 1.4740800000", \
                        "0.1615170000, 0.1800450000, 0.2231100000, 0.3103110000, 0.4653600000, 0.7689820000, 1.6449100000", \
                        "0.2746450000, 0.3009090000, 0.3653890000, 0.5005230000, 0.7476100000, 1.1626500000, 2.0404700000");
                }
                fall_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0070221300, 0.0093463100, 0.0161855000, 0.0362413000, 0.0953506000, 0.2697500000, 0.7844240000", \
                        "0.0086289200, 0.0104078000, 0.0164150000, 0.0362594000, 0.0953175000, 0.2697720000, 0.7847760000", \
                        "0.0143578000, 0.0166618000, 0.0220823000, 0.0380889000, 0.0954080000, 0.2697920000, 0.7848010000", \
                        "0.0246433000, 0.0279789000, 0.0358807000, 0.0530284000, 0.0995482000, 0.2696880000, 0.7845680000", \
                        "0.0431298000, 0.0484482000, 0.0605818000, 0.0853754000, 0.1331870000, 0.2762620000, 0.7848300000", \
                        "0.0781134000, 0.0843037000, 0.1046020000, 0.1421210000, 0.2126890000, 0.3441590000, 0.7902150000", \
                        "0.1415030000, 0.1534960000, 0.1862390000, 0.2417550000, 0.3501640000, 0.5402350000, 0.9165950000");
                }
                rise_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0173358000, 0.0229603000, 0.0395789000, 0.0886468000, 0.2335080000, 0.6612120000, 1.9241400000", \
                        "0.0172820000, 0.0229274000, 0.0395775000, 0.0886465000, 0.2335120000, 0.6612220000, 1.9240300000", \
                        "0.0215009000, 0.0257228000, 0.0401660000, 0.0886624000, 0.2335220000, 0.6612470000, 1.9241100000", \
                        "0.0349425000, 0.0399862000, 0.0519116000, 0.0917514000, 0.2335740000, 0.6612430000, 1.9242500000", \
                        "0.0576873000, 0.0653015000, 0.0828262000, 0.1200370000, 0.2393000000, 0.6612690000, 1.9243000000", \
                        "0.0951204000, 0.1078910000, 0.1370170000, 0.1921440000, 0.2992350000, 0.6672510000, 1.9245000000", \
                        "0.1598430000, 0.1813480000, 0.2230600000, 0.3121160000, 0.4722900000, 0.7821820000, 1.9265900000");
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("-0.0038992680, -0.0053054082, -0.0097308936, -0.0233356140, -0.0639596340, -0.1841669460, -0.5392412100", \
                        "-0.0043560000, -0.0057333942, -0.0100493316, -0.0234954540, -0.0640509300, -0.1842094440, -0.5392643220", \
                        "-0.0047883780, -0.0062040222, -0.0105075216, -0.0237982500, -0.0641750040, -0.1843190100, -0.5393068200", \
                        "-0.0050035680, -0.0065032182, -0.0109166616, -0.0242373780, -0.0644230800, -0.1843680960, -0.5393679660", \
                        "-0.0047920680, -0.0063902862, -0.0110205396, -0.0245732760, -0.0647856000, -0.1845569520, -0.5393970720", \
                        "-0.0036632700, -0.0053877942, -0.0102648996, -0.0242766900, -0.0649224000, -0.1847738700, -0.5395156740", \
                        "-0.0001717038, -0.0020737224, -0.0074582154, -0.0222593688, -0.0638962920, -0.1845133020, -0.5394837240");
                }
                rise_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0146183400, 0.0164320758, 0.0214970004, 0.0356599800, 0.0766232640, 0.1969509600, 0.5519557800", \
                        "0.0142584480, 0.0160074558, 0.0210363804, 0.0353318400, 0.0764011440, 0.1968681600, 0.5520223800", \
                        "0.0140500260, 0.0157259358, 0.0206285004, 0.0348750000, 0.0761189040, 0.1965999600, 0.5519431800", \
                        "0.0140581440, 0.0156703158, 0.0204216804, 0.0344818800, 0.0756944640, 0.1963587600, 0.5518873800", \
                        "0.0144024300, 0.0159646158, 0.0206079804, 0.0343908000, 0.0753378840, 0.1960203600, 0.5516047800", \
                        "0.0155746440, 0.0170215758, 0.0215414604, 0.0350415000, 0.0754480440, 0.1957665600, 0.5510773800", \
                        "0.0188215200, 0.0202588758, 0.0245994804, 0.0373991400, 0.0771483240, 0.1962363600, 0.5509981800");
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
