# Independent verification of the committed Liberty

Written by `python3 -m signoff.verify report reports/` (signoff/verify.py): a second ngspice bench that shares only the Magic R+C extracted netlist and the kit's model library with the characterizer; PWL stimulus, `meas` in the deck; the Liberty read with liberty-parser. Leakage DC options: gmin=1e-30, abstol=1e-30, reltol=1e-06 (each input vector of one copy solved on the ladder gmin = abstol = 1e-12, 1e-13, 1e-14, 1e-15, 1e-16, 1e-17, 1e-18, 1e-19, 1e-20, 1e-21, 1e-24, 1e-27 and these, at most 1000 Newton iterations an operating point, one session a cell and corner); transient reltol 0.0001, every table point its own transient of one copy (one session a cell), largest step 1/20 of (the fastest input ramp + 1000 Ohm x the load).

DC on the netlist's DC form (parasitic resistors shorted, capacitors open); every vector's figures read at the least gmin whose Newton solution agrees within 2% with the one at the next larger gmin (else `not resolved`, a failing row).

Tolerances: delays and transitions 2% or 1 ps (whichever larger), pin capacitance 5%, internal power 5%, leakage 10% (a published 0 must simulate below 1e-06 nW); ratio = Liberty / simulated.

Result: 963 of 963 checks pass, 0 fail.

## Worst ratio per figure kind

| figure | worst ratio |
|---|---|
| capacitance | 0.9995 |
| cell_fall | 0.9904 |
| cell_leakage_power | 0.0000 |
| cell_rise | 0.9998 |
| fall_capacitance | 0.9992 |
| fall_power | 0.9999 |
| fall_transition | 1.0052 |
| leakage_power | 1.0747 |
| rise_capacitance | 0.9996 |
| rise_power | 0.9999 |
| rise_transition | 1.0007 |

## Leakage, ours beside the kit's cell of the same function

Both simulated on this bench in the same DC pass, one deck a cell with the same options (the kit cell cut out of the kit GDS and extracted the same way); mean over the input states. Where the kit has no single cell of the function, its KIT_COMPOSITION (kit cells joined by +, wired as declared, one circuit); its kit Liberty figure is the mean over our input vectors of the sum of its cells' stated `when` states.

| cell | corner | ours simulated nW | kit cell | kit simulated nW | kit Liberty nW |
|---|---|---|---|---|---|
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | 0.005183 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 0.004798 | 0.003718 |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | 0.0187 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 0.01788 | 5.014 |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | 0.01747 | sky130_fd_sc_hd__o21a_1+sky130_fd_sc_hd__a21oi_1 | 0.01547 | 0.01032 |
| kontakt_sc__decap_12 | tt_025C_1v80 | -1.093e-08 | sky130_fd_sc_hd__decap_12 | 1.561e-09 | 0.00324 |
| kontakt_sc__decap_12 | ss_100C_1v60 | 2.082e-08 | sky130_fd_sc_hd__decap_12 | 2.22e-08 | 0.003755 |
| kontakt_sc__decap_12 | ff_n40C_1v95 | 4.059e-08 | sky130_fd_sc_hd__decap_12 | 4.059e-08 | 0.003802 |
| kontakt_sc__decap_3 | tt_025C_1v80 | -2.498e-08 | sky130_fd_sc_hd__decap_3 | 3.747e-08 | 0.00324 |
| kontakt_sc__decap_3 | ss_100C_1v60 | 1.18e-08 | sky130_fd_sc_hd__decap_3 | 2.22e-08 | 0.003033 |
| kontakt_sc__decap_3 | ff_n40C_1v95 | 4.059e-08 | sky130_fd_sc_hd__decap_3 | 3.89e-08 | 0.003802 |
| kontakt_sc__decap_4 | tt_025C_1v80 | -1.249e-08 | sky130_fd_sc_hd__decap_4 | 3.903e-08 | 0.00324 |
| kontakt_sc__decap_4 | ss_100C_1v60 | 2.359e-08 | sky130_fd_sc_hd__decap_4 | 2.082e-08 | 0.003113 |
| kontakt_sc__decap_4 | ff_n40C_1v95 | 4.059e-08 | sky130_fd_sc_hd__decap_4 | 3.89e-08 | 0.003802 |
| kontakt_sc__decap_8 | tt_025C_1v80 | -1.405e-08 | sky130_fd_sc_hd__decap_8 | -1.561e-09 | 0.00324 |
| kontakt_sc__decap_8 | ss_100C_1v60 | 2.22e-08 | sky130_fd_sc_hd__decap_8 | 0 | 0.003434 |
| kontakt_sc__decap_8 | ff_n40C_1v95 | 3.721e-08 | sky130_fd_sc_hd__decap_8 | 2.368e-08 | 0.003802 |
| kontakt_sc__fill_1 | tt_025C_1v80 | 0 | sky130_fd_sc_hd__fill_1 | 0 | not in the kit Liberty |
| kontakt_sc__fill_1 | ss_100C_1v60 | 0 | sky130_fd_sc_hd__fill_1 | 0 | not in the kit Liberty |
| kontakt_sc__fill_1 | ff_n40C_1v95 | 0 | sky130_fd_sc_hd__fill_1 | 0 | not in the kit Liberty |
| kontakt_sc__fill_2 | tt_025C_1v80 | 0 | sky130_fd_sc_hd__fill_2 | 0 | not in the kit Liberty |
| kontakt_sc__fill_2 | ss_100C_1v60 | 0 | sky130_fd_sc_hd__fill_2 | 0 | not in the kit Liberty |
| kontakt_sc__fill_2 | ff_n40C_1v95 | 0 | sky130_fd_sc_hd__fill_2 | 0 | not in the kit Liberty |
| kontakt_sc__inv_2 | tt_025C_1v80 | 0.002899 | sky130_fd_sc_hd__inv_2 | 0.002911 | 0.004248 |
| kontakt_sc__inv_2 | ss_100C_1v60 | 0.006875 | sky130_fd_sc_hd__inv_2 | 0.006786 | 4.574 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | 0.009777 | sky130_fd_sc_hd__inv_2 | 0.00945 | 0.006236 |
| kontakt_sc__nand2_1 | tt_025C_1v80 | 0.003366 | sky130_fd_sc_hd__nand2_1 | 0.001448 | 0.002118 |
| kontakt_sc__nand2_1 | ss_100C_1v60 | 0.009538 | sky130_fd_sc_hd__nand2_1 | 0.004987 | 2.268 |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | 0.006732 | sky130_fd_sc_hd__nand2_1 | 0.004725 | 0.003121 |
| kontakt_sc__nor2_1 | tt_025C_1v80 | 0.00286 | sky130_fd_sc_hd__nor2_1 | 0.001485 | 0.00197 |
| kontakt_sc__nor2_1 | ss_100C_1v60 | 0.006794 | sky130_fd_sc_hd__nor2_1 | 0.005435 | 2.117 |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | 0.009895 | sky130_fd_sc_hd__nor2_1 | 0.004782 | 0.003254 |
| kontakt_sc__tap_1 | tt_025C_1v80 | 2.352e-08 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 2.352e-08 | not in the kit Liberty |
| kontakt_sc__tap_1 | ss_100C_1v60 | 0.0005666 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 0.0005666 | not in the kit Liberty |
| kontakt_sc__tap_1 | ff_n40C_1v95 | 2.949e-14 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 2.949e-14 | not in the kit Liberty |
| kontakt_sc__tiehi_1 | tt_025C_1v80 | 0.002702 | sky130_fd_sc_hd__conb_1 | 0 | 0.00324 |
| kontakt_sc__tiehi_1 | ss_100C_1v60 | 0.003848 | sky130_fd_sc_hd__conb_1 | 0 | 0.003033 |
| kontakt_sc__tiehi_1 | ff_n40C_1v95 | 0.009772 | sky130_fd_sc_hd__conb_1 | 0 | 0.003802 |
| kontakt_sc__tielo_1 | tt_025C_1v80 | 0.0001984 | sky130_fd_sc_hd__conb_1 | 0 | 0.00324 |
| kontakt_sc__tielo_1 | ss_100C_1v60 | 0.006625 | sky130_fd_sc_hd__conb_1 | 0 | 0.003033 |
| kontakt_sc__tielo_1 | ff_n40C_1v95 | 5.735e-06 | sky130_fd_sc_hd__conb_1 | 0 | 0.003802 |

Well taps: the n-well/substrate junction added from the layout (`sky130_fd_pr__model__parasitic__diode_pd2nw` of the combined model library, anode VGND, cathode VPWR):

- kontakt_sc__tap_1: nwell area 1.3482 um2, perimeter 4.890 um
- sky130_fd_sc_hd__tapvpwrvgnd_1: nwell area 1.3482 um2, perimeter 4.890 um

## Every checked figure

