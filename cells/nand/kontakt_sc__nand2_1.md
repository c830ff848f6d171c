# kontakt_sc__nand2_1

kontakt_sc__nand2_1: 2-input NAND, Y = !(A&B), 6 sites (2.76 um).

Layout `cells/nand/kontakt_sc__nand2_1.py`, schematic `kontakt_sc__nand2_1.spice`, LEF `kontakt_sc__nand2_1.lef`, Verilog `kontakt_sc__nand2_1.v`, Liberty `lib/kontakt_sc__<corner>.lib`.

## Footprint

| | kontakt_sc__nand2_1 | sky130_fd_sc_hd__nand2_1 |
|---|---|---|
| size um | 2.76 x 2.72 (6 site(s)) | 1.38 x 2.72 (3 site(s)) |
| area um2 | 7.5072 | 3.7536 |

## Pins

| pin | direction | use |
|---|---|---|
| A | input | signal |
| B | input | signal |
| VGND | inout | ground |
| VNB | inout | ground |
| VPB | inout | power |
| VPWR | inout | power |
| Y | output | signal |

## tt_025C_1v80 (tt, 25 C, 1.8 V)

At input slew 0.122474 ns, load 12.873 fF (the kit's table point [3][3]).

| figure | kontakt_sc__nand2_1 | sky130_fd_sc_hd__nand2_1 | ratio |
|---|---|---|---|
| area um2 | 7.507 | 3.754 | 2.000 |
| leakage nW | 0.003366 | 0.002118 | 1.589 |
| A capacitance fF | 4.372 | 2.315 | 1.888 |
| B capacitance fF | 3.805 | 2.324 | 1.637 |
| A cell_fall ps | 97.18 | 103.9 | 0.936 |
| A cell_rise ps | 225.9 | 128 | 1.765 |
| A fall_transition ps | 70.76 | 79.81 | 0.887 |
| A rise_transition ps | 211.3 | 96.36 | 2.193 |
| A fall_power fJ | -21.85 | -11.9 | 1.837 |
| A rise_power fJ | 41.91 | 17.39 | 2.410 |
| B cell_fall ps | 95.17 | 104.8 | 0.908 |
| B cell_rise ps | 200.6 | 135.5 | 1.480 |
| B fall_transition ps | 75.1 | 76.41 | 0.983 |
| B rise_transition ps | 191.8 | 101.3 | 1.893 |
| B fall_power fJ | -21.91 | -11.64 | 1.882 |
| B rise_power fJ | 34.96 | 20.43 | 1.711 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__nand2_1 simulated | sky130_fd_sc_hd__nand2_1 simulated | sky130_fd_sc_hd__nand2_1 kit Liberty |
|---|---|---|---|
| tt_025C_1v80 | 0.003366 | 0.001448 | 0.002118 |

## ss_100C_1v60 (ss, 100 C, 1.6 V)

At input slew 0.223607 ns, load 18.7745 fF (the kit's table point [3][3]).

| figure | kontakt_sc__nand2_1 | sky130_fd_sc_hd__nand2_1 | ratio |
|---|---|---|---|
| area um2 | 7.507 | 3.754 | 2.000 |
| leakage nW | 0.009538 | 2.268 | 0.004 |
| A capacitance fF | 4.276 | 2.316 | 1.846 |
| B capacitance fF | 3.679 | 2.327 | 1.581 |
| A cell_fall ps | 203.7 | 277.1 | 0.735 |
| A cell_rise ps | 433.8 | 260.4 | 1.666 |
| A fall_transition ps | 150.4 | 223.4 | 0.673 |
| A rise_transition ps | 406.4 | 200.9 | 2.023 |
| A fall_power fJ | -24.73 | -13.71 | 1.804 |
| A rise_power fJ | 41.07 | 18.58 | 2.210 |
| B cell_fall ps | 200.6 | 281.5 | 0.713 |
| B cell_rise ps | 396 | 271.3 | 1.460 |
| B fall_transition ps | 154.7 | 222.3 | 0.696 |
| B rise_transition ps | 378.6 | 208 | 1.820 |
| B fall_power fJ | -24.76 | -13.47 | 1.839 |
| B rise_power fJ | 35.61 | 20.74 | 1.717 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__nand2_1 simulated | sky130_fd_sc_hd__nand2_1 simulated | sky130_fd_sc_hd__nand2_1 kit Liberty |
|---|---|---|---|
| ss_100C_1v60 | 0.009538 | 0.004987 | 2.268 |

## ff_n40C_1v95 (ff, -40 C, 1.95 V)

At input slew 0.122474 ns, load 14.7304 fF (the kit's table point [3][3]).

| figure | kontakt_sc__nand2_1 | sky130_fd_sc_hd__nand2_1 | ratio |
|---|---|---|---|
| area um2 | 7.507 | 3.754 | 2.000 |
| leakage nW | 0.006732 | 0.003121 | 2.157 |
| A capacitance fF | 4.502 | 2.323 | 1.938 |
| B capacitance fF | 4.017 | 2.321 | 1.731 |
| A cell_fall ps | 74.53 | 70.55 | 1.056 |
| A cell_rise ps | 187.6 | 111.6 | 1.681 |
| A fall_transition ps | 59.11 | 66.46 | 0.889 |
| A rise_transition ps | 174.6 | 85.23 | 2.048 |
| A fall_power fJ | -29.31 | -16.84 | 1.740 |
| A rise_power fJ | 52.04 | 22.68 | 2.294 |
| B cell_fall ps | 73.78 | 73.26 | 1.007 |
| B cell_rise ps | 169.6 | 117.3 | 1.446 |
| B fall_transition ps | 65.55 | 61.76 | 1.061 |
| B rise_transition ps | 161.1 | 89.38 | 1.803 |
| B fall_power fJ | -29.33 | -16.57 | 1.770 |
| B rise_power fJ | 43.95 | 26.64 | 1.650 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__nand2_1 simulated | sky130_fd_sc_hd__nand2_1 simulated | sky130_fd_sc_hd__nand2_1 kit Liberty |
|---|---|---|---|
| ff_n40C_1v95 | 0.006732 | 0.004725 | 0.003121 |

## Ours beside the kit's cell on the same bench

From `reports/same_bench.md`.

| cell | corner | figure | point | ours | kit cell | kit | ours / kit |
|---|---|---|---|---|---|---|---|
| kontakt_sc__nand2_1 | any | area um2 | LEF SIZE | 7.507 | sky130_fd_sc_hd__nand2_1 | 3.754 | 2.000 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_rise ps | A->Y slew 0.122474 ns load 12.873 fF | 225.9 | sky130_fd_sc_hd__nand2_1 | 184.2 | 1.227 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_fall ps | A->Y slew 0.122474 ns load 12.873 fF | 97.18 | sky130_fd_sc_hd__nand2_1 | 136.1 | 0.714 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_transition ps | A->Y slew 0.122474 ns load 12.873 fF | 211.3 | sky130_fd_sc_hd__nand2_1 | 170.1 | 1.242 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_transition ps | A->Y slew 0.122474 ns load 12.873 fF | 70.74 | sky130_fd_sc_hd__nand2_1 | 119 | 0.595 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_power fJ | A->Y slew 0.122474 ns load 12.873 fF | 41.91 | sky130_fd_sc_hd__nand2_1 | 31.29 | 1.339 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_power fJ | A->Y slew 0.122474 ns load 12.873 fF | -21.85 | sky130_fd_sc_hd__nand2_1 | -22.06 | 0.991 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_rise ps | B->Y slew 0.122474 ns load 12.873 fF | 200.6 | sky130_fd_sc_hd__nand2_1 | 193.9 | 1.034 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_fall ps | B->Y slew 0.122474 ns load 12.873 fF | 95.18 | sky130_fd_sc_hd__nand2_1 | 135.7 | 0.701 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_transition ps | B->Y slew 0.122474 ns load 12.873 fF | 191.8 | sky130_fd_sc_hd__nand2_1 | 178.9 | 1.072 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_transition ps | B->Y slew 0.122474 ns load 12.873 fF | 75.06 | sky130_fd_sc_hd__nand2_1 | 118.2 | 0.635 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_power fJ | B->Y slew 0.122474 ns load 12.873 fF | 34.97 | sky130_fd_sc_hd__nand2_1 | 33.92 | 1.031 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_power fJ | B->Y slew 0.122474 ns load 12.873 fF | -21.91 | sky130_fd_sc_hd__nand2_1 | -22 | 0.996 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | A capacitance fF | charge on its own ramp | 4.373 | sky130_fd_sc_hd__nand2_1 | 2.311 | 1.892 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | B capacitance fF | charge on its own ramp | 3.806 | sky130_fd_sc_hd__nand2_1 | 2.411 | 1.579 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_rise ps | A->Y slew 0.223607 ns load 18.7745 fF | 433.8 | sky130_fd_sc_hd__nand2_1 | 350.9 | 1.236 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_fall ps | A->Y slew 0.223607 ns load 18.7745 fF | 203.7 | sky130_fd_sc_hd__nand2_1 | 293.9 | 0.693 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_transition ps | A->Y slew 0.223607 ns load 18.7745 fF | 406.3 | sky130_fd_sc_hd__nand2_1 | 320.5 | 1.268 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_transition ps | A->Y slew 0.223607 ns load 18.7745 fF | 150.4 | sky130_fd_sc_hd__nand2_1 | 264.4 | 0.569 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_power fJ | A->Y slew 0.223607 ns load 18.7745 fF | 41.07 | sky130_fd_sc_hd__nand2_1 | 32.58 | 1.261 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_power fJ | A->Y slew 0.223607 ns load 18.7745 fF | -24.73 | sky130_fd_sc_hd__nand2_1 | -24.94 | 0.992 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_rise ps | B->Y slew 0.223607 ns load 18.7745 fF | 396.1 | sky130_fd_sc_hd__nand2_1 | 364.2 | 1.087 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_fall ps | B->Y slew 0.223607 ns load 18.7745 fF | 200.6 | sky130_fd_sc_hd__nand2_1 | 292.6 | 0.686 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_transition ps | B->Y slew 0.223607 ns load 18.7745 fF | 378.6 | sky130_fd_sc_hd__nand2_1 | 331.9 | 1.141 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_transition ps | B->Y slew 0.223607 ns load 18.7745 fF | 154.7 | sky130_fd_sc_hd__nand2_1 | 264.5 | 0.585 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_power fJ | B->Y slew 0.223607 ns load 18.7745 fF | 35.61 | sky130_fd_sc_hd__nand2_1 | 34.65 | 1.028 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_power fJ | B->Y slew 0.223607 ns load 18.7745 fF | -24.76 | sky130_fd_sc_hd__nand2_1 | -24.89 | 0.995 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | A capacitance fF | charge on its own ramp | 4.278 | sky130_fd_sc_hd__nand2_1 | 2.26 | 1.893 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | B capacitance fF | charge on its own ramp | 3.68 | sky130_fd_sc_hd__nand2_1 | 2.367 | 1.555 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_rise ps | A->Y slew 0.122474 ns load 14.7304 fF | 187.6 | sky130_fd_sc_hd__nand2_1 | 175.6 | 1.069 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_fall ps | A->Y slew 0.122474 ns load 14.7304 fF | 74.53 | sky130_fd_sc_hd__nand2_1 | 107.6 | 0.693 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_transition ps | A->Y slew 0.122474 ns load 14.7304 fF | 174.6 | sky130_fd_sc_hd__nand2_1 | 169.7 | 1.029 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_transition ps | A->Y slew 0.122474 ns load 14.7304 fF | 59.06 | sky130_fd_sc_hd__nand2_1 | 95.17 | 0.621 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_power fJ | A->Y slew 0.122474 ns load 14.7304 fF | 52.04 | sky130_fd_sc_hd__nand2_1 | 39.79 | 1.308 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_power fJ | A->Y slew 0.122474 ns load 14.7304 fF | -29.31 | sky130_fd_sc_hd__nand2_1 | -29.45 | 0.995 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_rise ps | B->Y slew 0.122474 ns load 14.7304 fF | 169.6 | sky130_fd_sc_hd__nand2_1 | 184.1 | 0.921 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_fall ps | B->Y slew 0.122474 ns load 14.7304 fF | 73.78 | sky130_fd_sc_hd__nand2_1 | 106.1 | 0.696 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_transition ps | B->Y slew 0.122474 ns load 14.7304 fF | 161.1 | sky130_fd_sc_hd__nand2_1 | 177.7 | 0.906 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_transition ps | B->Y slew 0.122474 ns load 14.7304 fF | 65.5 | sky130_fd_sc_hd__nand2_1 | 92.19 | 0.711 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_power fJ | B->Y slew 0.122474 ns load 14.7304 fF | 43.95 | sky130_fd_sc_hd__nand2_1 | 42.86 | 1.025 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_power fJ | B->Y slew 0.122474 ns load 14.7304 fF | -29.33 | sky130_fd_sc_hd__nand2_1 | -29.4 | 0.998 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | A capacitance fF | charge on its own ramp | 4.503 | sky130_fd_sc_hd__nand2_1 | 2.38 | 1.892 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | B capacitance fF | charge on its own ramp | 4.019 | sky130_fd_sc_hd__nand2_1 | 2.465 | 1.630 |

## Pictures

![Layout](kontakt_sc__nand2_1.layout.png)

Figures of ours come from our own ngspice characterization of the Magic R+C extracted layout (combined model library); the kit's from its published Liberty.
