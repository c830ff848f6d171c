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
        cell_leakage_power : 0.0028992254;
        leakage_power () {
            value : 0.0003949589;
            when : "!A";
        }
        leakage_power () {
            value : 0.0054034919;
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
            capacitance : 0.0050371972;
            rise_capacitance : 0.0052820778;
            fall_capacitance : 0.0047923167;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.3314310000;
            max_transition : 1.9233800000;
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
                    values("0.0135425000, 0.0154924000, 0.0208976000, 0.0361059000, 0.0802853000, 0.2106530000, 0.5954680000", \
                        "0.0179605000, 0.0201013000, 0.0255519000, 0.0409005000, 0.0851878000, 0.2152430000, 0.6000800000", \
                        "0.0238462000, 0.0273185000, 0.0354209000, 0.0521123000, 0.0965341000, 0.2267040000, 0.6103420000", \
                        "0.0299646000, 0.0354500000, 0.0482860000, 0.0741845000, 0.1228570000, 0.2531660000, 0.6369410000", \
                        "0.0324201000, 0.0411352000, 0.0615240000, 0.1025910000, 0.1766260000, 0.3142030000, 0.6983510000", \
                        "0.0201934000, 0.0339522000, 0.0662488000, 0.1314890000, 0.2485700000, 0.4478410000, 0.8392450000", \
                        "-0.0342653000, -0.0129741000, 0.0374353000, 0.1402840000, 0.3260360000, 0.6400040000, 1.1633600000");
                }
                cell_rise ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0237823000, 0.0282800000, 0.0408107000, 0.0758023000, 0.1766360000, 0.4731550000, 1.3484400000", \
                        "0.0290685000, 0.0334019000, 0.0458234000, 0.0810810000, 0.1823560000, 0.4791320000, 1.3546000000", \
                        "0.0424968000, 0.0469445000, 0.0589672000, 0.0940334000, 0.1956940000, 0.4925950000, 1.3680000000", \
                        "0.0649676000, 0.0722786000, 0.0893067000, 0.1255370000, 0.2270020000, 0.5245010000, 1.4000300000", \
                        "0.1015880000, 0.1133000000, 0.1405110000, 0.1948410000, 0.3007640000, 0.5981130000, 1.4739200000", \
                        "0.1634480000, 0.1814790000, 0.2243450000, 0.3111470000, 0.4657660000, 0.7692550000, 1.6449900000", \
                        "0.2771980000, 0.3033850000, 0.3672090000, 0.5021550000, 0.7486400000, 1.1628900000, 2.0405600000");
                }
                fall_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0072193100, 0.0095259000, 0.0163213000, 0.0363529000, 0.0954535000, 0.2699120000, 0.7848670000", \
                        "0.0087014300, 0.0104933000, 0.0165140000, 0.0363551000, 0.0954421000, 0.2698940000, 0.7847350000", \
                        "0.0143628000, 0.0166087000, 0.0220962000, 0.0380857000, 0.0954598000, 0.2699370000, 0.7851320000", \
                        "0.0244776000, 0.0278001000, 0.0356917000, 0.0526933000, 0.0995191000, 0.2698240000, 0.7851220000", \
                        "0.0425476000, 0.0477772000, 0.0598931000, 0.0846204000, 0.1326880000, 0.2758090000, 0.7851460000", \
                        "0.0750111000, 0.0833133000, 0.1024570000, 0.1406170000, 0.2107530000, 0.3431510000, 0.7896120000", \
                        "0.1352250000, 0.1481970000, 0.1783690000, 0.2386240000, 0.3464570000, 0.5357300000, 0.9144650000");
                }
                rise_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0177347000, 0.0233486000, 0.0399478000, 0.0889626000, 0.2336540000, 0.6608930000, 1.9222800000", \
                        "0.0177074000, 0.0233360000, 0.0399454000, 0.0889642000, 0.2336620000, 0.6608830000, 1.9223000000", \
                        "0.0217024000, 0.0259702000, 0.0404604000, 0.0889663000, 0.2336620000, 0.6609010000, 1.9223600000", \
                        "0.0350554000, 0.0400725000, 0.0518326000, 0.0918332000, 0.2336690000, 0.6609020000, 1.9224200000", \
                        "0.0575489000, 0.0650759000, 0.0826199000, 0.1196720000, 0.2389040000, 0.6608540000, 1.9223800000", \
                        "0.0942728000, 0.1066280000, 0.1350000000, 0.1905200000, 0.2978050000, 0.6662280000, 1.9223800000", \
                        "0.1558060000, 0.1743650000, 0.2194160000, 0.3101970000, 0.4676850000, 0.7787940000, 1.9233800000");
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("-0.0040781160, -0.0054856062, -0.0099110196, -0.0235202220, -0.0641403360, -0.1843463700, -0.5394198960", \
                        "-0.0045515700, -0.0059288202, -0.0102427236, -0.0236836620, -0.0641932200, -0.1843897680, -0.5394472560", \
                        "-0.0050098860, -0.0064210662, -0.0107171136, -0.0240048360, -0.0643586400, -0.1844883540, -0.5394902400", \
                        "-0.0052440480, -0.0067369842, -0.0111620376, -0.0244512180, -0.0646245180, -0.1845642060, -0.5395494420", \
                        "-0.0050597280, -0.0066436002, -0.0112654116, -0.0248052420, -0.0649987740, -0.1847584440, -0.5395975740", \
                        "-0.0039607200, -0.0056694942, -0.0105594696, -0.0245450520, -0.0651680820, -0.1849921740, -0.5397089400", \
                        "-0.0005611284, -0.0024664477, -0.0078051636, -0.0225736452, -0.0641805300, -0.1847641860, -0.5397076080");
                }
                rise_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014764100, 0.0043595800, 0.0128730000, 0.0380118000, 0.1122420000, 0.3314310000");
                    values("0.0152529840, 0.0170721558, 0.0221460804, 0.0363312000, 0.0772822440, 0.1976385600, 0.5526325800", \
                        "0.0148608180, 0.0166158558, 0.0216597204, 0.0359764200, 0.0770642640, 0.1975359600, 0.5526847800", \
                        "0.0146341800, 0.0163136358, 0.0212270004, 0.0354974400, 0.0767784240, 0.1972659600, 0.5526415800", \
                        "0.0146217960, 0.0162376758, 0.0210146004, 0.0350868600, 0.0763401240, 0.1970841600, 0.5525605800", \
                        "0.0149600520, 0.0165168558, 0.0211595004, 0.0349912800, 0.0759716640, 0.1967295600, 0.5521897800", \
                        "0.0161252100, 0.0175937958, 0.0220544604, 0.0355672800, 0.0760983840, 0.1964721600, 0.5519035800", \
                        "0.0194536800, 0.0207419958, 0.0248433804, 0.0378037800, 0.0775707840, 0.1970517600, 0.5519071800");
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

    cell ("kontakt_sc__tiehi_1") {
        area : 6.2560000000;
        cell_footprint : "kontakt_tiehi";
        cell_leakage_power : 0.0027019636;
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
        cell_leakage_power : 0.0001987043;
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