| cell | corner | figure | point | Liberty | simulated | ratio | tolerance | result |
|---|---|---|---|---|---|---|---|---|
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | function Y | DC vectors | (!((A1&A2) | ((B1|B2)&C1))) | 00000->1, 00001->1, 00010->1, 00011->0, 00100->1, 00101->0, 00110->1, 00111->0, 01000->1, 01001->1, 01010->1, 01011->0, 01100->1, 01101->0, 01110->1, 01111->0, 10000->1, 10001->1, 10010->1, 10011->0, 10100->1, 10101->0, 10110->1, 10111->0, 11000->0, 11001->0, 11010->0, 11011->0, 11100->0, 11101->0, 11110->0, 11111->0 |  | equal | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | timing_sense A1->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise A1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0930594 | 0.0930622 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise A1->Y | [0][6] 0.01 ns, 0.331431 pF | 1.91901 | 1.91901 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise A1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.447882 | 0.447879 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise A1->Y | [6][6] 1.5 ns, 0.331431 pF | 2.49767 | 2.49769 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise A1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.215076 | 0.215077 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall A1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0676922 | 0.0676938 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall A1->Y | [0][6] 0.01 ns, 0.331431 pF | 1.09408 | 1.09388 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall A1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.287502 | 0.287589 | 0.9997 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall A1->Y | [6][6] 1.5 ns, 0.331431 pF | 1.6223 | 1.62234 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall A1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.150875 | 0.150881 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition A1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0817483 | 0.0817488 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition A1->Y | [0][6] 0.01 ns, 0.331431 pF | 2.54292 | 2.5428 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition A1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.25013 | 0.250081 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition A1->Y | [6][6] 1.5 ns, 0.331431 pF | 2.54289 | 2.54279 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition A1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.173659 | 0.173653 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition A1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0675778 | 0.0675733 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition A1->Y | [0][6] 0.01 ns, 0.331431 pF | 1.44316 | 1.44294 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition A1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.234103 | 0.234059 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition A1->Y | [6][6] 1.5 ns, 0.331431 pF | 1.479 | 1.47846 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition A1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.120062 | 0.120049 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_power A1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0881426 | 0.0881442 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_power A1->Y | [3][3] 0.122474 ns, 0.012873 pF | -0.0259514 | -0.0259513 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | timing_sense A2->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise A2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.110154 | 0.110158 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise A2->Y | [0][6] 0.01 ns, 0.331431 pF | 1.92783 | 1.9279 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise A2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.504826 | 0.504864 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise A2->Y | [6][6] 1.5 ns, 0.331431 pF | 2.50917 | 2.50918 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise A2->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.233071 | 0.233075 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall A2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0797825 | 0.0797815 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall A2->Y | [0][6] 0.01 ns, 0.331431 pF | 1.10797 | 1.10783 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall A2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.287577 | 0.287664 | 0.9997 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall A2->Y | [6][6] 1.5 ns, 0.331431 pF | 1.54848 | 1.54846 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall A2->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.159661 | 0.159662 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition A2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0978186 | 0.0978183 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition A2->Y | [0][6] 0.01 ns, 0.331431 pF | 2.54618 | 2.54604 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition A2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.256927 | 0.256889 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition A2->Y | [6][6] 1.5 ns, 0.331431 pF | 2.54621 | 2.54604 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition A2->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.189815 | 0.189805 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition A2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0702801 | 0.0702797 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition A2->Y | [0][6] 0.01 ns, 0.331431 pF | 1.44326 | 1.44298 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition A2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.201998 | 0.201905 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition A2->Y | [6][6] 1.5 ns, 0.331431 pF | 1.46717 | 1.46658 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition A2->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.123308 | 0.123301 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_power A2->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0959679 | 0.0959695 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_power A2->Y | [3][3] 0.122474 ns, 0.012873 pF | -0.0258478 | -0.0258504 | 0.9999 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | timing_sense B1->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise B1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.125981 | 0.125984 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise B1->Y | [0][6] 0.01 ns, 0.331431 pF | 2.49747 | 2.49761 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise B1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.517717 | 0.517764 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise B1->Y | [6][6] 1.5 ns, 0.331431 pF | 3.06098 | 3.061 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise B1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.263728 | 0.263733 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall B1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0620159 | 0.0620193 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall B1->Y | [0][6] 0.01 ns, 0.331431 pF | 1.0936 | 1.09348 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall B1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.204128 | 0.204144 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall B1->Y | [6][6] 1.5 ns, 0.331431 pF | 1.53101 | 1.53097 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall B1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.139468 | 0.139469 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition B1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.115377 | 0.115377 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition B1->Y | [0][6] 0.01 ns, 0.331431 pF | 3.34868 | 3.34855 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition B1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.26531 | 0.265219 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition B1->Y | [6][6] 1.5 ns, 0.331431 pF | 3.34872 | 3.34856 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition B1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.237883 | 0.237875 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition B1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.047815 | 0.0478107 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition B1->Y | [0][6] 0.01 ns, 0.331431 pF | 1.44485 | 1.44455 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition B1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.186012 | 0.185932 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition B1->Y | [6][6] 1.5 ns, 0.331431 pF | 1.46962 | 1.46904 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition B1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.100808 | 0.100788 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_power B1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0764876 | 0.0764888 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_power B1->Y | [3][3] 0.122474 ns, 0.012873 pF | -0.0255091 | -0.0255097 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | timing_sense B2->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise B2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0980443 | 0.0980474 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise B2->Y | [0][6] 0.01 ns, 0.331431 pF | 2.46624 | 2.46631 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise B2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.502095 | 0.502119 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise B2->Y | [6][6] 1.5 ns, 0.331431 pF | 3.07435 | 3.07445 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise B2->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.232077 | 0.232085 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall B2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0469713 | 0.0469738 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall B2->Y | [0][6] 0.01 ns, 0.331431 pF | 1.05495 | 1.05488 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall B2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.125429 | 0.125404 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall B2->Y | [6][6] 1.5 ns, 0.331431 pF | 1.4998 | 1.49975 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall B2->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.122149 | 0.122147 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition B2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.1129 | 0.112899 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition B2->Y | [0][6] 0.01 ns, 0.331431 pF | 3.34864 | 3.34856 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition B2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.28377 | 0.283648 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition B2->Y | [6][6] 1.5 ns, 0.331431 pF | 3.34864 | 3.34856 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition B2->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.236346 | 0.236341 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition B2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0323794 | 0.0323751 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition B2->Y | [0][6] 0.01 ns, 0.331431 pF | 1.40205 | 1.40197 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition B2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.178442 | 0.178379 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition B2->Y | [6][6] 1.5 ns, 0.331431 pF | 1.42953 | 1.42903 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition B2->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.085695 | 0.0856791 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_power B2->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0631706 | 0.0631706 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_power B2->Y | [3][3] 0.122474 ns, 0.012873 pF | -0.0249124 | -0.0249126 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | timing_sense C1->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise C1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0534869 | 0.0534887 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise C1->Y | [0][6] 0.01 ns, 0.331431 pF | 1.90142 | 1.90134 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise C1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.40027 | 0.400277 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise C1->Y | [6][6] 1.5 ns, 0.331431 pF | 2.57042 | 2.57051 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_rise C1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.171058 | 0.171062 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall C1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0316469 | 0.0316488 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall C1->Y | [0][6] 0.01 ns, 0.331431 pF | 1.03788 | 1.03775 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall C1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.0799064 | 0.0799185 | 0.9998 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall C1->Y | [6][6] 1.5 ns, 0.331431 pF | 1.56643 | 1.56649 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_fall C1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.108799 | 0.108797 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition C1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0576727 | 0.0576688 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition C1->Y | [0][6] 0.01 ns, 0.331431 pF | 2.66334 | 2.66319 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition C1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.245933 | 0.245868 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition C1->Y | [6][6] 1.5 ns, 0.331431 pF | 2.66337 | 2.6632 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_transition C1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.156154 | 0.156142 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition C1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0311871 | 0.0311882 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition C1->Y | [0][6] 0.01 ns, 0.331431 pF | 1.40223 | 1.40198 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition C1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.2039 | 0.203843 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition C1->Y | [6][6] 1.5 ns, 0.331431 pF | 1.44619 | 1.44591 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_transition C1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0883838 | 0.0883445 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_power C1->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0489528 | 0.0489537 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_power C1->Y | [3][3] 0.122474 ns, 0.012873 pF | -0.0238113 | -0.0238115 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | capacitance A1 | [3][3] | 0.00526781 | 0.00526871 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_capacitance A1 | [3][3] | 0.00529292 | 0.0052938 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_capacitance A1 | [3][3] | 0.00524271 | 0.00524362 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | capacitance A2 | [3][3] | 0.00551737 | 0.00551884 | 0.9997 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_capacitance A2 | [3][3] | 0.00571928 | 0.00572117 | 0.9997 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_capacitance A2 | [3][3] | 0.00531547 | 0.00531652 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | capacitance B1 | [3][3] | 0.00540379 | 0.00540473 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_capacitance B1 | [3][3] | 0.00567833 | 0.00567928 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_capacitance B1 | [3][3] | 0.00512924 | 0.00513018 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | capacitance B2 | [3][3] | 0.00531718 | 0.0053182 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_capacitance B2 | [3][3] | 0.00581106 | 0.00581217 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_capacitance B2 | [3][3] | 0.00482329 | 0.00482423 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | capacitance C1 | [3][3] | 0.00422058 | 0.00422147 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | rise_capacitance C1 | [3][3] | 0.00432757 | 0.00432853 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | fall_capacitance C1 | [3][3] | 0.00411359 | 0.00411442 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&!A2&!B1&!B2&!C1 | DC | 9.59669e-05 | 9.59669e-05 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&!A2&!B1&!B2&C1 | DC | 0.000632014 | 0.000632014 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&!A2&!B1&B2&!C1 | DC | 0.00043084 | 0.00043084 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&!A2&!B1&B2&C1 | DC | 0.0135061 | 0.0135061 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&!A2&B1&!B2&!C1 | DC | 0.00043084 | 0.00043084 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&!A2&B1&!B2&C1 | DC | 0.00577839 | 0.00577839 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&!A2&B1&B2&!C1 | DC | 0.000430824 | 0.000430795 | 1.0001 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&!A2&B1&B2&C1 | DC | 0.0134854 | 0.0134853 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&A2&!B1&!B2&!C1 | DC | 0.000457232 | 0.000457232 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&A2&!B1&!B2&C1 | DC | 0.000993227 | 0.000993227 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&A2&!B1&B2&!C1 | DC | 0.000792075 | 0.000792075 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&A2&!B1&B2&C1 | DC | 0.0135061 | 0.0135061 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&A2&B1&!B2&!C1 | DC | 0.000792063 | 0.000792063 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&A2&B1&!B2&C1 | DC | 0.00577839 | 0.00577839 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&A2&B1&B2&!C1 | DC | 0.000792086 | 0.000792073 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when !A1&A2&B1&B2&C1 | DC | 0.0134854 | 0.0134854 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&!A2&!B1&!B2&!C1 | DC | 0.000366386 | 0.000366386 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&!A2&!B1&!B2&C1 | DC | 0.000902354 | 0.000902354 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&!A2&!B1&B2&!C1 | DC | 0.00070122 | 0.00070122 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&!A2&!B1&B2&C1 | DC | 0.0135061 | 0.0135061 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&!A2&B1&!B2&!C1 | DC | 0.000701267 | 0.000701267 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&!A2&B1&!B2&C1 | DC | 0.00577839 | 0.00577839 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&!A2&B1&B2&!C1 | DC | 0.000701217 | 0.000701217 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&!A2&B1&B2&C1 | DC | 0.0134854 | 0.0134854 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&A2&!B1&!B2&!C1 | DC | 0.000653087 | 0.000653112 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&A2&!B1&!B2&C1 | DC | 0.00602197 | 0.00602197 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&A2&!B1&B2&!C1 | DC | 0.00887423 | 0.00887354 | 1.0001 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&A2&!B1&B2&C1 | DC | 0.0134734 | 0.0134734 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&A2&B1&!B2&!C1 | DC | 0.00117617 | 0.0011762 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&A2&B1&!B2&C1 | DC | 0.00575484 | 0.00575491 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&A2&B1&B2&!C1 | DC | 0.0088945 | 0.0088945 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | leakage_power when A1&A2&B1&B2&C1 | DC | 0.0134723 | 0.0134723 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | tt_025C_1v80 | cell_leakage_power | DC | 0.0051828 | 0.00518278 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__decap_12 | tt_025C_1v80 | cell_leakage_power | DC | 0 | -1.09288e-08 | -0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__decap_3 | tt_025C_1v80 | cell_leakage_power | DC | 0 | -2.498e-08 | -0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__decap_4 | tt_025C_1v80 | cell_leakage_power | DC | 0 | -1.249e-08 | -0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__decap_8 | tt_025C_1v80 | cell_leakage_power | DC | 0 | -1.40513e-08 | -0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__fill_1 | tt_025C_1v80 | cell_leakage_power | DC | 0 | 0 |  | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__fill_2 | tt_025C_1v80 | cell_leakage_power | DC | 0 | 0 |  | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | function Y | DC vectors | (!A) | 0->1, 1->0 |  | equal | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.023777 | 0.0237779 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [0][6] 0.01 ns, 0.331431 pF | 1.3484 | 1.34866 | 0.9998 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.277196 | 0.277209 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [6][6] 1.5 ns, 0.331431 pF | 2.04059 | 2.04065 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.125533 | 0.125539 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0135414 | 0.0135427 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [0][6] 0.01 ns, 0.331431 pF | 0.595502 | 0.595363 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [6][0] 1.5 ns, 0.0005 pF | -0.0342761 | -0.0342618 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [6][6] 1.5 ns, 0.331431 pF | 1.16335 | 1.16347 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0741866 | 0.0741889 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0177396 | 0.0177436 | 0.9998 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [0][6] 0.01 ns, 0.331431 pF | 1.92239 | 1.92224 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.155827 | 0.155739 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [6][6] 1.5 ns, 0.331431 pF | 1.92345 | 1.92328 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0918554 | 0.0918182 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.00724411 | 0.00724074 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [0][6] 0.01 ns, 0.331431 pF | 0.785178 | 0.784624 | 1.0007 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.135274 | 0.135185 | 1.0007 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [6][6] 1.5 ns, 0.331431 pF | 0.914385 | 0.91343 | 1.0010 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0527605 | 0.052682 | 1.0015 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_power A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0350856 | 0.0350879 | 0.9999 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_power A->Y | [3][3] 0.122474 ns, 0.012873 pF | -0.0244498 | -0.0244502 | 1.0000 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | capacitance A | [3][3] | 0.00503697 | 0.00503818 | 0.9998 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_capacitance A | [3][3] | 0.00528117 | 0.00528237 | 0.9998 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_capacitance A | [3][3] | 0.00479278 | 0.00479398 | 0.9997 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | leakage_power when !A | DC | 0.000395321 | 0.000395321 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | leakage_power when A | DC | 0.00540243 | 0.00540243 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_leakage_power | DC | 0.00289888 | 0.00289888 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | function Y | DC vectors | (!(A&B)) | 00->1, 01->1, 10->1, 11->0 |  | equal | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0734621 | 0.073467 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_rise A->Y | [0][6] 0.01 ns, 0.331431 pF | 2.75947 | 2.75944 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_rise A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.501221 | 0.501231 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_rise A->Y | [6][6] 1.5 ns, 0.331431 pF | 3.45435 | 3.45447 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_rise A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.225933 | 0.225941 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0258663 | 0.0258627 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_fall A->Y | [0][6] 0.01 ns, 0.331431 pF | 0.984323 | 0.984064 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_fall A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.0260126 | 0.0259751 | 1.0014 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_fall A->Y | [6][6] 1.5 ns, 0.331431 pF | 1.42968 | 1.42963 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_fall A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0971831 | 0.0971812 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0672632 | 0.0672599 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_transition A->Y | [0][6] 0.01 ns, 0.331431 pF | 3.92334 | 3.92328 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.239028 | 0.238906 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_transition A->Y | [6][6] 1.5 ns, 0.331431 pF | 3.9234 | 3.92327 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_transition A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.211345 | 0.211336 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0170742 | 0.0170694 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_transition A->Y | [0][6] 0.01 ns, 0.331431 pF | 1.3276 | 1.3273 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.15386 | 0.153808 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_transition A->Y | [6][6] 1.5 ns, 0.331431 pF | 1.36129 | 1.36069 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_transition A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0707635 | 0.0707364 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_power A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0419063 | 0.0419078 | 1.0000 | 5% | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_power A->Y | [3][3] 0.122474 ns, 0.012873 pF | -0.0218534 | -0.0218547 | 0.9999 | 5% | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | timing_sense B->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_rise B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0485426 | 0.0485456 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_rise B->Y | [0][6] 0.01 ns, 0.331431 pF | 2.75384 | 2.75388 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_rise B->Y | [6][0] 1.5 ns, 0.0005 pF | 0.395227 | 0.395242 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_rise B->Y | [6][6] 1.5 ns, 0.331431 pF | 3.4456 | 3.44571 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_rise B->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.200568 | 0.200575 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_fall B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.019215 | 0.0192151 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_fall B->Y | [0][6] 0.01 ns, 0.331431 pF | 0.977289 | 0.977011 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_fall B->Y | [6][0] 1.5 ns, 0.0005 pF | -0.00660077 | -0.00657933 | 1.0033 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_fall B->Y | [6][6] 1.5 ns, 0.331431 pF | 1.50799 | 1.50802 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_fall B->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0951702 | 0.0951787 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_transition B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0453212 | 0.0453219 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_transition B->Y | [0][6] 0.01 ns, 0.331431 pF | 3.96677 | 3.96669 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_transition B->Y | [6][0] 1.5 ns, 0.0005 pF | 0.211861 | 0.211764 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_transition B->Y | [6][6] 1.5 ns, 0.331431 pF | 3.96679 | 3.9667 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_transition B->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.191807 | 0.191795 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_transition B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.015956 | 0.015958 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_transition B->Y | [0][6] 0.01 ns, 0.331431 pF | 1.32757 | 1.32729 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_transition B->Y | [6][0] 1.5 ns, 0.0005 pF | 0.16682 | 0.166748 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_transition B->Y | [6][6] 1.5 ns, 0.331431 pF | 1.38058 | 1.38009 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_transition B->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0751041 | 0.0750617 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_power B->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0349639 | 0.0349652 | 1.0000 | 5% | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_power B->Y | [3][3] 0.122474 ns, 0.012873 pF | -0.0219086 | -0.0219087 | 1.0000 | 5% | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | capacitance A | [3][3] | 0.00437173 | 0.00437293 | 0.9997 | 5% | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_capacitance A | [3][3] | 0.00450434 | 0.00450578 | 0.9997 | 5% | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_capacitance A | [3][3] | 0.00423912 | 0.00424009 | 0.9998 | 5% | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | capacitance B | [3][3] | 0.00380458 | 0.00380551 | 0.9998 | 5% | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | rise_capacitance B | [3][3] | 0.00383431 | 0.00383545 | 0.9997 | 5% | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | fall_capacitance B | [3][3] | 0.00377484 | 0.00377557 | 0.9998 | 5% | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | leakage_power when !A&!B | DC | 3.34873e-05 | 3.34873e-05 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | leakage_power when !A&B | DC | 0.000303696 | 0.000303696 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | leakage_power when A&!B | DC | 0.000395789 | 0.000395789 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | leakage_power when A&B | DC | 0.0127295 | 0.0127295 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | tt_025C_1v80 | cell_leakage_power | DC | 0.00336563 | 0.00336563 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | function Y | DC vectors | (!(A|B)) | 00->1, 01->0, 10->0, 11->0 |  | equal | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0573229 | 0.0573261 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_rise A->Y | [0][6] 0.01 ns, 0.331431 pF | 2.82394 | 2.82376 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_rise A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.335834 | 0.335836 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_rise A->Y | [6][6] 1.5 ns, 0.331431 pF | 3.39823 | 3.39825 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_rise A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.210273 | 0.210274 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0314206 | 0.0314242 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_fall A->Y | [0][6] 0.01 ns, 0.331431 pF | 1.19803 | 1.19784 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_fall A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.144391 | 0.144396 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_fall A->Y | [6][6] 1.5 ns, 0.331431 pF | 1.7654 | 1.76547 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_fall A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.121038 | 0.121044 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0435566 | 0.0435529 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_transition A->Y | [0][6] 0.01 ns, 0.331431 pF | 3.86231 | 3.86222 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.196652 | 0.196581 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_transition A->Y | [6][6] 1.5 ns, 0.331431 pF | 3.86231 | 3.86222 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_transition A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.186596 | 0.186586 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0263853 | 0.0263773 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_transition A->Y | [0][6] 0.01 ns, 0.331431 pF | 1.56876 | 1.56871 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.171036 | 0.170962 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_transition A->Y | [6][6] 1.5 ns, 0.331431 pF | 1.59096 | 1.59035 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_transition A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0869294 | 0.0869021 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_power A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0448348 | 0.0448358 | 1.0000 | 5% | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_power A->Y | [3][3] 0.122474 ns, 0.012873 pF | -0.0245047 | -0.024507 | 0.9999 | 5% | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | timing_sense B->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_rise B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.036577 | 0.03658 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_rise B->Y | [0][6] 0.01 ns, 0.331431 pF | 2.80149 | 2.80131 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_rise B->Y | [6][0] 1.5 ns, 0.0005 pF | 0.299236 | 0.29925 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_rise B->Y | [6][6] 1.5 ns, 0.331431 pF | 3.42928 | 3.42937 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_rise B->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.187213 | 0.187218 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_fall B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0216371 | 0.0216378 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_fall B->Y | [0][6] 0.01 ns, 0.331431 pF | 1.18123 | 1.18108 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_fall B->Y | [6][0] 1.5 ns, 0.0005 pF | 0.0417563 | 0.0417584 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_fall B->Y | [6][6] 1.5 ns, 0.331431 pF | 1.74982 | 1.74987 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_fall B->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.108393 | 0.108393 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_transition B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0418056 | 0.0418058 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_transition B->Y | [0][6] 0.01 ns, 0.331431 pF | 3.86229 | 3.86221 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_transition B->Y | [6][0] 1.5 ns, 0.0005 pF | 0.1933 | 0.193238 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_transition B->Y | [6][6] 1.5 ns, 0.331431 pF | 3.86236 | 3.86222 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_transition B->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.186039 | 0.186042 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_transition B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.014164 | 0.0141441 | 1.0014 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_transition B->Y | [0][6] 0.01 ns, 0.331431 pF | 1.55649 | 1.55622 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_transition B->Y | [6][0] 1.5 ns, 0.0005 pF | 0.160722 | 0.160648 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_transition B->Y | [6][6] 1.5 ns, 0.331431 pF | 1.57953 | 1.57919 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_transition B->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0778143 | 0.077794 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_power B->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0348755 | 0.0348761 | 1.0000 | 5% | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_power B->Y | [3][3] 0.122474 ns, 0.012873 pF | -0.0238576 | -0.0238578 | 1.0000 | 5% | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | capacitance A | [3][3] | 0.0035966 | 0.00359767 | 0.9997 | 5% | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_capacitance A | [3][3] | 0.00368404 | 0.00368553 | 0.9996 | 5% | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_capacitance A | [3][3] | 0.00350915 | 0.00350981 | 0.9998 | 5% | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | capacitance B | [3][3] | 0.00349165 | 0.00349237 | 0.9998 | 5% | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | rise_capacitance B | [3][3] | 0.00376994 | 0.00377071 | 0.9998 | 5% | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | fall_capacitance B | [3][3] | 0.00321337 | 0.00321403 | 0.9998 | 5% | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | leakage_power when !A&!B | DC | 0.000395571 | 0.000395571 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | leakage_power when !A&B | DC | 0.0054027 | 0.0054027 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | leakage_power when A&!B | DC | 0.000252024 | 0.000252024 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | leakage_power when A&B | DC | 0.00538962 | 0.00538969 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | tt_025C_1v80 | cell_leakage_power | DC | 0.00285998 | 0.00286 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tap_1 | tt_025C_1v80 | cell_leakage_power | DC | 2.35184e-08 | 2.35184e-08 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tiehi_1 | tt_025C_1v80 | function HI | DC vectors | 1 | ->1 |  | equal | pass |
| kontakt_sc__tiehi_1 | tt_025C_1v80 | cell_leakage_power | DC | 0.00270196 | 0.00270219 | 0.9999 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tielo_1 | tt_025C_1v80 | function LO | DC vectors | 0 | ->0 |  | equal | pass |
| kontakt_sc__tielo_1 | tt_025C_1v80 | cell_leakage_power | DC | 0.000198704 | 0.000198403 | 1.0015 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | function Y | DC vectors | (!((A1&A2) | ((B1|B2)&C1))) | 00000->1, 00001->1, 00010->1, 00011->0, 00100->1, 00101->0, 00110->1, 00111->0, 01000->1, 01001->1, 01010->1, 01011->0, 01100->1, 01101->0, 01110->1, 01111->0, 10000->1, 10001->1, 10010->1, 10011->0, 10100->1, 10101->0, 10110->1, 10111->0, 11000->0, 11001->0, 11010->0, 11011->0, 11100->0, 11101->0, 11110->0, 11111->0 |  | equal | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | timing_sense A1->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise A1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.131902 | 0.131906 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise A1->Y | [0][6] 0.01 ns, 0.704966 pF | 5.6119 | 5.61189 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise A1->Y | [6][0] 5 ns, 0.0005 pF | 1.06705 | 1.06705 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise A1->Y | [6][6] 5 ns, 0.704966 pF | 7.63101 | 7.63118 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise A1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.382317 | 0.382318 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall A1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.110781 | 0.110781 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall A1->Y | [0][6] 0.01 ns, 0.704966 pF | 3.58213 | 3.58181 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall A1->Y | [6][0] 5 ns, 0.0005 pF | 0.776809 | 0.77692 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall A1->Y | [6][6] 5 ns, 0.704966 pF | 5.55012 | 5.55025 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall A1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.295268 | 0.295275 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition A1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.111994 | 0.111994 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition A1->Y | [0][6] 0.01 ns, 0.704966 pF | 7.38416 | 7.38405 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition A1->Y | [6][0] 5 ns, 0.0005 pF | 0.646872 | 0.64666 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition A1->Y | [6][6] 5 ns, 0.704966 pF | 7.38445 | 7.38406 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition A1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.300254 | 0.300248 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition A1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.106997 | 0.106995 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition A1->Y | [0][6] 0.01 ns, 0.704966 pF | 4.76813 | 4.76788 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition A1->Y | [6][0] 5 ns, 0.0005 pF | 0.582584 | 0.5824 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition A1->Y | [6][6] 5 ns, 0.704966 pF | 4.85694 | 4.85596 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition A1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.230986 | 0.230952 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_power A1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0782832 | 0.0782846 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_power A1->Y | [3][3] 0.223607 ns, 0.0187745 pF | -0.0280141 | -0.0280139 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | timing_sense A2->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise A2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.155572 | 0.155576 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise A2->Y | [0][6] 0.01 ns, 0.704966 pF | 5.61807 | 5.61805 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise A2->Y | [6][0] 5 ns, 0.0005 pF | 1.21341 | 1.21354 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise A2->Y | [6][6] 5 ns, 0.704966 pF | 7.64157 | 7.64173 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise A2->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.408229 | 0.408233 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall A2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.13163 | 0.131631 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall A2->Y | [0][6] 0.01 ns, 0.704966 pF | 3.60435 | 3.60406 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall A2->Y | [6][0] 5 ns, 0.0005 pF | 0.795761 | 0.79596 | 0.9997 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall A2->Y | [6][6] 5 ns, 0.704966 pF | 5.28087 | 5.28085 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall A2->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.310031 | 0.310036 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition A2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.133676 | 0.133675 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition A2->Y | [0][6] 0.01 ns, 0.704966 pF | 7.37747 | 7.37723 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition A2->Y | [6][0] 5 ns, 0.0005 pF | 0.646257 | 0.646079 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition A2->Y | [6][6] 5 ns, 0.704966 pF | 7.37761 | 7.3772 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition A2->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.322434 | 0.322423 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition A2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.110816 | 0.110813 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition A2->Y | [0][6] 0.01 ns, 0.704966 pF | 4.76824 | 4.76785 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition A2->Y | [6][0] 5 ns, 0.0005 pF | 0.501697 | 0.501331 | 1.0007 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition A2->Y | [6][6] 5 ns, 0.704966 pF | 4.83919 | 4.83836 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition A2->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.234793 | 0.234785 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_power A2->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0844762 | 0.0844776 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_power A2->Y | [3][3] 0.223607 ns, 0.0187745 pF | -0.0279264 | -0.0279272 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | timing_sense B1->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise B1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.182082 | 0.182086 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise B1->Y | [0][6] 0.01 ns, 0.704966 pF | 7.39127 | 7.39126 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise B1->Y | [6][0] 5 ns, 0.0005 pF | 1.23207 | 1.23218 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise B1->Y | [6][6] 5 ns, 0.704966 pF | 9.34061 | 9.34075 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise B1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.467613 | 0.467616 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall B1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.100191 | 0.100193 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall B1->Y | [0][6] 0.01 ns, 0.704966 pF | 3.59262 | 3.59213 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall B1->Y | [6][0] 5 ns, 0.0005 pF | 0.574055 | 0.574219 | 0.9997 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall B1->Y | [6][6] 5 ns, 0.704966 pF | 5.26254 | 5.26251 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall B1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.27447 | 0.274469 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition B1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.162512 | 0.162512 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition B1->Y | [0][6] 0.01 ns, 0.704966 pF | 9.79545 | 9.79527 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition B1->Y | [6][0] 5 ns, 0.0005 pF | 0.645542 | 0.645293 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition B1->Y | [6][6] 5 ns, 0.704966 pF | 9.79537 | 9.79528 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition B1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.415249 | 0.415241 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition B1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0762387 | 0.0762382 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition B1->Y | [0][6] 0.01 ns, 0.704966 pF | 4.78792 | 4.78767 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition B1->Y | [6][0] 5 ns, 0.0005 pF | 0.483818 | 0.483592 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition B1->Y | [6][6] 5 ns, 0.704966 pF | 4.85967 | 4.85884 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition B1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.199602 | 0.199572 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_power B1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0690693 | 0.0690702 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_power B1->Y | [3][3] 0.223607 ns, 0.0187745 pF | -0.0276664 | -0.0276666 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | timing_sense B2->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise B2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.142832 | 0.142835 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise B2->Y | [0][6] 0.01 ns, 0.704966 pF | 7.34493 | 7.34492 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise B2->Y | [6][0] 5 ns, 0.0005 pF | 1.19519 | 1.19541 | 0.9998 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise B2->Y | [6][6] 5 ns, 0.704966 pF | 9.47825 | 9.47851 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise B2->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.422582 | 0.42259 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall B2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0753327 | 0.0753359 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall B2->Y | [0][6] 0.01 ns, 0.704966 pF | 3.51526 | 3.51491 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall B2->Y | [6][0] 5 ns, 0.0005 pF | 0.368449 | 0.368438 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall B2->Y | [6][6] 5 ns, 0.704966 pF | 5.20067 | 5.20067 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall B2->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.245466 | 0.245462 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition B2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.159941 | 0.15994 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition B2->Y | [0][6] 0.01 ns, 0.704966 pF | 9.79546 | 9.79527 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition B2->Y | [6][0] 5 ns, 0.0005 pF | 0.673035 | 0.672807 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition B2->Y | [6][6] 5 ns, 0.704966 pF | 9.79553 | 9.79528 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition B2->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.414222 | 0.414213 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition B2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0535218 | 0.0535207 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition B2->Y | [0][6] 0.01 ns, 0.704966 pF | 4.7001 | 4.6999 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition B2->Y | [6][0] 5 ns, 0.0005 pF | 0.486049 | 0.485814 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition B2->Y | [6][6] 5 ns, 0.704966 pF | 4.77643 | 4.77567 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition B2->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.176328 | 0.176315 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_power B2->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0584102 | 0.0584104 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_power B2->Y | [3][3] 0.223607 ns, 0.0187745 pF | -0.027173 | -0.0271731 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | timing_sense C1->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise C1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0757371 | 0.0757401 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise C1->Y | [0][6] 0.01 ns, 0.704966 pF | 5.56853 | 5.5685 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise C1->Y | [6][0] 5 ns, 0.0005 pF | 1.0043 | 1.00436 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise C1->Y | [6][6] 5 ns, 0.704966 pF | 7.9455 | 7.94581 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_rise C1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.317479 | 0.317486 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall C1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0498932 | 0.0498944 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall C1->Y | [0][6] 0.01 ns, 0.704966 pF | 3.48745 | 3.48713 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall C1->Y | [6][0] 5 ns, 0.0005 pF | 0.238978 | 0.239054 | 0.9997 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall C1->Y | [6][6] 5 ns, 0.704966 pF | 5.45536 | 5.45546 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_fall C1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.222441 | 0.222444 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition C1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0821974 | 0.0821969 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition C1->Y | [0][6] 0.01 ns, 0.704966 pF | 7.66935 | 7.6693 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition C1->Y | [6][0] 5 ns, 0.0005 pF | 0.625167 | 0.624996 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition C1->Y | [6][6] 5 ns, 0.704966 pF | 7.66966 | 7.6693 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_transition C1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.281082 | 0.281074 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition C1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0514288 | 0.0514309 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition C1->Y | [0][6] 0.01 ns, 0.704966 pF | 4.70028 | 4.69992 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition C1->Y | [6][0] 5 ns, 0.0005 pF | 0.553012 | 0.552896 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition C1->Y | [6][6] 5 ns, 0.704966 pF | 4.80071 | 4.79986 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_transition C1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.178537 | 0.178497 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_power C1->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0470768 | 0.0470776 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_power C1->Y | [3][3] 0.223607 ns, 0.0187745 pF | -0.0263255 | -0.0263253 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | capacitance A1 | [3][3] | 0.00519516 | 0.00519668 | 0.9997 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_capacitance A1 | [3][3] | 0.00519731 | 0.00519811 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_capacitance A1 | [3][3] | 0.00519301 | 0.00519525 | 0.9996 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | capacitance A2 | [3][3] | 0.00544202 | 0.00544378 | 0.9997 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_capacitance A2 | [3][3] | 0.00561798 | 0.00561924 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_capacitance A2 | [3][3] | 0.00526605 | 0.00526833 | 0.9996 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | capacitance B1 | [3][3] | 0.00533844 | 0.00534042 | 0.9996 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_capacitance B1 | [3][3] | 0.00557807 | 0.00557992 | 0.9997 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_capacitance B1 | [3][3] | 0.00509881 | 0.00510092 | 0.9996 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | capacitance B2 | [3][3] | 0.00523862 | 0.00524098 | 0.9995 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_capacitance B2 | [3][3] | 0.00570188 | 0.00570421 | 0.9996 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_capacitance B2 | [3][3] | 0.00477536 | 0.00477775 | 0.9995 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | capacitance C1 | [3][3] | 0.00412627 | 0.00412756 | 0.9997 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | rise_capacitance C1 | [3][3] | 0.00420976 | 0.00421027 | 0.9999 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | fall_capacitance C1 | [3][3] | 0.00404279 | 0.00404485 | 0.9995 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&!A2&!B1&!B2&!C1 | DC | 0.0128407 | 0.0128407 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&!A2&!B1&!B2&C1 | DC | 0.0316649 | 0.0316649 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&!A2&!B1&B2&!C1 | DC | 0.0166726 | 0.0166726 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&!A2&!B1&B2&C1 | DC | 0.0110352 | 0.0110352 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&!A2&B1&!B2&!C1 | DC | 0.0166724 | 0.0166724 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&!A2&B1&!B2&C1 | DC | 0.0133476 | 0.0133476 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&!A2&B1&B2&!C1 | DC | 0.0166724 | 0.0166724 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&!A2&B1&B2&C1 | DC | 0.0102828 | 0.0102828 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&A2&!B1&!B2&!C1 | DC | 0.018007 | 0.018007 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&A2&!B1&!B2&C1 | DC | 0.0368306 | 0.0368306 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&A2&!B1&B2&!C1 | DC | 0.0218385 | 0.0218385 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&A2&!B1&B2&C1 | DC | 0.0110352 | 0.0110352 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&A2&B1&!B2&!C1 | DC | 0.0218386 | 0.0218386 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&A2&B1&!B2&C1 | DC | 0.0133475 | 0.0133475 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&A2&B1&B2&!C1 | DC | 0.0218385 | 0.0218385 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when !A1&A2&B1&B2&C1 | DC | 0.0102828 | 0.0102828 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&!A2&!B1&!B2&!C1 | DC | 0.0217181 | 0.0217181 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&!A2&!B1&!B2&C1 | DC | 0.0405414 | 0.0405414 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&!A2&!B1&B2&!C1 | DC | 0.0255496 | 0.0255496 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&!A2&!B1&B2&C1 | DC | 0.0110352 | 0.0110352 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&!A2&B1&!B2&!C1 | DC | 0.0255494 | 0.0255494 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&!A2&B1&!B2&C1 | DC | 0.0133476 | 0.0133476 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&!A2&B1&B2&!C1 | DC | 0.0255496 | 0.0255496 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&!A2&B1&B2&C1 | DC | 0.0102828 | 0.0102828 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&A2&!B1&!B2&!C1 | DC | 0.0213788 | 0.0213788 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&A2&!B1&!B2&C1 | DC | 0.0221347 | 0.0221347 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&A2&!B1&B2&!C1 | DC | 0.0225891 | 0.0225891 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&A2&!B1&B2&C1 | DC | 0.0101987 | 0.0101987 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&A2&B1&!B2&!C1 | DC | 0.0214283 | 0.0214283 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&A2&B1&!B2&C1 | DC | 0.0124699 | 0.0124701 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&A2&B1&B2&!C1 | DC | 0.0205096 | 0.0205096 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | leakage_power when A1&A2&B1&B2&C1 | DC | 0.0100177 | 0.0100176 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ss_100C_1v60 | cell_leakage_power | DC | 0.0187034 | 0.0187034 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__decap_12 | ss_100C_1v60 | cell_leakage_power | DC | 0 | 2.08167e-08 | 0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__decap_3 | ss_100C_1v60 | cell_leakage_power | DC | 0 | 1.17961e-08 | 0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__decap_4 | ss_100C_1v60 | cell_leakage_power | DC | 0 | 2.35923e-08 | 0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__decap_8 | ss_100C_1v60 | cell_leakage_power | DC | 0 | 2.22045e-08 | 0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__fill_1 | ss_100C_1v60 | cell_leakage_power | DC | 0 | 0 |  | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__fill_2 | ss_100C_1v60 | cell_leakage_power | DC | 0 | 0 |  | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | function Y | DC vectors | (!A) | 0->1, 1->0 |  | equal | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0325561 | 0.0325578 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [0][6] 0.01 ns, 0.704966 pF | 3.8775 | 3.8775 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [6][0] 5 ns, 0.0005 pF | 0.703295 | 0.703315 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [6][6] 5 ns, 0.704966 pF | 6.36787 | 6.36812 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.238184 | 0.238186 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0190442 | 0.0190452 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [0][6] 0.01 ns, 0.704966 pF | 1.87089 | 1.87064 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [6][0] 5 ns, 0.0005 pF | -0.0474866 | -0.0474286 | 1.0012 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [6][6] 5 ns, 0.704966 pF | 4.01683 | 4.017 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.155473 | 0.155487 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0247047 | 0.0246997 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [0][6] 0.01 ns, 0.704966 pF | 5.46848 | 5.46821 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [6][0] 5 ns, 0.0005 pF | 0.417839 | 0.417652 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [6][6] 5 ns, 0.704966 pF | 5.47651 | 5.47548 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.169068 | 0.169037 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0112615 | 0.0112599 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [0][6] 0.01 ns, 0.704966 pF | 2.50938 | 2.50906 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [6][0] 5 ns, 0.0005 pF | 0.383285 | 0.382999 | 1.0007 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [6][6] 5 ns, 0.704966 pF | 2.88124 | 2.87957 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0992138 | 0.0991542 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_power A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0356179 | 0.0356205 | 0.9999 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_power A->Y | [3][3] 0.223607 ns, 0.0187745 pF | -0.026773 | -0.0267717 | 1.0001 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | capacitance A | [3][3] | 0.00488372 | 0.0048854 | 0.9997 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_capacitance A | [3][3] | 0.00507213 | 0.00507286 | 0.9999 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_capacitance A | [3][3] | 0.0046953 | 0.00469794 | 0.9994 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | leakage_power when !A | DC | 0.0105045 | 0.0105045 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | leakage_power when A | DC | 0.00324464 | 0.00324464 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_leakage_power | DC | 0.00687456 | 0.00687456 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | function Y | DC vectors | (!(A&B)) | 00->1, 01->1, 10->1, 11->0 |  | equal | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.108594 | 0.108598 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_rise A->Y | [0][6] 0.01 ns, 0.704966 pF | 8.51977 | 8.51976 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_rise A->Y | [6][0] 5 ns, 0.0005 pF | 1.36623 | 1.36644 | 0.9998 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_rise A->Y | [6][6] 5 ns, 0.704966 pF | 11.0223 | 11.0226 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_rise A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.43383 | 0.433839 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0406811 | 0.0406825 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_fall A->Y | [0][6] 0.01 ns, 0.704966 pF | 3.35905 | 3.35871 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_fall A->Y | [6][0] 5 ns, 0.0005 pF | 0.0730625 | 0.0730629 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_fall A->Y | [6][6] 5 ns, 0.704966 pF | 5.04864 | 5.04859 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_fall A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.203748 | 0.203743 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0976739 | 0.0976732 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_transition A->Y | [0][6] 0.01 ns, 0.704966 pF | 11.9711 | 11.971 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_transition A->Y | [6][0] 5 ns, 0.0005 pF | 0.606986 | 0.606702 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_transition A->Y | [6][6] 5 ns, 0.704966 pF | 11.9711 | 11.971 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_transition A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.406359 | 0.40635 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0283553 | 0.0283496 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_transition A->Y | [0][6] 0.01 ns, 0.704966 pF | 4.52991 | 4.5297 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_transition A->Y | [6][0] 5 ns, 0.0005 pF | 0.445008 | 0.444882 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_transition A->Y | [6][6] 5 ns, 0.704966 pF | 4.61856 | 4.61768 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_transition A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.150398 | 0.150362 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_power A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0410715 | 0.041073 | 1.0000 | 5% | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_power A->Y | [3][3] 0.223607 ns, 0.0187745 pF | -0.0247287 | -0.0247285 | 1.0000 | 5% | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | timing_sense B->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_rise B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0728021 | 0.0728056 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_rise B->Y | [0][6] 0.01 ns, 0.704966 pF | 8.51718 | 8.51718 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_rise B->Y | [6][0] 5 ns, 0.0005 pF | 1.09687 | 1.09691 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_rise B->Y | [6][6] 5 ns, 0.704966 pF | 11.0162 | 11.0165 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_rise B->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.396049 | 0.396055 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_fall B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0296739 | 0.0296751 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_fall B->Y | [0][6] 0.01 ns, 0.704966 pF | 3.3478 | 3.34745 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_fall B->Y | [6][0] 5 ns, 0.0005 pF | -0.0313708 | -0.0313075 | 1.0020 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_fall B->Y | [6][6] 5 ns, 0.704966 pF | 5.32193 | 5.32208 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_fall B->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.200623 | 0.200625 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_transition B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0675915 | 0.0675915 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_transition B->Y | [0][6] 0.01 ns, 0.704966 pF | 12.0664 | 12.0663 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_transition B->Y | [6][0] 5 ns, 0.0005 pF | 0.563777 | 0.563599 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_transition B->Y | [6][6] 5 ns, 0.704966 pF | 12.0664 | 12.0663 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_transition B->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.378628 | 0.378619 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_transition B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0268912 | 0.0268876 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_transition B->Y | [0][6] 0.01 ns, 0.704966 pF | 4.52977 | 4.52969 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_transition B->Y | [6][0] 5 ns, 0.0005 pF | 0.47947 | 0.479225 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_transition B->Y | [6][6] 5 ns, 0.704966 pF | 4.64666 | 4.6456 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_transition B->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.154716 | 0.154674 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_power B->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0356134 | 0.0356147 | 1.0000 | 5% | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_power B->Y | [3][3] 0.223607 ns, 0.0187745 pF | -0.0247622 | -0.0247623 | 1.0000 | 5% | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | capacitance A | [3][3] | 0.00427575 | 0.00427771 | 0.9995 | 5% | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_capacitance A | [3][3] | 0.00439771 | 0.00439849 | 0.9998 | 5% | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_capacitance A | [3][3] | 0.00415378 | 0.00415693 | 0.9992 | 5% | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | capacitance B | [3][3] | 0.00367858 | 0.00368039 | 0.9995 | 5% | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | rise_capacitance B | [3][3] | 0.00367214 | 0.00367297 | 0.9998 | 5% | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | fall_capacitance B | [3][3] | 0.00368502 | 0.00368782 | 0.9992 | 5% | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | leakage_power when !A&!B | DC | 0.00507536 | 0.00507536 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | leakage_power when !A&B | DC | 0.0124981 | 0.0124981 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | leakage_power when A&!B | DC | 0.0109713 | 0.0109713 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | leakage_power when A&B | DC | 0.00960535 | 0.00960535 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | ss_100C_1v60 | cell_leakage_power | DC | 0.00953752 | 0.00953752 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | function Y | DC vectors | (!(A|B)) | 00->1, 01->0, 10->0, 11->0 |  | equal | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0815056 | 0.0815087 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_rise A->Y | [0][6] 0.01 ns, 0.704966 pF | 8.44838 | 8.44859 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_rise A->Y | [6][0] 5 ns, 0.0005 pF | 0.78486 | 0.784915 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_rise A->Y | [6][6] 5 ns, 0.704966 pF | 10.4539 | 10.454 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_rise A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.396684 | 0.396684 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0468231 | 0.046825 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_fall A->Y | [0][6] 0.01 ns, 0.704966 pF | 3.75265 | 3.75228 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_fall A->Y | [6][0] 5 ns, 0.0005 pF | 0.449149 | 0.449289 | 0.9997 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_fall A->Y | [6][6] 5 ns, 0.704966 pF | 5.89467 | 5.89482 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_fall A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.23949 | 0.239496 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0610677 | 0.0610662 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_transition A->Y | [0][6] 0.01 ns, 0.704966 pF | 11.3762 | 11.3761 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_transition A->Y | [6][0] 5 ns, 0.0005 pF | 0.536579 | 0.536346 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_transition A->Y | [6][6] 5 ns, 0.704966 pF | 11.3763 | 11.3761 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_transition A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.355206 | 0.355201 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0395206 | 0.0395186 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_transition A->Y | [0][6] 0.01 ns, 0.704966 pF | 5.00924 | 5.00909 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_transition A->Y | [6][0] 5 ns, 0.0005 pF | 0.447156 | 0.446941 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_transition A->Y | [6][6] 5 ns, 0.704966 pF | 5.06113 | 5.06078 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_transition A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.17135 | 0.171324 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_power A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0434582 | 0.0434592 | 1.0000 | 5% | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_power A->Y | [3][3] 0.223607 ns, 0.0187745 pF | -0.0268667 | -0.0268675 | 1.0000 | 5% | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | timing_sense B->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_rise B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.053641 | 0.0536433 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_rise B->Y | [0][6] 0.01 ns, 0.704966 pF | 8.416 | 8.41617 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_rise B->Y | [6][0] 5 ns, 0.0005 pF | 0.70304 | 0.703078 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_rise B->Y | [6][6] 5 ns, 0.704966 pF | 10.6344 | 10.6347 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_rise B->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.364534 | 0.364541 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_fall B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0315461 | 0.031548 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_fall B->Y | [0][6] 0.01 ns, 0.704966 pF | 3.72592 | 3.72556 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_fall B->Y | [6][0] 5 ns, 0.0005 pF | 0.180553 | 0.180597 | 0.9998 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_fall B->Y | [6][6] 5 ns, 0.704966 pF | 5.86977 | 5.86996 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_fall B->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.219527 | 0.219529 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_transition B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0595367 | 0.0595348 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_transition B->Y | [0][6] 0.01 ns, 0.704966 pF | 11.3762 | 11.376 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_transition B->Y | [6][0] 5 ns, 0.0005 pF | 0.501487 | 0.501324 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_transition B->Y | [6][6] 5 ns, 0.704966 pF | 11.3762 | 11.3761 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_transition B->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.35505 | 0.35504 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_transition B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.022333 | 0.0223251 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_transition B->Y | [0][6] 0.01 ns, 0.704966 pF | 4.9892 | 4.98888 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_transition B->Y | [6][0] 5 ns, 0.0005 pF | 0.443476 | 0.443243 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_transition B->Y | [6][6] 5 ns, 0.704966 pF | 5.04312 | 5.04245 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_transition B->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.157348 | 0.157303 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_power B->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0354611 | 0.0354618 | 1.0000 | 5% | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_power B->Y | [3][3] 0.223607 ns, 0.0187745 pF | -0.0263382 | -0.0263381 | 1.0000 | 5% | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | capacitance A | [3][3] | 0.00355384 | 0.00355526 | 0.9996 | 5% | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_capacitance A | [3][3] | 0.00362258 | 0.00362362 | 0.9997 | 5% | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_capacitance A | [3][3] | 0.0034851 | 0.00348689 | 0.9995 | 5% | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | capacitance B | [3][3] | 0.00343422 | 0.00343577 | 0.9996 | 5% | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | rise_capacitance B | [3][3] | 0.00368963 | 0.00369088 | 0.9997 | 5% | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | fall_capacitance B | [3][3] | 0.00317882 | 0.00318065 | 0.9994 | 5% | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | leakage_power when !A&!B | DC | 0.0109196 | 0.0109196 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | leakage_power when !A&B | DC | 0.00353131 | 0.00353131 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | leakage_power when A&!B | DC | 0.00946133 | 0.00946133 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | leakage_power when A&B | DC | 0.00326469 | 0.00326467 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | ss_100C_1v60 | cell_leakage_power | DC | 0.00679422 | 0.00679422 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tap_1 | ss_100C_1v60 | cell_leakage_power | DC | 0.00056665 | 0.00056665 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tiehi_1 | ss_100C_1v60 | function HI | DC vectors | 1 | ->1 |  | equal | pass |
| kontakt_sc__tiehi_1 | ss_100C_1v60 | cell_leakage_power | DC | 0.00384713 | 0.00384752 | 0.9999 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tielo_1 | ss_100C_1v60 | function LO | DC vectors | 0 | ->0 |  | equal | pass |
| kontakt_sc__tielo_1 | ss_100C_1v60 | cell_leakage_power | DC | 0.00662567 | 0.00662549 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | function Y | DC vectors | (!((A1&A2) | ((B1|B2)&C1))) | 00000->1, 00001->1, 00010->1, 00011->0, 00100->1, 00101->0, 00110->1, 00111->0, 01000->1, 01001->1, 01010->1, 01011->0, 01100->1, 01101->0, 01110->1, 01111->0, 10000->1, 10001->1, 10010->1, 10011->0, 10100->1, 10101->0, 10110->1, 10111->0, 11000->0, 11001->0, 11010->0, 11011->0, 11100->0, 11101->0, 11110->0, 11111->0 |  | equal | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | timing_sense A1->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise A1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0758841 | 0.0758855 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise A1->Y | [0][6] 0.01 ns, 0.43397 pF | 2.03869 | 2.03856 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise A1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.36438 | 0.364359 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise A1->Y | [6][6] 1.5 ns, 0.43397 pF | 2.57491 | 2.57491 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise A1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.187927 | 0.187925 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall A1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0444754 | 0.044478 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall A1->Y | [0][6] 0.01 ns, 0.43397 pF | 0.960249 | 0.960214 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall A1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.128341 | 0.128402 | 0.9995 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall A1->Y | [6][6] 1.5 ns, 0.43397 pF | 1.42609 | 1.42609 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall A1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.114597 | 0.114603 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition A1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0693778 | 0.0693791 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition A1->Y | [0][6] 0.01 ns, 0.43397 pF | 2.76984 | 2.76975 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition A1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.240765 | 0.240697 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition A1->Y | [6][6] 1.5 ns, 0.43397 pF | 2.76998 | 2.76973 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition A1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.157958 | 0.157945 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition A1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0474708 | 0.0474703 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition A1->Y | [0][6] 0.01 ns, 0.43397 pF | 1.28721 | 1.28706 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition A1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.203886 | 0.203805 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition A1->Y | [6][6] 1.5 ns, 0.43397 pF | 1.35929 | 1.3584 | 1.0007 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition A1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0926943 | 0.0926513 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_power A1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.105454 | 0.105456 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_power A1->Y | [3][3] 0.122474 ns, 0.0147304 pF | -0.0341644 | -0.0341655 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | timing_sense A2->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise A2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0903826 | 0.0903856 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise A2->Y | [0][6] 0.01 ns, 0.43397 pF | 2.0413 | 2.04134 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise A2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.415064 | 0.415075 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise A2->Y | [6][6] 1.5 ns, 0.43397 pF | 2.5806 | 2.5806 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise A2->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.202824 | 0.202823 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall A2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0521112 | 0.052113 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall A2->Y | [0][6] 0.01 ns, 0.43397 pF | 0.969441 | 0.969341 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall A2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.13098 | 0.131013 | 0.9998 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall A2->Y | [6][6] 1.5 ns, 0.43397 pF | 1.35887 | 1.35874 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall A2->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.118116 | 0.11812 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition A2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0828579 | 0.0828556 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition A2->Y | [0][6] 0.01 ns, 0.43397 pF | 2.76711 | 2.76688 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition A2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.247769 | 0.247689 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition A2->Y | [6][6] 1.5 ns, 0.43397 pF | 2.7671 | 2.76685 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition A2->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.17132 | 0.171311 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition A2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0490805 | 0.0490748 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition A2->Y | [0][6] 0.01 ns, 0.43397 pF | 1.28736 | 1.28708 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition A2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.183014 | 0.182944 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition A2->Y | [6][6] 1.5 ns, 0.43397 pF | 1.32937 | 1.32861 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition A2->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0925188 | 0.0924794 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_power A2->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.114591 | 0.114594 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_power A2->Y | [3][3] 0.122474 ns, 0.0147304 pF | -0.0340548 | -0.0340583 | 0.9999 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | timing_sense B1->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise B1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.100529 | 0.100531 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise B1->Y | [0][6] 0.01 ns, 0.43397 pF | 2.61836 | 2.61839 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise B1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.437351 | 0.437388 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise B1->Y | [6][6] 1.5 ns, 0.43397 pF | 3.14984 | 3.14981 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise B1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.227003 | 0.227004 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall B1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0417668 | 0.0417687 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall B1->Y | [0][6] 0.01 ns, 0.43397 pF | 0.969316 | 0.96935 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall B1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.0577199 | 0.0577138 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall B1->Y | [6][6] 1.5 ns, 0.43397 pF | 1.35154 | 1.3514 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall B1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.104868 | 0.104868 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition B1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0941958 | 0.0941948 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition B1->Y | [0][6] 0.01 ns, 0.43397 pF | 3.60833 | 3.60816 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition B1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.240501 | 0.240407 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition B1->Y | [6][6] 1.5 ns, 0.43397 pF | 3.60829 | 3.60816 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition B1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.210903 | 0.210896 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition B1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0330968 | 0.0330944 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition B1->Y | [0][6] 0.01 ns, 0.43397 pF | 1.30329 | 1.3028 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition B1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.170227 | 0.170161 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition B1->Y | [6][6] 1.5 ns, 0.43397 pF | 1.34416 | 1.34342 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition B1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0778676 | 0.0778437 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_power B1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0914742 | 0.0914764 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_power B1->Y | [3][3] 0.122474 ns, 0.0147304 pF | -0.0336253 | -0.0336258 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | timing_sense B2->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise B2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0778925 | 0.0778956 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise B2->Y | [0][6] 0.01 ns, 0.43397 pF | 2.59375 | 2.5939 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise B2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.42108 | 0.421084 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise B2->Y | [6][6] 1.5 ns, 0.43397 pF | 3.14492 | 3.14499 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise B2->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.201293 | 0.201296 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall B2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0321236 | 0.0321261 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall B2->Y | [0][6] 0.01 ns, 0.43397 pF | 0.934026 | 0.934055 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall B2->Y | [6][0] 1.5 ns, 0.0005 pF | -0.00648564 | -0.00654835 | 0.9904 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall B2->Y | [6][6] 1.5 ns, 0.43397 pF | 1.32679 | 1.32665 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall B2->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0928928 | 0.0928898 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition B2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0919375 | 0.0919366 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition B2->Y | [0][6] 0.01 ns, 0.43397 pF | 3.6083 | 3.60816 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition B2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.249086 | 0.249045 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition B2->Y | [6][6] 1.5 ns, 0.43397 pF | 3.60824 | 3.60814 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition B2->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.209066 | 0.209059 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition B2->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0215646 | 0.0215591 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition B2->Y | [0][6] 0.01 ns, 0.43397 pF | 1.259 | 1.2585 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition B2->Y | [6][0] 1.5 ns, 0.0005 pF | 0.167983 | 0.167893 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition B2->Y | [6][6] 1.5 ns, 0.43397 pF | 1.30447 | 1.30364 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition B2->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0677421 | 0.0676959 | 1.0007 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_power B2->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0760312 | 0.076031 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_power B2->Y | [3][3] 0.122474 ns, 0.0147304 pF | -0.0328307 | -0.0328315 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | timing_sense C1->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise C1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0443903 | 0.044392 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise C1->Y | [0][6] 0.01 ns, 0.43397 pF | 2.11686 | 2.11675 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise C1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.334968 | 0.334971 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise C1->Y | [6][6] 1.5 ns, 0.43397 pF | 2.71322 | 2.7133 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_rise C1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.155916 | 0.155915 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall C1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0219568 | 0.02196 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall C1->Y | [0][6] 0.01 ns, 0.43397 pF | 0.922666 | 0.922659 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall C1->Y | [6][0] 1.5 ns, 0.0005 pF | -0.0356165 | -0.0356066 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall C1->Y | [6][6] 1.5 ns, 0.43397 pF | 1.38878 | 1.38876 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_fall C1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0855889 | 0.0855987 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition C1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0478679 | 0.04787 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition C1->Y | [0][6] 0.01 ns, 0.43397 pF | 3.00771 | 3.00754 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition C1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.218817 | 0.218772 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition C1->Y | [6][6] 1.5 ns, 0.43397 pF | 3.00767 | 3.00753 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_transition C1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.146776 | 0.146755 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition C1->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0208216 | 0.020821 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition C1->Y | [0][6] 0.01 ns, 0.43397 pF | 1.25881 | 1.25851 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition C1->Y | [6][0] 1.5 ns, 0.0005 pF | 0.18079 | 0.18072 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition C1->Y | [6][6] 1.5 ns, 0.43397 pF | 1.33835 | 1.33769 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_transition C1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0738578 | 0.073803 | 1.0007 | 2% or 1 ps | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_power C1->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0596994 | 0.0597003 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_power C1->Y | [3][3] 0.122474 ns, 0.0147304 pF | -0.0314889 | -0.0314899 | 1.0000 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | capacitance A1 | [3][3] | 0.00539128 | 0.00539264 | 0.9997 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_capacitance A1 | [3][3] | 0.00544897 | 0.00545036 | 0.9997 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_capacitance A1 | [3][3] | 0.00533359 | 0.00533492 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | capacitance A2 | [3][3] | 0.00561872 | 0.00562051 | 0.9997 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_capacitance A2 | [3][3] | 0.00583015 | 0.00583241 | 0.9996 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_capacitance A2 | [3][3] | 0.00540728 | 0.00540862 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | capacitance B1 | [3][3] | 0.00549133 | 0.00549267 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_capacitance B1 | [3][3] | 0.00578985 | 0.00579103 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_capacitance B1 | [3][3] | 0.00519282 | 0.00519431 | 0.9997 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | capacitance B2 | [3][3] | 0.00543037 | 0.00543135 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_capacitance B2 | [3][3] | 0.00596451 | 0.00596528 | 0.9999 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_capacitance B2 | [3][3] | 0.00489623 | 0.00489743 | 0.9998 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | capacitance C1 | [3][3] | 0.0043851 | 0.00438647 | 0.9997 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | rise_capacitance C1 | [3][3] | 0.00454902 | 0.00455055 | 0.9997 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | fall_capacitance C1 | [3][3] | 0.00422117 | 0.00422239 | 0.9997 | 5% | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&!A2&!B1&!B2&!C1 | DC | 2.73661e-06 | 2.66896e-06 | 1.0253 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&!A2&!B1&!B2&C1 | DC | 1.83884e-05 | 1.83884e-05 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&!A2&!B1&B2&!C1 | DC | 1.3382e-05 | 1.33516e-05 | 1.0023 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&!A2&!B1&B2&C1 | DC | 0.0488583 | 0.0488583 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&!A2&B1&!B2&!C1 | DC | 1.3382e-05 | 1.33854e-05 | 0.9997 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&!A2&B1&!B2&C1 | DC | 0.0202561 | 0.0202561 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&!A2&B1&B2&!C1 | DC | 0.000291512 | 0.000291559 | 0.9998 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&!A2&B1&B2&C1 | DC | 0.0488604 | 0.0488573 | 1.0001 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&A2&!B1&!B2&!C1 | DC | 1.37034e-05 | 1.37034e-05 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&A2&!B1&!B2&C1 | DC | 2.94094e-05 | 2.94094e-05 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&A2&!B1&B2&!C1 | DC | 2.43386e-05 | 2.43386e-05 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&A2&!B1&B2&C1 | DC | 0.0488583 | 0.0488583 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&A2&B1&!B2&!C1 | DC | 2.43791e-05 | 2.43791e-05 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&A2&B1&!B2&C1 | DC | 0.0202561 | 0.0202561 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&A2&B1&B2&!C1 | DC | 0.000302002 | 0.000302005 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when !A1&A2&B1&B2&C1 | DC | 0.0488573 | 0.0488572 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&!A2&!B1&!B2&!C1 | DC | 1.06657e-05 | 1.06826e-05 | 0.9984 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&!A2&!B1&!B2&C1 | DC | 2.63783e-05 | 2.63783e-05 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&!A2&!B1&B2&!C1 | DC | 2.13212e-05 | 2.13212e-05 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&!A2&!B1&B2&C1 | DC | 0.0488583 | 0.0488583 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&!A2&B1&!B2&!C1 | DC | 2.13348e-05 | 2.13348e-05 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&!A2&B1&!B2&C1 | DC | 0.0202561 | 0.0202561 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&!A2&B1&B2&!C1 | DC | 0.000314677 | 0.00031466 | 1.0001 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&!A2&B1&B2&C1 | DC | 0.0488573 | 0.0488551 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&A2&!B1&!B2&!C1 | DC | 0.00121946 | 0.00121833 | 1.0009 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&A2&!B1&!B2&C1 | DC | 0.0206294 | 0.0206294 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&A2&!B1&B2&!C1 | DC | 0.0308813 | 0.0308813 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&A2&!B1&B2&C1 | DC | 0.0488612 | 0.048855 | 1.0001 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&A2&B1&!B2&!C1 | DC | 0.00237136 | 0.00237136 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&A2&B1&!B2&C1 | DC | 0.0202591 | 0.0202558 | 1.0002 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&A2&B1&B2&!C1 | DC | 0.0309718 | 0.0309714 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | leakage_power when A1&A2&B1&B2&C1 | DC | 0.0488758 | 0.0488612 | 1.0003 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__a2o21oi_1 | ff_n40C_1v95 | cell_leakage_power | DC | 0.0174723 | 0.0174714 | 1.0001 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__decap_12 | ff_n40C_1v95 | cell_leakage_power | DC | 0 | 4.05926e-08 | 0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__decap_3 | ff_n40C_1v95 | cell_leakage_power | DC | 0 | 4.05926e-08 | 0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__decap_4 | ff_n40C_1v95 | cell_leakage_power | DC | 0 | 4.05926e-08 | 0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__decap_8 | ff_n40C_1v95 | cell_leakage_power | DC | 0 | 3.72099e-08 | 0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__fill_1 | ff_n40C_1v95 | cell_leakage_power | DC | 0 | 0 |  | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__fill_2 | ff_n40C_1v95 | cell_leakage_power | DC | 0 | 0 |  | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | function Y | DC vectors | (!A) | 0->1, 1->0 |  | equal | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0204279 | 0.0204273 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [0][6] 0.01 ns, 0.43397 pF | 1.60114 | 1.60105 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.248379 | 0.248386 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [6][6] 1.5 ns, 0.43397 pF | 2.20291 | 2.203 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.118389 | 0.118383 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0102708 | 0.0102669 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [0][6] 0.01 ns, 0.43397 pF | 0.559321 | 0.559264 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [6][0] 1.5 ns, 0.0005 pF | -0.121622 | -0.121629 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [6][6] 1.5 ns, 0.43397 pF | 1.04073 | 1.04088 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0569167 | 0.0569211 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0154275 | 0.0154175 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [0][6] 0.01 ns, 0.43397 pF | 2.28938 | 2.28925 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.152904 | 0.152878 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [6][6] 1.5 ns, 0.43397 pF | 2.29052 | 2.29015 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0952011 | 0.0951669 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.00523822 | 0.00521138 | 1.0052 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [0][6] 0.01 ns, 0.43397 pF | 0.740522 | 0.739509 | 1.0014 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.135381 | 0.135334 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [6][6] 1.5 ns, 0.43397 pF | 0.912391 | 0.911292 | 1.0012 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0500418 | 0.049957 | 1.0017 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_power A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0443041 | 0.0443059 | 1.0000 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_power A->Y | [3][3] 0.122474 ns, 0.0147304 pF | -0.0322338 | -0.0322348 | 1.0000 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | capacitance A | [3][3] | 0.00520688 | 0.00520811 | 0.9998 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_capacitance A | [3][3] | 0.00549682 | 0.005498 | 0.9998 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_capacitance A | [3][3] | 0.00491694 | 0.00491823 | 0.9997 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | leakage_power when !A | DC | 1.14031e-05 | 1.14031e-05 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | leakage_power when A | DC | 0.0195431 | 0.0195431 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_leakage_power | DC | 0.00977724 | 0.00977724 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | function Y | DC vectors | (!(A&B)) | 00->1, 01->1, 10->1, 11->0 |  | equal | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.053365 | 0.0533705 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_rise A->Y | [0][6] 0.01 ns, 0.43397 pF | 2.6439 | 2.64396 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_rise A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.415138 | 0.415178 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_rise A->Y | [6][6] 1.5 ns, 0.43397 pF | 3.29823 | 3.29837 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_rise A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.187583 | 0.187587 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0180449 | 0.0180443 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_fall A->Y | [0][6] 0.01 ns, 0.43397 pF | 0.864388 | 0.864319 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_fall A->Y | [6][0] 1.5 ns, 0.0005 pF | -0.0830093 | -0.0830518 | 0.9995 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_fall A->Y | [6][6] 1.5 ns, 0.43397 pF | 1.25877 | 1.25867 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_fall A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0745294 | 0.0745308 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0499694 | 0.0499662 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_transition A->Y | [0][6] 0.01 ns, 0.43397 pF | 3.85491 | 3.8548 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.193224 | 0.193092 | 1.0007 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_transition A->Y | [6][6] 1.5 ns, 0.43397 pF | 3.85486 | 3.85478 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_transition A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.174574 | 0.174565 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0112139 | 0.0112114 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_transition A->Y | [0][6] 0.01 ns, 0.43397 pF | 1.18036 | 1.17989 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.1442 | 0.144081 | 1.0008 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_transition A->Y | [6][6] 1.5 ns, 0.43397 pF | 1.23534 | 1.23417 | 1.0009 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_transition A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0591095 | 0.0590646 | 1.0008 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_power A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0520351 | 0.052037 | 1.0000 | 5% | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_power A->Y | [3][3] 0.122474 ns, 0.0147304 pF | -0.0293133 | -0.0293145 | 1.0000 | 5% | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | timing_sense B->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_rise B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0350321 | 0.0350338 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_rise B->Y | [0][6] 0.01 ns, 0.43397 pF | 2.65414 | 2.65398 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_rise B->Y | [6][0] 1.5 ns, 0.0005 pF | 0.338185 | 0.338199 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_rise B->Y | [6][6] 1.5 ns, 0.43397 pF | 3.30499 | 3.30514 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_rise B->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.169632 | 0.169631 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_fall B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0136289 | 0.0136286 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_fall B->Y | [0][6] 0.01 ns, 0.43397 pF | 0.859628 | 0.859567 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_fall B->Y | [6][0] 1.5 ns, 0.0005 pF | -0.101171 | -0.101158 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_fall B->Y | [6][6] 1.5 ns, 0.43397 pF | 1.32675 | 1.32674 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_fall B->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0737807 | 0.0737823 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_transition B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.033147 | 0.0331445 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_transition B->Y | [0][6] 0.01 ns, 0.43397 pF | 3.93427 | 3.93421 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_transition B->Y | [6][0] 1.5 ns, 0.0005 pF | 0.170969 | 0.170889 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_transition B->Y | [6][6] 1.5 ns, 0.43397 pF | 3.93431 | 3.93421 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_transition B->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.16111 | 0.161102 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_transition B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0104138 | 0.0104127 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_transition B->Y | [0][6] 0.01 ns, 0.43397 pF | 1.18031 | 1.17988 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_transition B->Y | [6][0] 1.5 ns, 0.0005 pF | 0.147866 | 0.147795 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_transition B->Y | [6][6] 1.5 ns, 0.43397 pF | 1.27287 | 1.27165 | 1.0010 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_transition B->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0655471 | 0.0654998 | 1.0007 | 2% or 1 ps | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_power B->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0439482 | 0.0439502 | 1.0000 | 5% | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_power B->Y | [3][3] 0.122474 ns, 0.0147304 pF | -0.0293336 | -0.0293343 | 1.0000 | 5% | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | capacitance A | [3][3] | 0.00450179 | 0.00450302 | 0.9997 | 5% | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_capacitance A | [3][3] | 0.00467326 | 0.00467427 | 0.9998 | 5% | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_capacitance A | [3][3] | 0.00433031 | 0.00433177 | 0.9997 | 5% | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | capacitance B | [3][3] | 0.00401741 | 0.00401853 | 0.9997 | 5% | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | rise_capacitance B | [3][3] | 0.00415983 | 0.00416081 | 0.9998 | 5% | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | fall_capacitance B | [3][3] | 0.00387499 | 0.00387624 | 0.9997 | 5% | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | leakage_power when !A&!B | DC | 7.66184e-07 | 7.12906e-07 | 1.0747 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | leakage_power when !A&B | DC | 8.67328e-06 | 8.67328e-06 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | leakage_power when A&!B | DC | 1.17253e-05 | 1.17253e-05 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | leakage_power when A&B | DC | 0.0269055 | 0.0269055 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nand2_1 | ff_n40C_1v95 | cell_leakage_power | DC | 0.00673166 | 0.00673165 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | function Y | DC vectors | (!(A|B)) | 00->1, 01->0, 10->0, 11->0 |  | equal | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0468876 | 0.046889 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_rise A->Y | [0][6] 0.01 ns, 0.43397 pF | 3.04928 | 3.04921 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_rise A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.283666 | 0.283657 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_rise A->Y | [6][6] 1.5 ns, 0.43397 pF | 3.58166 | 3.58164 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_rise A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.189857 | 0.189855 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.021928 | 0.021932 | 0.9998 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_fall A->Y | [0][6] 0.01 ns, 0.43397 pF | 1.11985 | 1.11983 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_fall A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.0140089 | 0.0140535 | 0.9968 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_fall A->Y | [6][6] 1.5 ns, 0.43397 pF | 1.61086 | 1.61087 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_fall A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0984716 | 0.0984861 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.036176 | 0.0361771 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_transition A->Y | [0][6] 0.01 ns, 0.43397 pF | 4.25656 | 4.25648 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.18393 | 0.183882 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_transition A->Y | [6][6] 1.5 ns, 0.43397 pF | 4.25664 | 4.25647 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_transition A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.174847 | 0.174838 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0188636 | 0.0188615 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_transition A->Y | [0][6] 0.01 ns, 0.43397 pF | 1.47213 | 1.47165 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.152299 | 0.152211 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_transition A->Y | [6][6] 1.5 ns, 0.43397 pF | 1.5193 | 1.51845 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_transition A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.075255 | 0.0752051 | 1.0007 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_power A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0554181 | 0.0554195 | 1.0000 | 5% | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_power A->Y | [3][3] 0.122474 ns, 0.0147304 pF | -0.0323866 | -0.0323862 | 1.0000 | 5% | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | timing_sense B->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_rise B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0289945 | 0.0289959 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_rise B->Y | [0][6] 0.01 ns, 0.43397 pF | 3.03054 | 3.03044 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_rise B->Y | [6][0] 1.5 ns, 0.0005 pF | 0.260988 | 0.260989 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_rise B->Y | [6][6] 1.5 ns, 0.43397 pF | 3.59237 | 3.59246 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_rise B->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.17046 | 0.170461 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_fall B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0158573 | 0.0158587 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_fall B->Y | [0][6] 0.01 ns, 0.43397 pF | 1.10806 | 1.10813 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_fall B->Y | [6][0] 1.5 ns, 0.0005 pF | -0.0628146 | -0.0628137 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_fall B->Y | [6][6] 1.5 ns, 0.43397 pF | 1.59995 | 1.59997 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_fall B->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0886076 | 0.088618 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_transition B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0339864 | 0.0339873 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_transition B->Y | [0][6] 0.01 ns, 0.43397 pF | 4.25661 | 4.25646 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_transition B->Y | [6][0] 1.5 ns, 0.0005 pF | 0.178194 | 0.178131 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_transition B->Y | [6][6] 1.5 ns, 0.43397 pF | 4.25666 | 4.25648 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_transition B->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.174238 | 0.174228 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_transition B->Y | [0][0] 0.01 ns, 0.0005 pF | 0.00977944 | 0.00977858 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_transition B->Y | [0][6] 0.01 ns, 0.43397 pF | 1.46293 | 1.46268 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_transition B->Y | [6][0] 1.5 ns, 0.0005 pF | 0.15158 | 0.151495 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_transition B->Y | [6][6] 1.5 ns, 0.43397 pF | 1.5113 | 1.51072 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_transition B->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0694461 | 0.0694156 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_power B->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0439145 | 0.0439153 | 1.0000 | 5% | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_power B->Y | [3][3] 0.122474 ns, 0.0147304 pF | -0.031501 | -0.0315012 | 1.0000 | 5% | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | capacitance A | [3][3] | 0.00365831 | 0.00365913 | 0.9998 | 5% | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_capacitance A | [3][3] | 0.00376582 | 0.00376656 | 0.9998 | 5% | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_capacitance A | [3][3] | 0.00355079 | 0.0035517 | 0.9997 | 5% | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | capacitance B | [3][3] | 0.00356974 | 0.00357068 | 0.9997 | 5% | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | rise_capacitance B | [3][3] | 0.00387846 | 0.00387947 | 0.9997 | 5% | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | fall_capacitance B | [3][3] | 0.00326103 | 0.00326189 | 0.9997 | 5% | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | leakage_power when !A&!B | DC | 1.16822e-05 | 1.16822e-05 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | leakage_power when !A&B | DC | 0.0195433 | 0.0195433 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | leakage_power when A&!B | DC | 0.000475136 | 0.000475137 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | leakage_power when A&B | DC | 0.0195489 | 0.0195489 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__nor2_1 | ff_n40C_1v95 | cell_leakage_power | DC | 0.00989476 | 0.00989476 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tap_1 | ff_n40C_1v95 | cell_leakage_power | DC | 2.9491e-14 | 2.9491e-14 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tiehi_1 | ff_n40C_1v95 | function HI | DC vectors | 1 | ->1 |  | equal | pass |
| kontakt_sc__tiehi_1 | ff_n40C_1v95 | cell_leakage_power | DC | 0.00977153 | 0.00977165 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tielo_1 | ff_n40C_1v95 | function LO | DC vectors | 0 | ->0 |  | equal | pass |
| kontakt_sc__tielo_1 | ff_n40C_1v95 | cell_leakage_power | DC | 6.06351e-06 | 5.73539e-06 | 1.0572 | 10%, 0: < 1e-06 nW | pass |
