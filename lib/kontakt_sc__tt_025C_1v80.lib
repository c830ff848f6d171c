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
        cell_leakage_power : 0.0028987569;
        leakage_power () {
            value : 0.0003949293;
            when : "!A";
        }
        leakage_power () {
            value : 0.0054025846;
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
            capacitance : 0.0046521556;
            rise_capacitance : 0.0048828333;
            fall_capacitance : 0.0044214778;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.3314310000;
            max_transition : 1.9251600000;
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
                    values("0.0133876000, 0.0153447000, 0.0207640000, 0.0359869000, 0.0801462000, 0.2104430000, 0.5949720000", \
                        "0.0178088000, 0.0199972000, 0.0254448000, 0.0407955000, 0.0850637000, 0.2150320000, 0.5995990000", \
                        "0.0236321000, 0.0271462000, 0.0353044000, 0.0520256000, 0.0964209000, 0.2265030000, 0.6098460000", \
                        "0.0296376000, 0.0351893000, 0.0481080000, 0.0740706000, 0.1227530000, 0.2529720000, 0.6364760000", \
                        "0.0318937000, 0.0407080000, 0.0612337000, 0.1024100000, 0.1764890000, 0.3140170000, 0.6978950000", \
                        "0.0193284000, 0.0332369000, 0.0657543000, 0.1311850000, 0.2483550000, 0.4476160000, 0.8387960000", \
                        "-0.0356753000, -0.0141648000, 0.0365789000, 0.1397520000, 0.3256850000, 0.6396590000, 1.1628800000");
                }
                cell_rise ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0233183000, 0.0278367000, 0.0403889000, 0.0753967000, 0.1762480000, 0.4730390000, 1.3488100000", \
                        "0.0286638000, 0.0330114000, 0.0454458000, 0.0807012000, 0.1820020000, 0.4788380000, 1.3546600000", \
                        "0.0420392000, 0.0466059000, 0.0586300000, 0.0936980000, 0.1953680000, 0.4923890000, 1.3683900000", \
                        "0.0642686000, 0.0716977000, 0.0888963000, 0.1252370000, 0.2267160000, 0.5243170000, 1.4002700000", \
                        "0.1005090000, 0.1123900000, 0.1398590000, 0.1944520000, 0.3005120000, 0.5979640000, 1.4741700000", \
                        "0.1619100000, 0.1801390000, 0.2233270000, 0.3105150000, 0.4654500000, 0.7691330000, 1.6452600000", \
                        "0.2751660000, 0.3015550000, 0.3657510000, 0.5011660000, 0.7481060000, 1.1627200000, 2.0408400000");
                }
                fall_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0070043700, 0.0093318300, 0.0161760000, 0.0362517000, 0.0953575000, 0.2696730000, 0.7846800000", \
                        "0.0085919000, 0.0103686000, 0.0163849000, 0.0362471000, 0.0953496000, 0.2697390000, 0.7844560000", \
                        "0.0142394000, 0.0165027000, 0.0220307000, 0.0380083000, 0.0953603000, 0.2697810000, 0.7847710000", \
                        "0.0243397000, 0.0276882000, 0.0356156000, 0.0526501000, 0.0994485000, 0.2696750000, 0.7847540000", \
                        "0.0423297000, 0.0476157000, 0.0597871000, 0.0845580000, 0.1326630000, 0.2756800000, 0.7847750000", \
                        "0.0746423000, 0.0830137000, 0.1022740000, 0.1405190000, 0.2106910000, 0.3430940000, 0.7892940000", \
                        "0.1345700000, 0.1476760000, 0.1780180000, 0.2384360000, 0.3463330000, 0.5356110000, 0.9142840000");
                }
                rise_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0173361000, 0.0229612000, 0.0395797000, 0.0886441000, 0.2334990000, 0.6612230000, 1.9241900000", \
                        "0.0172703000, 0.0229193000, 0.0395687000, 0.0886426000, 0.2335060000, 0.6611860000, 1.9240700000", \
                        "0.0214488000, 0.0256806000, 0.0401274000, 0.0886413000, 0.2335060000, 0.6612320000, 1.9241900000", \
                        "0.0346810000, 0.0397451000, 0.0516145000, 0.0915727000, 0.2335120000, 0.6612330000, 1.9241900000", \
                        "0.0569288000, 0.0645696000, 0.0822598000, 0.1194930000, 0.2387980000, 0.6611880000, 1.9241700000", \
                        "0.0932001000, 0.1057130000, 0.1343650000, 0.1902040000, 0.2977610000, 0.6665840000, 1.9241700000", \
                        "0.1542290000, 0.1729680000, 0.2183250000, 0.3095740000, 0.4674920000, 0.7791880000, 1.9251600000");
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("-0.0038988000, -0.0053038422, -0.0097278876, -0.0233424900, -0.0639617580, -0.1841655960, -0.5392441980", \
                        "-0.0043518060, -0.0057302982, -0.0100483416, -0.0234974880, -0.0640116360, -0.1842093180, -0.5392651860", \
                        "-0.0047851020, -0.0062002062, -0.0105049836, -0.0238054680, -0.0641706480, -0.1843054560, -0.5393067660", \
                        "-0.0049982580, -0.0064954242, -0.0109290096, -0.0242344260, -0.0644265900, -0.1843774560, -0.5393673180", \
                        "-0.0047976120, -0.0063860202, -0.0110156976, -0.0245698200, -0.0647838540, -0.1845627660, -0.5394118860", \
                        "-0.0036815400, -0.0053956422, -0.0102953556, -0.0242931600, -0.0649337760, -0.1847813580, -0.5395158720", \
                        "-0.0002608344, -0.0021733650, -0.0075244104, -0.0223081686, -0.0639303480, -0.1845342900, -0.5395013820");
                }
                rise_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0146198880, 0.0164349558, 0.0215016804, 0.0356745600, 0.0766268640, 0.1969491600, 0.5519809800", \
                        "0.0142623180, 0.0160119558, 0.0210434004, 0.0353412000, 0.0764171640, 0.1968789600, 0.5520169800", \
                        "0.0140561640, 0.0157320558, 0.0206362404, 0.0348868800, 0.0761448240, 0.1966125600, 0.5519845800", \
                        "0.0140563620, 0.0156695958, 0.0204400404, 0.0344988000, 0.0757283040, 0.1964451600, 0.5519071800", \
                        "0.0144066600, 0.0159599358, 0.0205961004, 0.0344181600, 0.0753818040, 0.1961121600, 0.5515453800", \
                        "0.0155905740, 0.0170521758, 0.0215025804, 0.0350051400, 0.0755238240, 0.1958781600, 0.5512789800", \
                        "0.0189498600, 0.0202262958, 0.0243095004, 0.0372529800, 0.0770072040, 0.1964739600, 0.5513059800");
                }
            }
        }
    }

    cell ("kontakt_sc__tap_1") {
        area : 1.2512000000;
        cell_footprint : "kontakt_tap";
        dont_touch : true;
        dont_use : true;
        cell_leakage_power : 2.351844000e-08;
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
