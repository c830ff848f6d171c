# kontakt_sc__a2o21oi_1

kontakt_sc__a2o21oi_1: Y = !(A1.A2 + C1.(B1 + B2)), the notes' figure 2.5 (their A, B, C, D, E are A1, A2, C1, B1, B2), the library's spare AOI; 16 sites (7.36 x 2.72).

Layout `cells/aoi/kontakt_sc__a2o21oi_1.py`, schematic `kontakt_sc__a2o21oi_1.spice`, LEF `kontakt_sc__a2o21oi_1.lef`, Verilog `kontakt_sc__a2o21oi_1.v`, Liberty `lib/kontakt_sc__<corner>.lib`.

## Footprint

| | kontakt_sc__a2o21oi_1 | sky130_fd_sc_hd__o21a_1 + sky130_fd_sc_hd__a21oi_1 |
|---|---|---|
| size um | 7.36 x 2.72 (16 site(s)) | 4.60 x 2.72 (10 site(s)) |
| area um2 | 20.0192 | 12.5120 |

## Pins

| pin | direction | use |
|---|---|---|
| A1 | input | signal |
| A2 | input | signal |
| B1 | input | signal |
| B2 | input | signal |
| C1 | input | signal |
| VGND | inout | ground |
| VNB | inout | ground |
| VPB | inout | power |
| VPWR | inout | power |
| Y | output | signal |

## tt_025C_1v80 (tt, 25 C, 1.8 V)

