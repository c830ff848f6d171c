# Independent verification of the committed Liberty

Written by `python3 -m signoff.verify report reports/` (signoff/verify.py): a second ngspice bench that shares only the Magic R+C extracted netlist and the kit's model library with the characterizer; PWL stimulus, one copy of the cell per table point, `.meas` in the deck; the Liberty read with liberty-parser. Leakage DC options: gmin=1e-30, abstol=1e-30, reltol=1e-06 (reached by continuation, each operating point from the one before: gmin and abstol 1e-12, 1e-15, 1e-18, 1e-21, 1e-24, 1e-27); transient reltol 0.0001, largest step 1/20 of the fastest input ramp.

Tolerances: delays and transitions 2% or 1 ps (whichever larger), pin capacitance 5%, internal power 5%, leakage 10% (a published 0 must simulate below 1e-06 nW); ratio = Liberty / simulated.

Result: 111 of 111 checks pass, 0 fail.

## Worst ratio per figure kind

| figure | worst ratio |
|---|---|
| capacitance | 0.9997 |
| cell_fall | 1.0009 |
| cell_leakage_power | -0.0000 |
| cell_rise | 0.9997 |
| fall_capacitance | 0.9996 |
| fall_power | 1.0000 |
| fall_transition | 0.9942 |
| leakage_power | 0.9980 |
| rise_capacitance | 0.9998 |
| rise_power | 0.9999 |
| rise_transition | 1.0005 |

## Leakage, ours beside the kit's cell of the same function

Both simulated on this bench in the same DC pass, one deck a cell with the same options (the kit cell cut out of the kit GDS and extracted the same way); mean over the input states.

| cell | corner | ours simulated nW | kit cell | kit simulated nW | kit Liberty nW |
|---|---|---|---|---|---|
| kontakt_sc__decap_4 | tt_025C_1v80 | 6.089e-08 | sky130_fd_sc_hd__decap_4 | 0 | 0.00324 |
| kontakt_sc__decap_4 | ss_100C_1v60 | -6.245e-09 | sky130_fd_sc_hd__decap_4 | 1.318e-08 | 0.003113 |
| kontakt_sc__decap_4 | ff_n40C_1v95 | -1.691e-09 | sky130_fd_sc_hd__decap_4 | -1.691e-08 | 0.003802 |
| kontakt_sc__fill_1 | tt_025C_1v80 | 0 | sky130_fd_sc_hd__fill_1 | 0 | not in the kit Liberty |
| kontakt_sc__fill_1 | ss_100C_1v60 | 0 | sky130_fd_sc_hd__fill_1 | 0 | not in the kit Liberty |
| kontakt_sc__fill_1 | ff_n40C_1v95 | 0 | sky130_fd_sc_hd__fill_1 | 0 | not in the kit Liberty |
| kontakt_sc__inv_2 | tt_025C_1v80 | 0.0029 | sky130_fd_sc_hd__inv_2 | 0.002913 | 0.004248 |
| kontakt_sc__inv_2 | ss_100C_1v60 | 0.006875 | sky130_fd_sc_hd__inv_2 | 0.006787 | 4.574 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | 0.009777 | sky130_fd_sc_hd__inv_2 | 0.009451 | 0.006236 |
| kontakt_sc__tap_1 | tt_025C_1v80 | 2.352e-08 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 2.352e-08 | not in the kit Liberty |
| kontakt_sc__tap_1 | ss_100C_1v60 | 0.0005666 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 0.0005666 | not in the kit Liberty |
| kontakt_sc__tap_1 | ff_n40C_1v95 | 2.949e-14 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 2.949e-14 | not in the kit Liberty |
| kontakt_sc__tiehi_1 | tt_025C_1v80 | 0.002702 | sky130_fd_sc_hd__conb_1 | 6.557e-08 | 0.00324 |
| kontakt_sc__tiehi_1 | ss_100C_1v60 | 0.003847 | sky130_fd_sc_hd__conb_1 | 1.388e-08 | 0.003033 |
| kontakt_sc__tiehi_1 | ff_n40C_1v95 | 0.009772 | sky130_fd_sc_hd__conb_1 | 7.442e-08 | 0.003802 |
| kontakt_sc__tielo_1 | tt_025C_1v80 | 0.0001987 | sky130_fd_sc_hd__conb_1 | 6.557e-08 | 0.00324 |
| kontakt_sc__tielo_1 | ss_100C_1v60 | 0.006626 | sky130_fd_sc_hd__conb_1 | 1.388e-08 | 0.003033 |
| kontakt_sc__tielo_1 | ff_n40C_1v95 | 6.06e-06 | sky130_fd_sc_hd__conb_1 | 7.442e-08 | 0.003802 |

