# kontakt_sc__nor2_1

kontakt_sc__nor2_1: 2-input NOR, Y = !(A|B), 6 sites.

Layout `cells/nor/kontakt_sc__nor2_1.py`, schematic `kontakt_sc__nor2_1.spice`, LEF `kontakt_sc__nor2_1.lef`, Verilog `kontakt_sc__nor2_1.v`, Liberty `lib/kontakt_sc__<corner>.lib`.

## Footprint

| | kontakt_sc__nor2_1 | sky130_fd_sc_hd__nor2_1 |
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

| figure | kontakt_sc__nor2_1 | sky130_fd_sc_hd__nor2_1 | ratio |
|---|---|---|---|
| area um2 | 7.507 | 3.754 | 2.000 |
| leakage nW | 0.00286 | 0.00197 | 1.452 |
| A capacitance fF | 3.597 | 2.373 | 1.516 |
| B capacitance fF | 3.492 | 2.353 | 1.484 |
| A cell_fall ps | 121 | 80.23 | 1.509 |
| A cell_rise ps | 210.3 | 171.4 | 1.227 |
| A fall_transition ps | 86.93 | 52.81 | 1.646 |
| A rise_transition ps | 186.6 | 141.1 | 1.322 |
| A fall_power fJ | -24.5 | -6.442 | 3.804 |
| A rise_power fJ | 44.83 | 16.7 | 2.685 |
| B cell_fall ps | 108.4 | 74.18 | 1.461 |
| B cell_rise ps | 187.2 | 156.9 | 1.193 |
| B fall_transition ps | 77.81 | 51.48 | 1.512 |
| B rise_transition ps | 186 | 141.9 | 1.311 |
| B fall_power fJ | -23.86 | -9.856 | 2.421 |
| B rise_power fJ | 34.88 | 15.65 | 2.228 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__nor2_1 simulated | sky130_fd_sc_hd__nor2_1 simulated | sky130_fd_sc_hd__nor2_1 kit Liberty |
|---|---|---|---|
| tt_025C_1v80 | 0.00286 | 0.001485 | 0.00197 |

## ss_100C_1v60 (ss, 100 C, 1.6 V)