At input slew 0.122474 ns, load 12.873 fF (the kit's table point [3][3]).

| figure | kontakt_sc__a2o21oi_1 | sky130_fd_sc_hd__o21a_1 + sky130_fd_sc_hd__a21oi_1 | ratio |
|---|---|---|---|
| area um2 | 20.02 | no single kit cell: see the same bench below | |
| leakage nW | 0.005183 | no single kit cell: see the same bench below | |
| A1 capacitance fF | 5.268 | no single kit cell: see the same bench below | |
| A2 capacitance fF | 5.517 | no single kit cell: see the same bench below | |
| B1 capacitance fF | 5.404 | no single kit cell: see the same bench below | |
| B2 capacitance fF | 5.317 | no single kit cell: see the same bench below | |
| C1 capacitance fF | 4.221 | no single kit cell: see the same bench below | |
| A1 cell_fall ps | 150.9 | no single kit cell: see the same bench below | |
| A1 cell_rise ps | 215.1 | no single kit cell: see the same bench below | |
| A1 fall_transition ps | 120.1 | no single kit cell: see the same bench below | |
| A1 rise_transition ps | 173.7 | no single kit cell: see the same bench below | |
| A1 fall_power fJ | -25.95 | no single kit cell: see the same bench below | |
| A1 rise_power fJ | 88.14 | no single kit cell: see the same bench below | |
| A2 cell_fall ps | 159.7 | no single kit cell: see the same bench below | |
| A2 cell_rise ps | 233.1 | no single kit cell: see the same bench below | |
| A2 fall_transition ps | 123.3 | no single kit cell: see the same bench below | |
| A2 rise_transition ps | 189.8 | no single kit cell: see the same bench below | |
| A2 fall_power fJ | -25.85 | no single kit cell: see the same bench below | |
| A2 rise_power fJ | 95.97 | no single kit cell: see the same bench below | |
| B1 cell_fall ps | 139.5 | no single kit cell: see the same bench below | |
| B1 cell_rise ps | 263.7 | no single kit cell: see the same bench below | |
| B1 fall_transition ps | 100.8 | no single kit cell: see the same bench below | |
| B1 rise_transition ps | 237.9 | no single kit cell: see the same bench below | |
| B1 fall_power fJ | -25.51 | no single kit cell: see the same bench below | |
| B1 rise_power fJ | 76.49 | no single kit cell: see the same bench below | |
| B2 cell_fall ps | 122.1 | no single kit cell: see the same bench below | |
| B2 cell_rise ps | 232.1 | no single kit cell: see the same bench below | |
| B2 fall_transition ps | 85.69 | no single kit cell: see the same bench below | |
| B2 rise_transition ps | 236.3 | no single kit cell: see the same bench below | |
| B2 fall_power fJ | -24.91 | no single kit cell: see the same bench below | |
| B2 rise_power fJ | 63.17 | no single kit cell: see the same bench below | |
| C1 cell_fall ps | 108.8 | no single kit cell: see the same bench below | |
| C1 cell_rise ps | 171.1 | no single kit cell: see the same bench below | |
| C1 fall_transition ps | 88.38 | no single kit cell: see the same bench below | |
| C1 rise_transition ps | 156.2 | no single kit cell: see the same bench below | |
| C1 fall_power fJ | -23.81 | no single kit cell: see the same bench below | |
| C1 rise_power fJ | 48.95 | no single kit cell: see the same bench below | |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__a2o21oi_1 simulated | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 simulated | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 kit Liberty |
|---|---|---|---|
| tt_025C_1v80 | 0.005183 | 0.004798 | 0.003718 |

## ss_100C_1v60 (ss, 100 C, 1.6 V)

At input slew 0.223607 ns, load 18.7745 fF (the kit's table point [3][3]).

| figure | kontakt_sc__a2o21oi_1 | sky130_fd_sc_hd__o21a_1 + sky130_fd_sc_hd__a21oi_1 | ratio |
|---|---|---|---|
| area um2 | 20.02 | no single kit cell: see the same bench below | |
| leakage nW | 0.0187 | no single kit cell: see the same bench below | |
| A1 capacitance fF | 5.195 | no single kit cell: see the same bench below | |
| A2 capacitance fF | 5.442 | no single kit cell: see the same bench below | |
| B1 capacitance fF | 5.338 | no single kit cell: see the same bench below | |
| B2 capacitance fF | 5.239 | no single kit cell: see the same bench below | |
| C1 capacitance fF | 4.126 | no single kit cell: see the same bench below | |
| A1 cell_fall ps | 295.3 | no single kit cell: see the same bench below | |
| A1 cell_rise ps | 382.3 | no single kit cell: see the same bench below | |
| A1 fall_transition ps | 231 | no single kit cell: see the same bench below | |
| A1 rise_transition ps | 300.3 | no single kit cell: see the same bench below | |
| A1 fall_power fJ | -28.01 | no single kit cell: see the same bench below | |
| A1 rise_power fJ | 78.28 | no single kit cell: see the same bench below | |
| A2 cell_fall ps | 310 | no single kit cell: see the same bench below | |
| A2 cell_rise ps | 408.2 | no single kit cell: see the same bench below | |
| A2 fall_transition ps | 234.8 | no single kit cell: see the same bench below | |
| A2 rise_transition ps | 322.4 | no single kit cell: see the same bench below | |
| A2 fall_power fJ | -27.93 | no single kit cell: see the same bench below | |
| A2 rise_power fJ | 84.48 | no single kit cell: see the same bench below | |
| B1 cell_fall ps | 274.5 | no single kit cell: see the same bench below | |
| B1 cell_rise ps | 467.6 | no single kit cell: see the same bench below | |
| B1 fall_transition ps | 199.6 | no single kit cell: see the same bench below | |
| B1 rise_transition ps | 415.2 | no single kit cell: see the same bench below | |
| B1 fall_power fJ | -27.67 | no single kit cell: see the same bench below | |
| B1 rise_power fJ | 69.07 | no single kit cell: see the same bench below | |
| B2 cell_fall ps | 245.5 | no single kit cell: see the same bench below | |
| B2 cell_rise ps | 422.6 | no single kit cell: see the same bench below | |
| B2 fall_transition ps | 176.3 | no single kit cell: see the same bench below | |
| B2 rise_transition ps | 414.2 | no single kit cell: see the same bench below | |
| B2 fall_power fJ | -27.17 | no single kit cell: see the same bench below | |
| B2 rise_power fJ | 58.41 | no single kit cell: see the same bench below | |
| C1 cell_fall ps | 222.4 | no single kit cell: see the same bench below | |
| C1 cell_rise ps | 317.5 | no single kit cell: see the same bench below | |
| C1 fall_transition ps | 178.5 | no single kit cell: see the same bench below | |
| C1 rise_transition ps | 281.1 | no single kit cell: see the same bench below | |
| C1 fall_power fJ | -26.33 | no single kit cell: see the same bench below | |
| C1 rise_power fJ | 47.08 | no single kit cell: see the same bench below | |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__a2o21oi_1 simulated | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 simulated | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 kit Liberty |
|---|---|---|---|
| ss_100C_1v60 | 0.0187 | 0.01788 | 5.014 |

## ff_n40C_1v95 (ff, -40 C, 1.95 V)

At input slew 0.122474 ns, load 14.7304 fF (the kit's table point [3][3]).

| figure | kontakt_sc__a2o21oi_1 | sky130_fd_sc_hd__o21a_1 + sky130_fd_sc_hd__a21oi_1 | ratio |
|---|---|---|---|
| area um2 | 20.02 | no single kit cell: see the same bench below | |
| leakage nW | 0.01747 | no single kit cell: see the same bench below | |
| A1 capacitance fF | 5.391 | no single kit cell: see the same bench below | |
| A2 capacitance fF | 5.619 | no single kit cell: see the same bench below | |
| B1 capacitance fF | 5.491 | no single kit cell: see the same bench below | |
| B2 capacitance fF | 5.43 | no single kit cell: see the same bench below | |
| C1 capacitance fF | 4.385 | no single kit cell: see the same bench below | |
| A1 cell_fall ps | 114.6 | no single kit cell: see the same bench below | |
| A1 cell_rise ps | 187.9 | no single kit cell: see the same bench below | |
| A1 fall_transition ps | 92.69 | no single kit cell: see the same bench below | |
| A1 rise_transition ps | 158 | no single kit cell: see the same bench below | |
| A1 fall_power fJ | -34.16 | no single kit cell: see the same bench below | |
| A1 rise_power fJ | 105.5 | no single kit cell: see the same bench below | |
| A2 cell_fall ps | 118.1 | no single kit cell: see the same bench below | |
| A2 cell_rise ps | 202.8 | no single kit cell: see the same bench below | |
| A2 fall_transition ps | 92.52 | no single kit cell: see the same bench below | |
| A2 rise_transition ps | 171.3 | no single kit cell: see the same bench below | |
| A2 fall_power fJ | -34.05 | no single kit cell: see the same bench below | |
| A2 rise_power fJ | 114.6 | no single kit cell: see the same bench below | |
| B1 cell_fall ps | 104.9 | no single kit cell: see the same bench below | |
| B1 cell_rise ps | 227 | no single kit cell: see the same bench below | |
| B1 fall_transition ps | 77.87 | no single kit cell: see the same bench below | |
| B1 rise_transition ps | 210.9 | no single kit cell: see the same bench below | |
| B1 fall_power fJ | -33.63 | no single kit cell: see the same bench below | |
| B1 rise_power fJ | 91.47 | no single kit cell: see the same bench below | |
| B2 cell_fall ps | 92.89 | no single kit cell: see the same bench below | |
| B2 cell_rise ps | 201.3 | no single kit cell: see the same bench below | |
| B2 fall_transition ps | 67.74 | no single kit cell: see the same bench below | |
| B2 rise_transition ps | 209.1 | no single kit cell: see the same bench below | |
| B2 fall_power fJ | -32.83 | no single kit cell: see the same bench below | |
| B2 rise_power fJ | 76.03 | no single kit cell: see the same bench below | |
| C1 cell_fall ps | 85.59 | no single kit cell: see the same bench below | |
| C1 cell_rise ps | 155.9 | no single kit cell: see the same bench below | |
| C1 fall_transition ps | 73.86 | no single kit cell: see the same bench below | |
| C1 rise_transition ps | 146.8 | no single kit cell: see the same bench below | |
| C1 fall_power fJ | -31.49 | no single kit cell: see the same bench below | |
| C1 rise_power fJ | 59.7 | no single kit cell: see the same bench below | |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__a2o21oi_1 simulated | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 simulated | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 kit Liberty |
|---|---|---|---|
| ff_n40C_1v95 | 0.01747 | 0.01547 | 0.01032 |

## Ours beside the kit's cell on the same bench

From `reports/same_bench.md`.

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

## Pictures

![Layout](kontakt_sc__a2o21oi_1.layout.png)

Figures of ours come from our own ngspice characterization of the Magic R+C extracted layout (combined model library); the kit's from its published Liberty.
