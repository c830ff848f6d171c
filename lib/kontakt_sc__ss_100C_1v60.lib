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
        cell_leakage_power : 0.0069188116;
        leakage_power () {
            value : 0.0105565523;
            when : "!A";
        }
        leakage_power () {
            value : 0.0032810708;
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
            capacitance : 0.0045058781;
            rise_capacitance : 0.0046823250;
            fall_capacitance : 0.0043294312;
            max_transition : 5.0000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.7049660000;
            max_transition : 5.4797500000;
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
                    values("0.0186898000, 0.0221508000, 0.0329761000, 0.0678344000, 0.1835940000, 0.5713700000, 1.8695600000", \
                        "0.0258074000, 0.0293002000, 0.0403401000, 0.0754810000, 0.1912940000, 0.5784880000, 1.8767600000", \
                        "0.0405759000, 0.0464971000, 0.0612572000, 0.0970488000, 0.2132260000, 0.6002480000, 1.8967200000", \
                        "0.0617538000, 0.0725713000, 0.0994743000, 0.1552220000, 0.2748800000, 0.6624770000, 1.9574200000", \
                        "0.0841813000, 0.1045160000, 0.1546080000, 0.2565980000, 0.4420990000, 0.8369870000, 2.1337600000", \
                        "0.0785270000, 0.1165870000, 0.2108040000, 0.4014070000, 0.7398490000, 1.3216000000, 2.6260500000", \
                        "-0.0521182000, 0.0153778000, 0.1865560000, 0.5416570000, 1.1726000000, 2.2288900000, 4.0154500000");
                }
                cell_rise ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("0.0317945000, 0.0390963000, 0.0618231000, 0.1345200000, 0.3751840000, 1.1807700000, 3.8781200000", \
                        "0.0394185000, 0.0465959000, 0.0695281000, 0.1428850000, 0.3839930000, 1.1895300000, 3.8868300000", \
                        "0.0638915000, 0.0710789000, 0.0935285000, 0.1671050000, 0.4090830000, 1.2143700000, 3.9123800000", \
                        "0.1128770000, 0.1269010000, 0.1612480000, 0.2376540000, 0.4799010000, 1.2863700000, 3.9835500000", \
                        "0.2013860000, 0.2282310000, 0.2938740000, 0.4249480000, 0.6815670000, 1.4884300000, 4.1855700000", \
                        "0.3648230000, 0.4134170000, 0.5357860000, 0.7850430000, 1.2197600000, 2.0594300000, 4.7570200000", \
                        "0.6973060000, 0.7779740000, 0.9889370000, 1.4444800000, 2.2677800000, 3.6206200000, 6.3684100000");
                }
                fall_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("0.0109926000, 0.0151949000, 0.0292064000, 0.0759431000, 0.2322940000, 0.7556950000, 2.5088500000", \
                        "0.0115955000, 0.0153398000, 0.0291784000, 0.0759479000, 0.2323040000, 0.7557680000, 2.5083300000", \
                        "0.0209203000, 0.0246666000, 0.0348698000, 0.0762572000, 0.2322640000, 0.7556470000, 2.5084500000", \
                        "0.0416113000, 0.0477204000, 0.0633795000, 0.0991722000, 0.2336220000, 0.7557110000, 2.5086800000", \
                        "0.0863775000, 0.0973097000, 0.1239930000, 0.1806150000, 0.2984230000, 0.7573910000, 2.5087800000", \
                        "0.1814030000, 0.2025550000, 0.2524970000, 0.3506430000, 0.5357250000, 0.9189850000, 2.5087000000", \
                        "0.3809170000, 0.4216630000, 0.5201090000, 0.7082820000, 1.0294700000, 1.6106600000, 2.8805900000");
                }
                rise_transition ("kontakt_delay_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("0.0242192000, 0.0332689000, 0.0636513000, 0.1654820000, 0.5064960000, 1.6484300000, 5.4722900000", \
                        "0.0241566000, 0.0332401000, 0.0636471000, 0.1654770000, 0.5065000000, 1.6483700000, 5.4721900000", \
                        "0.0293463000, 0.0362808000, 0.0636810000, 0.1654790000, 0.5064930000, 1.6484300000, 5.4721900000", \
                        "0.0560038000, 0.0643679000, 0.0857349000, 0.1687200000, 0.5065030000, 1.6483700000, 5.4723200000", \
                        "0.1107550000, 0.1258230000, 0.1622770000, 0.2395660000, 0.5150260000, 1.6484000000, 5.4722400000", \
                        "0.2146860000, 0.2447130000, 0.3162780000, 0.4532320000, 0.7066240000, 1.6608500000, 5.4721300000", \
                        "0.4138920000, 0.4675550000, 0.6042520000, 0.8767800000, 1.3274600000, 2.1420600000, 5.4797500000");
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("-0.0028914400, -0.0042581248, -0.0091268672, -0.0258811360, -0.0822786720, -0.2712610720, -0.9041545600", \
                        "-0.0033109920, -0.0046281408, -0.0093582912, -0.0259784640, -0.0823373920, -0.2712844000, -0.9041645440", \
                        "-0.0037547520, -0.0050998048, -0.0097759872, -0.0262046080, -0.0824005280, -0.2713092160, -0.9041659360", \
                        "-0.0039604480, -0.0053931008, -0.0102068032, -0.0266017920, -0.0825964960, -0.2713823520, -0.9041718880", \
                        "-0.0036885760, -0.0052104128, -0.0102395232, -0.0269208320, -0.0829172000, -0.2715259840, -0.9042385120", \
                        "-0.0021795872, -0.0038229728, -0.0091490592, -0.0263707360, -0.0829373760, -0.2716796480, -0.9043116960", \
                        "0.0030480960, 0.0012085312, -0.0046221152, -0.0228541920, -0.0808767456, -0.2709174608, -0.9040941440");
                }
                rise_power ("kontakt_power_7x7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0016743100, 0.0056066400, 0.0187745000, 0.0628688000, 0.2105240000, 0.7049660000");
                    values("0.0120234720, 0.0137242432, 0.0190319808, 0.0360609600, 0.0925711360, 0.2815548800, 0.9143955200", \
                        "0.0116438400, 0.0133160832, 0.0186863808, 0.0358944000, 0.0924783360, 0.2816092800, 0.9144595200", \
                        "0.0113919680, 0.0129916032, 0.0182700608, 0.0355524800, 0.0923407360, 0.2813356800, 0.9143955200", \
                        "0.0113445280, 0.0128808672, 0.0180212608, 0.0351524800, 0.0920415360, 0.2812796800, 0.9143955200", \
                        "0.0116743680, 0.0131491552, 0.0181436608, 0.0350230400, 0.0916943360, 0.2810828800, 0.9142835200", \
                        "0.0131061760, 0.0144741632, 0.0192369408, 0.0357168000, 0.0918575360, 0.2808796800, 0.9139155200", \
                        "0.0180747200, 0.0191999232, 0.0234270208, 0.0390596800, 0.0940543360, 0.2818012800, 0.9141075200");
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
}
