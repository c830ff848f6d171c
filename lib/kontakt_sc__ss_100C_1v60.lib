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
        cell_leakage_power : 0.0068743497;
        leakage_power () {
            value : 0.0105040269;
            when : "!A";
        }
        leakage_power () {
            value : 0.0032446724;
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
            capacitance : 0.0048843750;
            rise_capacitance : 0.0050724812;
            fall_capacitance : 0.0046962687;
            max_transition : 5.0000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.7049660000;
            max_transition : 5.4759500000;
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
                    values("0.0190495000, 0.0224833000, 0.0332697000, 0.0681118000, 0.1839220000, 0.5718970000, 1.8708600000", \
                        "0.0260830000, 0.0295779000, 0.0406010000, 0.0757337000, 0.1916010000, 0.5789960000, 1.8779700000", \
                        "0.0410068000, 0.0468493000, 0.0615029000, 0.0972814000, 0.2135180000, 0.6007540000, 1.8979400000", \
                        "0.0624784000, 0.0731586000, 0.0998730000, 0.1554820000, 0.2751570000, 0.6629730000, 1.9586500000", \
                        "0.0855510000, 0.1056240000, 0.1553290000, 0.2570310000, 0.4424120000, 0.8374690000, 2.1349700000", \
                        "0.0811513000, 0.1187380000, 0.2122240000, 0.4021940000, 0.7403670000, 1.3221200000, 2.6272300000", \
                        "-0.0474691000, 0.0193425000, 0.1892510000, 0.5432010000, 1.1735200000, 2.2297400000, 4.0166300000");
                }
                cell_rise ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("0.0325648000, 0.0398274000, 0.0625189000, 0.1351860000, 0.3756970000, 1.1811000000, 3.8775200000", \
                        "0.0401007000, 0.0472536000, 0.0701731000, 0.1435340000, 0.3845830000, 1.1897300000, 3.8864100000", \
                        "0.0646176000, 0.0716624000, 0.0941071000, 0.1676980000, 0.4096510000, 1.2146900000, 3.9118100000", \
                        "0.1141640000, 0.1279530000, 0.1619550000, 0.2381850000, 0.4804150000, 1.2866800000, 3.9829900000", \
                        "0.2037020000, 0.2301480000, 0.2951620000, 0.4256640000, 0.6820260000, 1.4886900000, 4.1850100000", \
                        "0.3686920000, 0.4167130000, 0.5381070000, 0.7863670000, 1.2203900000, 2.0596600000, 4.7564300000", \
                        "0.7032530000, 0.7831760000, 0.9928010000, 1.4468600000, 2.2689800000, 3.6210200000, 6.3678600000");
                }
                fall_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("0.0112456000, 0.0154109000, 0.0293656000, 0.0760711000, 0.2324520000, 0.7561080000, 2.5096800000", \
                        "0.0117899000, 0.0155365000, 0.0293592000, 0.0760829000, 0.2324770000, 0.7560830000, 2.5095800000", \
                        "0.0210534000, 0.0247696000, 0.0349443000, 0.0763832000, 0.2324280000, 0.7560070000, 2.5093600000", \
                        "0.0417776000, 0.0478395000, 0.0634260000, 0.0991827000, 0.2337810000, 0.7560670000, 2.5095900000", \
                        "0.0867520000, 0.0975609000, 0.1240880000, 0.1806460000, 0.2984340000, 0.7577070000, 2.5097200000", \
                        "0.1824110000, 0.2032740000, 0.2528170000, 0.3507550000, 0.5357970000, 0.9191210000, 2.5096100000", \
                        "0.3832130000, 0.4234970000, 0.5211450000, 0.7086610000, 1.0296500000, 1.6108900000, 2.8811100000");
                }
                rise_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("0.0246932000, 0.0337483000, 0.0641297000, 0.1658930000, 0.5066250000, 1.6476500000, 5.4683900000", \
                        "0.0246786000, 0.0337441000, 0.0641296000, 0.1658970000, 0.5066480000, 1.6476300000, 5.4684500000", \
                        "0.0296149000, 0.0366234000, 0.0641479000, 0.1658980000, 0.5066430000, 1.6476600000, 5.4684200000", \
                        "0.0564193000, 0.0646981000, 0.0859157000, 0.1690400000, 0.5066530000, 1.6476100000, 5.4684900000", \
                        "0.1116990000, 0.1265420000, 0.1626650000, 0.2396810000, 0.5150870000, 1.6476400000, 5.4684200000", \
                        "0.2168690000, 0.2464760000, 0.3173100000, 0.4535990000, 0.7065100000, 1.6600300000, 5.4682500000", \
                        "0.4178720000, 0.4708480000, 0.6064960000, 0.8778280000, 1.3276500000, 2.1411700000, 5.4759500000");
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("-0.0030321920, -0.0044017248, -0.0092717952, -0.0260213600, -0.0824196480, -0.2714037760, -0.9042879200", \
                        "-0.0034685120, -0.0047840768, -0.0095104512, -0.0261239680, -0.0824814080, -0.2714264160, -0.9043011680", \
                        "-0.0039344960, -0.0052759168, -0.0099432512, -0.0263602720, -0.0825477760, -0.2714514240, -0.9043113760", \
                        "-0.0041584160, -0.0055875968, -0.0103935872, -0.0267725120, -0.0827516480, -0.2715294080, -0.9043143200", \
                        "-0.0038986720, -0.0054172768, -0.0104403552, -0.0271100800, -0.0830870560, -0.2716797760, -0.9043854400", \
                        "-0.0024021280, -0.0040419328, -0.0093612192, -0.0265732480, -0.0831256000, -0.2718471840, -0.9044644000", \
                        "0.0028088800, 0.0009747232, -0.0048465632, -0.0230675584, -0.0810786864, -0.2711033120, -0.9042590240");
                }
                rise_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("0.0125297600, 0.0142311232, 0.0195419008, 0.0365736000, 0.0930735360, 0.2821340800, 0.9149075200", \
                        "0.0121195520, 0.0137965792, 0.0191779008, 0.0363996800, 0.0929855360, 0.2821020800, 0.9148755200", \
                        "0.0118471840, 0.0134502112, 0.0187383808, 0.0360390400, 0.0928431360, 0.2818540800, 0.9149075200", \
                        "0.0117883040, 0.0133270432, 0.0184735808, 0.0356182400, 0.0925279360, 0.2817852800, 0.9149075200", \
                        "0.0121088640, 0.0135863872, 0.0185860608, 0.0354739200, 0.0921599360, 0.2815724800, 0.9147955200", \
                        "0.0135259360, 0.0148991232, 0.0196697408, 0.0361580800, 0.0923087360, 0.2813500800, 0.9144115200", \
                        "0.0184686400, 0.0196031232, 0.0238452608, 0.0394915200, 0.0944959360, 0.2822540800, 0.9145875200");
                }
            }
        }
    }

    cell ("kontakt_sc__tap_1") {
        area : 1.2512000000;
        cell_footprint : "kontakt_tap";
        dont_touch : true;
        dont_use : true;
        cell_leakage_power : 0.0005666496;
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
        cell_leakage_power : 0.0038471296;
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
        cell_leakage_power : 0.0066256709;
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
