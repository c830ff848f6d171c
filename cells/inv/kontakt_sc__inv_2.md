# kontakt_sc__inv_2

kontakt_sc__inv_2: inverter, two fingers each of nfet_01v8 (W 0.64) and pfet_01v8_hvt (W 0.985), 3 sites.

Layout `cells/inv/kontakt_sc__inv_2.py`, schematic `kontakt_sc__inv_2.spice`, LEF `kontakt_sc__inv_2.lef`, Verilog `kontakt_sc__inv_2.v`, Liberty `lib/kontakt_sc__<corner>.lib`.

## Footprint

| | kontakt_sc__inv_2 | sky130_fd_sc_hd__inv_2 |
|---|---|---|
| size um | 1.38 x 2.72 (3 site(s)) | 1.38 x 2.72 (3 site(s)) |
| area um2 | 3.7536 | 3.7536 |

## Pins

| pin | direction | use |
|---|---|---|
| A | input | signal |
| Y | output | signal |
| VPWR | inout | power |
| VGND | inout | ground |
| VPB | inout | power |
| VNB | inout | ground |

## tt_025C_1v80 (tt, 25 C, 1.8 V)

At input slew 0.122474 ns, load 12.873 fF (the kit's table point [3][3]).

| figure | kontakt_sc__inv_2 | sky130_fd_sc_hd__inv_2 | ratio |
|---|---|---|---|
| area um2 | 3.754 | 3.754 | 1.000 |
| leakage nW | 0.002899 | 0.004248 | 0.682 |
| A capacitance fF | 5.037 | 4.459 | 1.130 |
| cell_fall ps | 74.19 | 68.92 | 1.076 |
| cell_rise ps | 125.5 | 107.5 | 1.167 |
| fall_transition ps | 52.76 | 49.53 | 1.065 |
| rise_transition ps | 91.86 | 72.29 | 1.271 |
| fall_power fJ | -24.45 | -24.94 | 0.980 |
| rise_power fJ | 35.09 | 32.85 | 1.068 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__inv_2 simulated | sky130_fd_sc_hd__inv_2 simulated | sky130_fd_sc_hd__inv_2 kit Liberty |
|---|---|---|---|
| tt_025C_1v80 | 0.002899 | 0.002911 | 0.004248 |

## ss_100C_1v60 (ss, 100 C, 1.6 V)

At input slew 0.223607 ns, load 18.7745 fF (the kit's table point [3][3]).

| figure | kontakt_sc__inv_2 | sky130_fd_sc_hd__inv_2 | ratio |
|---|---|---|---|
| area um2 | 3.754 | 3.754 | 1.000 |
| leakage nW | 0.006875 | 4.574 | 0.002 |
| A capacitance fF | 4.884 | 4.455 | 1.096 |
| cell_fall ps | 155.5 | 177.3 | 0.877 |
| cell_rise ps | 238.2 | 220.4 | 1.081 |
| fall_transition ps | 99.21 | 99.85 | 0.994 |
| rise_transition ps | 169.1 | 152.3 | 1.110 |
| fall_power fJ | -26.77 | -27.32 | 0.980 |
| rise_power fJ | 35.62 | 33.96 | 1.049 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__inv_2 simulated | sky130_fd_sc_hd__inv_2 simulated | sky130_fd_sc_hd__inv_2 kit Liberty |
|---|---|---|---|
| ss_100C_1v60 | 0.006875 | 0.006786 | 4.574 |

## ff_n40C_1v95 (ff, -40 C, 1.95 V)

At input slew 0.122474 ns, load 14.7304 fF (the kit's table point [3][3]).

| figure | kontakt_sc__inv_2 | sky130_fd_sc_hd__inv_2 | ratio |
|---|---|---|---|
| area um2 | 3.754 | 3.754 | 1.000 |
| leakage nW | 0.009777 | 0.006236 | 1.568 |
| A capacitance fF | 5.207 | 4.469 | 1.165 |
| cell_fall ps | 56.92 | 44.69 | 1.274 |
| cell_rise ps | 118.4 | 94.6 | 1.251 |
| fall_transition ps | 50.04 | 47.54 | 1.053 |
| rise_transition ps | 95.2 | 66.89 | 1.423 |
| fall_power fJ | -32.23 | -32.18 | 1.002 |
| rise_power fJ | 44.3 | 42.21 | 1.050 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__inv_2 simulated | sky130_fd_sc_hd__inv_2 simulated | sky130_fd_sc_hd__inv_2 kit Liberty |
|---|---|---|---|
| ff_n40C_1v95 | 0.009777 | 0.00945 | 0.006236 |

## Ours beside the kit's cell on the same bench

From `reports/same_bench.md`.

| cell | corner | figure | point | ours | kit cell | kit | ours / kit |
|---|---|---|---|---|---|---|---|
| kontakt_sc__inv_2 | any | area um2 | LEF SIZE | 3.754 | sky130_fd_sc_hd__inv_2 | 3.754 | 1.000 |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise ps | A->Y slew 0.122474 ns load 12.873 fF | 125.5 | sky130_fd_sc_hd__inv_2 | 124.6 | 1.007 |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall ps | A->Y slew 0.122474 ns load 12.873 fF | 74.19 | sky130_fd_sc_hd__inv_2 | 73.63 | 1.008 |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition ps | A->Y slew 0.122474 ns load 12.873 fF | 91.82 | sky130_fd_sc_hd__inv_2 | 90.51 | 1.014 |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition ps | A->Y slew 0.122474 ns load 12.873 fF | 52.68 | sky130_fd_sc_hd__inv_2 | 52.18 | 1.010 |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_power fJ | A->Y slew 0.122474 ns load 12.873 fF | 35.09 | sky130_fd_sc_hd__inv_2 | 34.62 | 1.013 |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_power fJ | A->Y slew 0.122474 ns load 12.873 fF | -24.45 | sky130_fd_sc_hd__inv_2 | -24.25 | 1.008 |
| kontakt_sc__inv_2 | tt_025C_1v80 | A capacitance fF | charge on its own ramp | 5.038 | sky130_fd_sc_hd__inv_2 | 4.574 | 1.101 |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise ps | A->Y slew 0.223607 ns load 18.7745 fF | 238.2 | sky130_fd_sc_hd__inv_2 | 236.7 | 1.006 |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall ps | A->Y slew 0.223607 ns load 18.7745 fF | 155.5 | sky130_fd_sc_hd__inv_2 | 154.1 | 1.009 |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition ps | A->Y slew 0.223607 ns load 18.7745 fF | 169 | sky130_fd_sc_hd__inv_2 | 166.9 | 1.013 |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition ps | A->Y slew 0.223607 ns load 18.7745 fF | 99.15 | sky130_fd_sc_hd__inv_2 | 98.17 | 1.010 |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_power fJ | A->Y slew 0.223607 ns load 18.7745 fF | 35.62 | sky130_fd_sc_hd__inv_2 | 35.25 | 1.011 |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_power fJ | A->Y slew 0.223607 ns load 18.7745 fF | -26.77 | sky130_fd_sc_hd__inv_2 | -26.61 | 1.006 |
| kontakt_sc__inv_2 | ss_100C_1v60 | A capacitance fF | charge on its own ramp | 4.885 | sky130_fd_sc_hd__inv_2 | 4.428 | 1.103 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise ps | A->Y slew 0.122474 ns load 14.7304 fF | 118.4 | sky130_fd_sc_hd__inv_2 | 116.9 | 1.013 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall ps | A->Y slew 0.122474 ns load 14.7304 fF | 56.92 | sky130_fd_sc_hd__inv_2 | 56.66 | 1.005 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition ps | A->Y slew 0.122474 ns load 14.7304 fF | 95.17 | sky130_fd_sc_hd__inv_2 | 92.29 | 1.031 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition ps | A->Y slew 0.122474 ns load 14.7304 fF | 49.96 | sky130_fd_sc_hd__inv_2 | 49.48 | 1.010 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_power fJ | A->Y slew 0.122474 ns load 14.7304 fF | 44.31 | sky130_fd_sc_hd__inv_2 | 43.78 | 1.012 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_power fJ | A->Y slew 0.122474 ns load 14.7304 fF | -32.23 | sky130_fd_sc_hd__inv_2 | -32.02 | 1.007 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | A capacitance fF | charge on its own ramp | 5.208 | sky130_fd_sc_hd__inv_2 | 4.741 | 1.099 |

## Noise margins

From `reports/noise_margins.md`.

| cell | corner | Vdd | Vtn | Vtp | vth(op) n, p | VIL sim / cf | VIH sim / cf | VOL sim / cf | VOH sim / cf | NML sim / cf | NMH sim / cf |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__inv_2 | tt_025C_1v80 | 1800 | 739 | 862 | 766, 858 | 696 / 814 | 876 / 864 | 46 / 25 | 1756 / 1775 | 649 / 789 | 879 / 911 |
| kontakt_sc__inv_2 | ss_100C_1v60 | 1600 | 710 | 786 | 729, 781 | 655 / 749 | 798 / 775 | 40 / 13 | 1557 / 1587 | 614 / 736 | 759 / 812 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | 1950 | 765 | 931 | 793, 929 | 705 / 860 | 949 / 924 | 59 / 32 | 1907 / 1918 | 646 / 828 | 958 / 994 |

## Pictures

![Layout](kontakt_sc__inv_2.layout.png)

![DC transfer curve, slope -1 points marked](kontakt_sc__inv_2.transfer.png)

Figures of ours come from our own ngspice characterization of the Magic R+C extracted layout (combined model library); the kit's from its published Liberty.