Well taps: the n-well/substrate junction added from the layout (`sky130_fd_pr__model__parasitic__diode_pd2nw` of the combined model library, anode VGND, cathode VPWR):

- kontakt_sc__tap_1: nwell area 1.3482 um2, perimeter 4.890 um
- sky130_fd_sc_hd__tapvpwrvgnd_1: nwell area 1.3482 um2, perimeter 4.890 um

## Every checked figure

| cell | corner | figure | point | Liberty | simulated | ratio | tolerance | result |
|---|---|---|---|---|---|---|---|---|
| kontakt_sc__decap_4 | tt_025C_1v80 | cell_leakage_power | DC | 0 | 6.08888e-08 | 0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__fill_1 | tt_025C_1v80 | cell_leakage_power | DC | 0 | 0 |  | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | function Y | DC vectors | (!A) | 0->1, 1->0 |  | equal | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0237823 | 0.0237772 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [0][6] 0.01 ns, 0.331431 pF | 1.34844 | 1.34887 | 0.9997 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.277198 | 0.277209 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [6][6] 1.5 ns, 0.331431 pF | 2.04056 | 2.04066 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.125537 | 0.125538 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0135425 | 0.0135418 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [0][6] 0.01 ns, 0.331431 pF | 0.595468 | 0.595549 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [6][0] 1.5 ns, 0.0005 pF | -0.0342653 | -0.034262 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [6][6] 1.5 ns, 0.331431 pF | 1.16336 | 1.16349 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0741845 | 0.0741911 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0177347 | 0.0177429 | 0.9995 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [0][6] 0.01 ns, 0.331431 pF | 1.92228 | 1.92223 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.155806 | 0.155739 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [6][6] 1.5 ns, 0.331431 pF | 1.92338 | 1.92322 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0918332 | 0.0918154 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.00721931 | 0.00724439 | 0.9965 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [0][6] 0.01 ns, 0.331431 pF | 0.784867 | 0.784539 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.135225 | 0.135185 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [6][6] 1.5 ns, 0.331431 pF | 0.914465 | 0.91331 | 1.0013 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0526933 | 0.0526749 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_power A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0350869 | 0.0350885 | 1.0000 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_power A->Y | [3][3] 0.122474 ns, 0.012873 pF | -0.0244512 | -0.0244507 | 1.0000 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | capacitance A | [3][3] | 0.0050372 | 0.00503842 | 0.9998 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_capacitance A | [3][3] | 0.00528208 | 0.00528288 | 0.9998 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_capacitance A | [3][3] | 0.00479232 | 0.00479397 | 0.9997 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | leakage_power when !A | DC | 0.000394959 | 0.000395768 | 0.9980 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | leakage_power when A | DC | 0.00540349 | 0.00540349 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_leakage_power | DC | 0.00289923 | 0.00289963 | 0.9999 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tap_1 | tt_025C_1v80 | cell_leakage_power | DC | 2.35184e-08 | 2.35184e-08 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tiehi_1 | tt_025C_1v80 | function HI | DC vectors | 1 | ->1 |  | equal | pass |
| kontakt_sc__tiehi_1 | tt_025C_1v80 | cell_leakage_power | DC | 0.00270196 | 0.00270196 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tielo_1 | tt_025C_1v80 | function LO | DC vectors | 0 | ->0 |  | equal | pass |
| kontakt_sc__tielo_1 | tt_025C_1v80 | cell_leakage_power | DC | 0.000198704 | 0.000198703 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__decap_4 | ss_100C_1v60 | cell_leakage_power | DC | 0 | -6.245e-09 | -0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__fill_1 | ss_100C_1v60 | cell_leakage_power | DC | 0 | 0 |  | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | function Y | DC vectors | (!A) | 0->1, 1->0 |  | equal | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0325648 | 0.0325597 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [0][6] 0.01 ns, 0.704966 pF | 3.87752 | 3.87794 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [6][0] 5 ns, 0.0005 pF | 0.703253 | 0.703315 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [6][6] 5 ns, 0.704966 pF | 6.36786 | 6.36801 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.238185 | 0.238187 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0190495 | 0.0190472 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [0][6] 0.01 ns, 0.704966 pF | 1.87086 | 1.87095 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [6][0] 5 ns, 0.0005 pF | -0.0474691 | -0.0474286 | 1.0009 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [6][6] 5 ns, 0.704966 pF | 4.01663 | 4.01705 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.155482 | 0.15549 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0246932 | 0.0246998 | 0.9997 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [0][6] 0.01 ns, 0.704966 pF | 5.46839 | 5.46816 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [6][0] 5 ns, 0.0005 pF | 0.417872 | 0.417652 | 1.0005 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [6][6] 5 ns, 0.704966 pF | 5.47595 | 5.47542 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.16904 | 0.169031 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0112456 | 0.0112547 | 0.9992 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [0][6] 0.01 ns, 0.704966 pF | 2.50968 | 2.50896 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [6][0] 5 ns, 0.0005 pF | 0.383213 | 0.382998 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [6][6] 5 ns, 0.704966 pF | 2.88111 | 2.87935 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0991827 | 0.0991424 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_power A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0356182 | 0.0356208 | 0.9999 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_power A->Y | [3][3] 0.223607 ns, 0.0187745 pF | -0.0267725 | -0.0267717 | 1.0000 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | capacitance A | [3][3] | 0.00488437 | 0.00488563 | 0.9997 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_capacitance A | [3][3] | 0.00507248 | 0.00507325 | 0.9998 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_capacitance A | [3][3] | 0.00469627 | 0.00469801 | 0.9996 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | leakage_power when !A | DC | 0.010504 | 0.0105047 | 0.9999 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | leakage_power when A | DC | 0.00324467 | 0.00324467 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_leakage_power | DC | 0.00687435 | 0.00687469 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tap_1 | ss_100C_1v60 | cell_leakage_power | DC | 0.00056665 | 0.00056665 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tiehi_1 | ss_100C_1v60 | function HI | DC vectors | 1 | ->1 |  | equal | pass |
| kontakt_sc__tiehi_1 | ss_100C_1v60 | cell_leakage_power | DC | 0.00384713 | 0.00384713 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tielo_1 | ss_100C_1v60 | function LO | DC vectors | 0 | ->0 |  | equal | pass |
| kontakt_sc__tielo_1 | ss_100C_1v60 | cell_leakage_power | DC | 0.00662567 | 0.00662567 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__decap_4 | ff_n40C_1v95 | cell_leakage_power | DC | 0 | -1.69135e-09 | -0.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__fill_1 | ff_n40C_1v95 | cell_leakage_power | DC | 0 | 0 |  | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | function Y | DC vectors | (!A) | 0->1, 1->0 |  | equal | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0204293 | 0.0204258 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [0][6] 0.01 ns, 0.43397 pF | 1.60104 | 1.60122 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.248386 | 0.248386 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [6][6] 1.5 ns, 0.43397 pF | 2.20297 | 2.20301 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.118386 | 0.118382 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0102636 | 0.0102659 | 0.9998 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [0][6] 0.01 ns, 0.43397 pF | 0.559346 | 0.559317 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [6][0] 1.5 ns, 0.0005 pF | -0.121624 | -0.12163 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [6][6] 1.5 ns, 0.43397 pF | 1.04055 | 1.04091 | 0.9997 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0569197 | 0.056923 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0154132 | 0.0154165 | 0.9998 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [0][6] 0.01 ns, 0.43397 pF | 2.28943 | 2.28922 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.152924 | 0.152877 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [6][6] 1.5 ns, 0.43397 pF | 2.29053 | 2.29007 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0951822 | 0.0951623 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0051888 | 0.00521908 | 0.9942 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [0][6] 0.01 ns, 0.43397 pF | 0.740282 | 0.739326 | 1.0013 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.135381 | 0.135333 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [6][6] 1.5 ns, 0.43397 pF | 0.912389 | 0.911034 | 1.0015 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0499925 | 0.0499469 | 1.0009 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_power A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0443053 | 0.0443061 | 1.0000 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_power A->Y | [3][3] 0.122474 ns, 0.0147304 pF | -0.0322337 | -0.0322339 | 1.0000 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | capacitance A | [3][3] | 0.00520756 | 0.00520834 | 0.9998 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_capacitance A | [3][3] | 0.00549749 | 0.00549841 | 0.9998 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_capacitance A | [3][3] | 0.00491763 | 0.00491827 | 0.9999 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | leakage_power when !A | DC | 1.13794e-05 | 1.13964e-05 | 0.9985 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | leakage_power when A | DC | 0.0195428 | 0.0195431 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_leakage_power | DC | 0.00977709 | 0.00977726 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tap_1 | ff_n40C_1v95 | cell_leakage_power | DC | 2.9491e-14 | 2.9491e-14 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tiehi_1 | ff_n40C_1v95 | function HI | DC vectors | 1 | ->1 |  | equal | pass |
| kontakt_sc__tiehi_1 | ff_n40C_1v95 | cell_leakage_power | DC | 0.00977153 | 0.00977153 | 1.0000 | 10%, 0: < 1e-06 nW | pass |
| kontakt_sc__tielo_1 | ff_n40C_1v95 | function LO | DC vectors | 0 | ->0 |  | equal | pass |
| kontakt_sc__tielo_1 | ff_n40C_1v95 | cell_leakage_power | DC | 6.05675e-06 | 6.06012e-06 | 0.9994 | 10%, 0: < 1e-06 nW | pass |
