# Ours beside the kit's cell on the same bench

Written by `python3 -m signoff.verify report reports/` (signoff/verify.py): each of our cells with timing arcs and the kit's cell of the same function (cut from the kit GDS, extracted the same way), simulated on the independent bench in the same run, at the middle point of our Liberty's tables. Internal energy per output edge, the load's 1/2 C Vdd^2 taken off.

| cell | corner | figure | point | ours | kit cell | kit | ours / kit |
|---|---|---|---|---|---|---|---|
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise ps | A->Y slew 0.122474 ns load 12.873 fF | 125.5 | sky130_fd_sc_hd__inv_2 | 124.6 | 1.007 |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall ps | A->Y slew 0.122474 ns load 12.873 fF | 74.19 | sky130_fd_sc_hd__inv_2 | 73.63 | 1.008 |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition ps | A->Y slew 0.122474 ns load 12.873 fF | 91.82 | sky130_fd_sc_hd__inv_2 | 90.5 | 1.014 |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition ps | A->Y slew 0.122474 ns load 12.873 fF | 52.67 | sky130_fd_sc_hd__inv_2 | 52.16 | 1.010 |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_power fJ | A->Y slew 0.122474 ns load 12.873 fF | 35.09 | sky130_fd_sc_hd__inv_2 | 34.62 | 1.013 |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_power fJ | A->Y slew 0.122474 ns load 12.873 fF | -24.45 | sky130_fd_sc_hd__inv_2 | -24.25 | 1.008 |
| kontakt_sc__inv_2 | tt_025C_1v80 | A capacitance fF | charge on its own ramp | 5.038 | sky130_fd_sc_hd__inv_2 | 4.574 | 1.101 |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise ps | A->Y slew 0.223607 ns load 18.7745 fF | 238.2 | sky130_fd_sc_hd__inv_2 | 236.7 | 1.006 |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall ps | A->Y slew 0.223607 ns load 18.7745 fF | 155.5 | sky130_fd_sc_hd__inv_2 | 154.1 | 1.009 |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition ps | A->Y slew 0.223607 ns load 18.7745 fF | 169 | sky130_fd_sc_hd__inv_2 | 166.9 | 1.013 |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition ps | A->Y slew 0.223607 ns load 18.7745 fF | 99.14 | sky130_fd_sc_hd__inv_2 | 98.15 | 1.010 |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_power fJ | A->Y slew 0.223607 ns load 18.7745 fF | 35.62 | sky130_fd_sc_hd__inv_2 | 35.25 | 1.011 |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_power fJ | A->Y slew 0.223607 ns load 18.7745 fF | -26.77 | sky130_fd_sc_hd__inv_2 | -26.61 | 1.006 |
| kontakt_sc__inv_2 | ss_100C_1v60 | A capacitance fF | charge on its own ramp | 4.886 | sky130_fd_sc_hd__inv_2 | 4.428 | 1.103 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise ps | A->Y slew 0.122474 ns load 14.7304 fF | 118.4 | sky130_fd_sc_hd__inv_2 | 116.9 | 1.013 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall ps | A->Y slew 0.122474 ns load 14.7304 fF | 56.92 | sky130_fd_sc_hd__inv_2 | 56.67 | 1.005 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition ps | A->Y slew 0.122474 ns load 14.7304 fF | 95.16 | sky130_fd_sc_hd__inv_2 | 92.28 | 1.031 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition ps | A->Y slew 0.122474 ns load 14.7304 fF | 49.95 | sky130_fd_sc_hd__inv_2 | 49.46 | 1.010 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_power fJ | A->Y slew 0.122474 ns load 14.7304 fF | 44.31 | sky130_fd_sc_hd__inv_2 | 43.78 | 1.012 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_power fJ | A->Y slew 0.122474 ns load 14.7304 fF | -32.23 | sky130_fd_sc_hd__inv_2 | -32.02 | 1.007 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | A capacitance fF | charge on its own ramp | 5.208 | sky130_fd_sc_hd__inv_2 | 4.741 | 1.099 |