At input slew 0.223607 ns, load 18.7745 fF (the kit's table point [3][3]).

| figure | kontakt_sc__nor2_1 | sky130_fd_sc_hd__nor2_1 | ratio |
|---|---|---|---|
| area um2 | 7.507 | 3.754 | 2.000 |
| leakage nW | 0.006794 | 2.117 | 0.003 |
| A capacitance fF | 3.554 | 2.381 | 1.493 |
| B capacitance fF | 3.434 | 2.351 | 1.461 |
| A cell_fall ps | 239.5 | 192.8 | 1.242 |
| A cell_rise ps | 396.7 | 363.3 | 1.092 |
| A fall_transition ps | 171.3 | 108.8 | 1.574 |
| A rise_transition ps | 355.2 | 316 | 1.124 |
| A fall_power fJ | -26.87 | -8.416 | 3.192 |
| A rise_power fJ | 43.46 | 17.1 | 2.542 |
| B cell_fall ps | 219.5 | 183.4 | 1.197 |
| B cell_rise ps | 364.5 | 338.6 | 1.076 |
| B fall_transition ps | 157.3 | 103.2 | 1.524 |
| B rise_transition ps | 355 | 314.2 | 1.130 |
| B fall_power fJ | -26.34 | -11.22 | 2.348 |
| B rise_power fJ | 35.46 | 16.32 | 2.173 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__nor2_1 simulated | sky130_fd_sc_hd__nor2_1 simulated | sky130_fd_sc_hd__nor2_1 kit Liberty |
|---|---|---|---|
| ss_100C_1v60 | 0.006794 | 0.005435 | 2.117 |

## ff_n40C_1v95 (ff, -40 C, 1.95 V)

At input slew 0.122474 ns, load 14.7304 fF (the kit's table point [3][3]).

| figure | kontakt_sc__nor2_1 | sky130_fd_sc_hd__nor2_1 | ratio |
|---|---|---|---|
| area um2 | 7.507 | 3.754 | 2.000 |
| leakage nW | 0.009895 | 0.003254 | 3.041 |
| A capacitance fF | 3.658 | 2.373 | 1.542 |
| B capacitance fF | 3.57 | 2.361 | 1.512 |
| A cell_fall ps | 98.47 | 54.44 | 1.809 |
| A cell_rise ps | 189.9 | 139.4 | 1.362 |
| A fall_transition ps | 75.25 | 51.76 | 1.454 |
| A rise_transition ps | 174.8 | 115.7 | 1.512 |
| A fall_power fJ | -32.39 | -10.1 | 3.206 |
| A rise_power fJ | 55.42 | 21.47 | 2.581 |
| B cell_fall ps | 88.61 | 49.32 | 1.797 |
| B cell_rise ps | 170.5 | 132.5 | 1.287 |
| B fall_transition ps | 69.45 | 49.19 | 1.412 |
| B rise_transition ps | 174.2 | 117 | 1.489 |
| B fall_power fJ | -31.5 | -13.84 | 2.276 |
| B rise_power fJ | 43.91 | 20.55 | 2.137 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__nor2_1 simulated | sky130_fd_sc_hd__nor2_1 simulated | sky130_fd_sc_hd__nor2_1 kit Liberty |
|---|---|---|---|
| ff_n40C_1v95 | 0.009895 | 0.004782 | 0.003254 |

## Ours beside the kit's cell on the same bench

From `reports/same_bench.md`.

| cell | corner | figure | point | ours | kit cell | kit | ours / kit |
|---|---|---|---|---|---|---|---|
| kontakt_sc__nor2_1 | any | area um2 | LEF SIZE | 7.507 | sky130_fd_sc_hd__nor2_1 | 3.754 | 2.000 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_rise ps | A->Y slew 0.122474 ns load 12.873 fF | 210.3 | sky130_fd_sc_hd__nor2_1 | 312.9 | 0.672 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_fall ps | A->Y slew 0.122474 ns load 12.873 fF | 121 | sky130_fd_sc_hd__nor2_1 | 108.5 | 1.116 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_transition ps | A->Y slew 0.122474 ns load 12.873 fF | 186.6 | sky130_fd_sc_hd__nor2_1 | 330.1 | 0.565 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_transition ps | A->Y slew 0.122474 ns load 12.873 fF | 86.9 | sky130_fd_sc_hd__nor2_1 | 79.76 | 1.089 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_power fJ | A->Y slew 0.122474 ns load 12.873 fF | 44.84 | sky130_fd_sc_hd__nor2_1 | 34.7 | 1.292 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_power fJ | A->Y slew 0.122474 ns load 12.873 fF | -24.51 | sky130_fd_sc_hd__nor2_1 | -22.56 | 1.086 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_rise ps | B->Y slew 0.122474 ns load 12.873 fF | 187.2 | sky130_fd_sc_hd__nor2_1 | 300 | 0.624 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_fall ps | B->Y slew 0.122474 ns load 12.873 fF | 108.4 | sky130_fd_sc_hd__nor2_1 | 104.1 | 1.041 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_transition ps | B->Y slew 0.122474 ns load 12.873 fF | 186 | sky130_fd_sc_hd__nor2_1 | 330.1 | 0.564 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_transition ps | B->Y slew 0.122474 ns load 12.873 fF | 77.79 | sky130_fd_sc_hd__nor2_1 | 76.62 | 1.015 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_power fJ | B->Y slew 0.122474 ns load 12.873 fF | 34.88 | sky130_fd_sc_hd__nor2_1 | 30.95 | 1.127 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_power fJ | B->Y slew 0.122474 ns load 12.873 fF | -23.86 | sky130_fd_sc_hd__nor2_1 | -21.97 | 1.086 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | A capacitance fF | charge on its own ramp | 3.598 | sky130_fd_sc_hd__nor2_1 | 2.43 | 1.481 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | B capacitance fF | charge on its own ramp | 3.492 | sky130_fd_sc_hd__nor2_1 | 2.334 | 1.497 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_rise ps | A->Y slew 0.223607 ns load 18.7745 fF | 396.7 | sky130_fd_sc_hd__nor2_1 | 611.8 | 0.648 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_fall ps | A->Y slew 0.223607 ns load 18.7745 fF | 239.5 | sky130_fd_sc_hd__nor2_1 | 219.1 | 1.093 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_transition ps | A->Y slew 0.223607 ns load 18.7745 fF | 355.2 | sky130_fd_sc_hd__nor2_1 | 648.8 | 0.547 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_transition ps | A->Y slew 0.223607 ns load 18.7745 fF | 171.3 | sky130_fd_sc_hd__nor2_1 | 158.8 | 1.079 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_power fJ | A->Y slew 0.223607 ns load 18.7745 fF | 43.46 | sky130_fd_sc_hd__nor2_1 | 35.3 | 1.231 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_power fJ | A->Y slew 0.223607 ns load 18.7745 fF | -26.87 | sky130_fd_sc_hd__nor2_1 | -25.34 | 1.060 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_rise ps | B->Y slew 0.223607 ns load 18.7745 fF | 364.5 | sky130_fd_sc_hd__nor2_1 | 594.6 | 0.613 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_fall ps | B->Y slew 0.223607 ns load 18.7745 fF | 219.5 | sky130_fd_sc_hd__nor2_1 | 212.3 | 1.034 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_transition ps | B->Y slew 0.223607 ns load 18.7745 fF | 355 | sky130_fd_sc_hd__nor2_1 | 648.8 | 0.547 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_transition ps | B->Y slew 0.223607 ns load 18.7745 fF | 157.3 | sky130_fd_sc_hd__nor2_1 | 153.9 | 1.022 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_power fJ | B->Y slew 0.223607 ns load 18.7745 fF | 35.46 | sky130_fd_sc_hd__nor2_1 | 32.31 | 1.098 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_power fJ | B->Y slew 0.223607 ns load 18.7745 fF | -26.34 | sky130_fd_sc_hd__nor2_1 | -24.88 | 1.058 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | A capacitance fF | charge on its own ramp | 3.555 | sky130_fd_sc_hd__nor2_1 | 2.388 | 1.489 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | B capacitance fF | charge on its own ramp | 3.436 | sky130_fd_sc_hd__nor2_1 | 2.286 | 1.503 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_rise ps | A->Y slew 0.122474 ns load 14.7304 fF | 189.9 | sky130_fd_sc_hd__nor2_1 | 282.5 | 0.672 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_fall ps | A->Y slew 0.122474 ns load 14.7304 fF | 98.49 | sky130_fd_sc_hd__nor2_1 | 88.89 | 1.108 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_transition ps | A->Y slew 0.122474 ns load 14.7304 fF | 174.8 | sky130_fd_sc_hd__nor2_1 | 306.1 | 0.571 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_transition ps | A->Y slew 0.122474 ns load 14.7304 fF | 75.21 | sky130_fd_sc_hd__nor2_1 | 71.32 | 1.055 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_power fJ | A->Y slew 0.122474 ns load 14.7304 fF | 55.42 | sky130_fd_sc_hd__nor2_1 | 43.73 | 1.267 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_power fJ | A->Y slew 0.122474 ns load 14.7304 fF | -32.39 | sky130_fd_sc_hd__nor2_1 | -30.05 | 1.078 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_rise ps | B->Y slew 0.122474 ns load 14.7304 fF | 170.5 | sky130_fd_sc_hd__nor2_1 | 271.7 | 0.627 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_fall ps | B->Y slew 0.122474 ns load 14.7304 fF | 88.62 | sky130_fd_sc_hd__nor2_1 | 85.28 | 1.039 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_transition ps | B->Y slew 0.122474 ns load 14.7304 fF | 174.2 | sky130_fd_sc_hd__nor2_1 | 306.1 | 0.569 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_transition ps | B->Y slew 0.122474 ns load 14.7304 fF | 69.42 | sky130_fd_sc_hd__nor2_1 | 69.25 | 1.002 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_power fJ | B->Y slew 0.122474 ns load 14.7304 fF | 43.92 | sky130_fd_sc_hd__nor2_1 | 39.39 | 1.115 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_power fJ | B->Y slew 0.122474 ns load 14.7304 fF | -31.5 | sky130_fd_sc_hd__nor2_1 | -29.3 | 1.075 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | A capacitance fF | charge on its own ramp | 3.659 | sky130_fd_sc_hd__nor2_1 | 2.487 | 1.472 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | B capacitance fF | charge on its own ramp | 3.571 | sky130_fd_sc_hd__nor2_1 | 2.4 | 1.488 |

## Pictures

![Layout](kontakt_sc__nor2_1.layout.png)

Figures of ours come from our own ngspice characterization of the Magic R+C extracted layout (combined model library); the kit's from its published Liberty.
