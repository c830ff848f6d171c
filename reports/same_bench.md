# Ours beside the kit's cell on the same bench

Written by `python3 -m signoff.verify report reports/` (signoff/verify.py): each of our cells with timing arcs and the kit's cell of the same function (cut from the kit GDS, extracted the same way), simulated on the independent bench in the same run, at the middle point of our Liberty's tables. Where the kit has no single cell of the function, the kit cells of the cell's KIT_COMPOSITION (joined by +), each cut and extracted the same way, wired as declared into one circuit; its area is the sum of theirs. Internal energy per output edge, the load's 1/2 C Vdd^2 taken off.

| cell | corner | figure | point | ours | kit cell | kit | ours / kit |
|---|---|---|---|---|---|---|---|
| kontakt_sc__a2o21oi_1 | any | area um2 | LEF SIZE, the sum of the kit cells' | 20.02 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 12.51 | 1.600 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise ps | A1->Y slew 0.122474 ns load 12.873 fF | 215.1 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 336.7 | 0.639 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall ps | A1->Y slew 0.122474 ns load 12.873 fF | 150.9 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 150 | 1.006 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition ps | A1->Y slew 0.122474 ns load 12.873 fF | 173.7 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 347.2 | 0.500 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition ps | A1->Y slew 0.122474 ns load 12.873 fF | 120 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 130.9 | 0.917 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_power fJ | A1->Y slew 0.122474 ns load 12.873 fF | 88.14 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 36.52 | 2.414 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_power fJ | A1->Y slew 0.122474 ns load 12.873 fF | -25.95 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -22.54 | 1.151 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise ps | A2->Y slew 0.122474 ns load 12.873 fF | 233.1 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 367.8 | 0.634 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall ps | A2->Y slew 0.122474 ns load 12.873 fF | 159.7 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 149.7 | 1.066 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition ps | A2->Y slew 0.122474 ns load 12.873 fF | 189.8 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 380.8 | 0.498 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition ps | A2->Y slew 0.122474 ns load 12.873 fF | 123.3 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 130.9 | 0.942 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_power fJ | A2->Y slew 0.122474 ns load 12.873 fF | 95.97 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 39.07 | 2.456 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_power fJ | A2->Y slew 0.122474 ns load 12.873 fF | -25.85 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -22.51 | 1.149 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise ps | B1->Y slew 0.122474 ns load 12.873 fF | 263.7 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 438.3 | 0.602 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall ps | B1->Y slew 0.122474 ns load 12.873 fF | 139.5 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 233.8 | 0.597 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition ps | B1->Y slew 0.122474 ns load 12.873 fF | 237.9 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 266.2 | 0.894 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition ps | B1->Y slew 0.122474 ns load 12.873 fF | 100.8 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 78.08 | 1.291 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_power fJ | B1->Y slew 0.122474 ns load 12.873 fF | 76.49 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 54.33 | 1.408 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_power fJ | B1->Y slew 0.122474 ns load 12.873 fF | -25.51 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -7.001 | 3.644 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise ps | B2->Y slew 0.122474 ns load 12.873 fF | 232.1 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 423 | 0.549 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall ps | B2->Y slew 0.122474 ns load 12.873 fF | 122.1 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 220.1 | 0.555 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition ps | B2->Y slew 0.122474 ns load 12.873 fF | 236.3 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 266.2 | 0.888 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition ps | B2->Y slew 0.122474 ns load 12.873 fF | 85.68 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 77.99 | 1.099 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_power fJ | B2->Y slew 0.122474 ns load 12.873 fF | 63.17 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 50.59 | 1.249 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_power fJ | B2->Y slew 0.122474 ns load 12.873 fF | -24.91 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -6.93 | 3.595 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise ps | C1->Y slew 0.122474 ns load 12.873 fF | 171.1 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 343.1 | 0.499 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall ps | C1->Y slew 0.122474 ns load 12.873 fF | 108.8 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 211.5 | 0.515 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition ps | C1->Y slew 0.122474 ns load 12.873 fF | 156.1 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 266.1 | 0.587 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition ps | C1->Y slew 0.122474 ns load 12.873 fF | 88.34 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 77.99 | 1.133 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_power fJ | C1->Y slew 0.122474 ns load 12.873 fF | 48.95 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 46.1 | 1.062 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_power fJ | C1->Y slew 0.122474 ns load 12.873 fF | -23.81 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -7.114 | 3.347 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | A1 capacitance fF | charge on its own ramp | 5.269 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.539 | 2.075 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | A2 capacitance fF | charge on its own ramp | 5.519 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.348 | 2.351 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | B1 capacitance fF | charge on its own ramp | 5.405 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.422 | 2.231 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | B2 capacitance fF | charge on its own ramp | 5.318 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.611 | 2.037 |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | C1 capacitance fF | charge on its own ramp | 4.221 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.398 | 1.760 |
| kontakt_sc__inv_2 | any | area um2 | LEF SIZE | 3.754 | sky130_fd_sc_hd__inv_2 | 3.754 | 1.000 |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise ps | A->Y slew 0.122474 ns load 12.873 fF | 125.5 | sky130_fd_sc_hd__inv_2 | 124.6 | 1.007 |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall ps | A->Y slew 0.122474 ns load 12.873 fF | 74.19 | sky130_fd_sc_hd__inv_2 | 73.63 | 1.008 |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition ps | A->Y slew 0.122474 ns load 12.873 fF | 91.82 | sky130_fd_sc_hd__inv_2 | 90.51 | 1.014 |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition ps | A->Y slew 0.122474 ns load 12.873 fF | 52.68 | sky130_fd_sc_hd__inv_2 | 52.18 | 1.010 |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_power fJ | A->Y slew 0.122474 ns load 12.873 fF | 35.09 | sky130_fd_sc_hd__inv_2 | 34.62 | 1.013 |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_power fJ | A->Y slew 0.122474 ns load 12.873 fF | -24.45 | sky130_fd_sc_hd__inv_2 | -24.25 | 1.008 |
| kontakt_sc__inv_2 | tt_025C_1v80 | A capacitance fF | charge on its own ramp | 5.038 | sky130_fd_sc_hd__inv_2 | 4.574 | 1.101 |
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
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise ps | A1->Y slew 0.223607 ns load 18.7745 fF | 382.3 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 648.8 | 0.589 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall ps | A1->Y slew 0.223607 ns load 18.7745 fF | 295.3 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 317.4 | 0.930 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition ps | A1->Y slew 0.223607 ns load 18.7745 fF | 300.2 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 674.8 | 0.445 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition ps | A1->Y slew 0.223607 ns load 18.7745 fF | 231 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 284.3 | 0.812 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_power fJ | A1->Y slew 0.223607 ns load 18.7745 fF | 78.28 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 36.8 | 2.127 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_power fJ | A1->Y slew 0.223607 ns load 18.7745 fF | -28.01 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -25.34 | 1.105 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise ps | A2->Y slew 0.223607 ns load 18.7745 fF | 408.2 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 694.2 | 0.588 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall ps | A2->Y slew 0.223607 ns load 18.7745 fF | 310 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 316.1 | 0.981 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition ps | A2->Y slew 0.223607 ns load 18.7745 fF | 322.4 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 722.5 | 0.446 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition ps | A2->Y slew 0.223607 ns load 18.7745 fF | 234.8 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 284.6 | 0.825 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_power fJ | A2->Y slew 0.223607 ns load 18.7745 fF | 84.48 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 38.8 | 2.177 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_power fJ | A2->Y slew 0.223607 ns load 18.7745 fF | -27.93 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -25.31 | 1.103 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise ps | B1->Y slew 0.223607 ns load 18.7745 fF | 467.6 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 771 | 0.606 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall ps | B1->Y slew 0.223607 ns load 18.7745 fF | 274.5 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 412.5 | 0.665 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition ps | B1->Y slew 0.223607 ns load 18.7745 fF | 415.2 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 512 | 0.811 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition ps | B1->Y slew 0.223607 ns load 18.7745 fF | 199.6 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 157.2 | 1.269 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_power fJ | B1->Y slew 0.223607 ns load 18.7745 fF | 69.07 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 51.08 | 1.352 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_power fJ | B1->Y slew 0.223607 ns load 18.7745 fF | -27.67 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -12.94 | 2.138 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise ps | B2->Y slew 0.223607 ns load 18.7745 fF | 422.6 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 750 | 0.563 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall ps | B2->Y slew 0.223607 ns load 18.7745 fF | 245.5 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 391 | 0.628 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition ps | B2->Y slew 0.223607 ns load 18.7745 fF | 414.2 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 512 | 0.809 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition ps | B2->Y slew 0.223607 ns load 18.7745 fF | 176.3 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 157.1 | 1.122 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_power fJ | B2->Y slew 0.223607 ns load 18.7745 fF | 58.41 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 48.06 | 1.215 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_power fJ | B2->Y slew 0.223607 ns load 18.7745 fF | -27.17 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -12.93 | 2.101 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise ps | C1->Y slew 0.223607 ns load 18.7745 fF | 317.5 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 628.5 | 0.505 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall ps | C1->Y slew 0.223607 ns load 18.7745 fF | 222.4 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 376.9 | 0.590 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition ps | C1->Y slew 0.223607 ns load 18.7745 fF | 281.1 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 511.9 | 0.549 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition ps | C1->Y slew 0.223607 ns load 18.7745 fF | 178.5 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 157.1 | 1.136 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_power fJ | C1->Y slew 0.223607 ns load 18.7745 fF | 47.08 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 44.41 | 1.060 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_power fJ | C1->Y slew 0.223607 ns load 18.7745 fF | -26.33 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -13.06 | 2.016 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | A1 capacitance fF | charge on its own ramp | 5.197 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.502 | 2.077 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | A2 capacitance fF | charge on its own ramp | 5.444 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.317 | 2.350 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | B1 capacitance fF | charge on its own ramp | 5.34 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.392 | 2.233 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | B2 capacitance fF | charge on its own ramp | 5.241 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.581 | 2.031 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | C1 capacitance fF | charge on its own ramp | 4.128 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.374 | 1.739 |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise ps | A->Y slew 0.223607 ns load 18.7745 fF | 238.2 | sky130_fd_sc_hd__inv_2 | 236.7 | 1.006 |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall ps | A->Y slew 0.223607 ns load 18.7745 fF | 155.5 | sky130_fd_sc_hd__inv_2 | 154.1 | 1.009 |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition ps | A->Y slew 0.223607 ns load 18.7745 fF | 169 | sky130_fd_sc_hd__inv_2 | 166.9 | 1.013 |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition ps | A->Y slew 0.223607 ns load 18.7745 fF | 99.15 | sky130_fd_sc_hd__inv_2 | 98.17 | 1.010 |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_power fJ | A->Y slew 0.223607 ns load 18.7745 fF | 35.62 | sky130_fd_sc_hd__inv_2 | 35.25 | 1.011 |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_power fJ | A->Y slew 0.223607 ns load 18.7745 fF | -26.77 | sky130_fd_sc_hd__inv_2 | -26.61 | 1.006 |
| kontakt_sc__inv_2 | ss_100C_1v60 | A capacitance fF | charge on its own ramp | 4.885 | sky130_fd_sc_hd__inv_2 | 4.428 | 1.103 |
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
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise ps | A1->Y slew 0.122474 ns load 14.7304 fF | 187.9 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 302.8 | 0.621 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall ps | A1->Y slew 0.122474 ns load 14.7304 fF | 114.6 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 117.5 | 0.975 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition ps | A1->Y slew 0.122474 ns load 14.7304 fF | 157.9 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 322.6 | 0.490 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition ps | A1->Y slew 0.122474 ns load 14.7304 fF | 92.65 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 103.7 | 0.894 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_power fJ | A1->Y slew 0.122474 ns load 14.7304 fF | 105.5 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 45.78 | 2.303 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_power fJ | A1->Y slew 0.122474 ns load 14.7304 fF | -34.17 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -30.04 | 1.138 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise ps | A2->Y slew 0.122474 ns load 14.7304 fF | 202.8 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 329.2 | 0.616 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall ps | A2->Y slew 0.122474 ns load 14.7304 fF | 118.1 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 116.2 | 1.017 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition ps | A2->Y slew 0.122474 ns load 14.7304 fF | 171.3 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 353.4 | 0.485 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition ps | A2->Y slew 0.122474 ns load 14.7304 fF | 92.48 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 101.7 | 0.910 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_power fJ | A2->Y slew 0.122474 ns load 14.7304 fF | 114.6 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 48.78 | 2.349 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_power fJ | A2->Y slew 0.122474 ns load 14.7304 fF | -34.06 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -30 | 1.135 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise ps | B1->Y slew 0.122474 ns load 14.7304 fF | 227 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 371.2 | 0.611 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall ps | B1->Y slew 0.122474 ns load 14.7304 fF | 104.9 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 177.7 | 0.590 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition ps | B1->Y slew 0.122474 ns load 14.7304 fF | 210.9 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 250.7 | 0.841 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition ps | B1->Y slew 0.122474 ns load 14.7304 fF | 77.84 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 64.32 | 1.210 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_power fJ | B1->Y slew 0.122474 ns load 14.7304 fF | 91.48 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 66.38 | 1.378 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_power fJ | B1->Y slew 0.122474 ns load 14.7304 fF | -33.63 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -12.08 | 2.785 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise ps | B2->Y slew 0.122474 ns load 14.7304 fF | 201.3 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 359.2 | 0.560 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall ps | B2->Y slew 0.122474 ns load 14.7304 fF | 92.89 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 167.3 | 0.555 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition ps | B2->Y slew 0.122474 ns load 14.7304 fF | 209.1 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 250.7 | 0.834 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition ps | B2->Y slew 0.122474 ns load 14.7304 fF | 67.7 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 64.26 | 1.053 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_power fJ | B2->Y slew 0.122474 ns load 14.7304 fF | 76.03 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 62.12 | 1.224 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_power fJ | B2->Y slew 0.122474 ns load 14.7304 fF | -32.83 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -12.02 | 2.732 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise ps | C1->Y slew 0.122474 ns load 14.7304 fF | 155.9 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 300.3 | 0.519 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall ps | C1->Y slew 0.122474 ns load 14.7304 fF | 85.6 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 160.2 | 0.534 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition ps | C1->Y slew 0.122474 ns load 14.7304 fF | 146.8 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 250.6 | 0.586 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition ps | C1->Y slew 0.122474 ns load 14.7304 fF | 73.8 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 64.28 | 1.148 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_power fJ | C1->Y slew 0.122474 ns load 14.7304 fF | 59.7 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 56.96 | 1.048 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_power fJ | C1->Y slew 0.122474 ns load 14.7304 fF | -31.49 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | -12.14 | 2.594 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | A1 capacitance fF | charge on its own ramp | 5.393 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.592 | 2.081 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | A2 capacitance fF | charge on its own ramp | 5.621 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.383 | 2.358 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | B1 capacitance fF | charge on its own ramp | 5.493 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.488 | 2.208 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | B2 capacitance fF | charge on its own ramp | 5.431 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.674 | 2.031 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | C1 capacitance fF | charge on its own ramp | 4.386 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 2.487 | 1.764 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise ps | A->Y slew 0.122474 ns load 14.7304 fF | 118.4 | sky130_fd_sc_hd__inv_2 | 116.9 | 1.013 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall ps | A->Y slew 0.122474 ns load 14.7304 fF | 56.92 | sky130_fd_sc_hd__inv_2 | 56.66 | 1.005 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition ps | A->Y slew 0.122474 ns load 14.7304 fF | 95.17 | sky130_fd_sc_hd__inv_2 | 92.29 | 1.031 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition ps | A->Y slew 0.122474 ns load 14.7304 fF | 49.96 | sky130_fd_sc_hd__inv_2 | 49.48 | 1.010 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_power fJ | A->Y slew 0.122474 ns load 14.7304 fF | 44.31 | sky130_fd_sc_hd__inv_2 | 43.78 | 1.012 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_power fJ | A->Y slew 0.122474 ns load 14.7304 fF | -32.23 | sky130_fd_sc_hd__inv_2 | -32.02 | 1.007 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | A capacitance fF | charge on its own ramp | 5.208 | sky130_fd_sc_hd__inv_2 | 4.741 | 1.099 |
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
