# Independent verification of the committed Liberty

Written by `python3 -m signoff.verify report reports/` (signoff/verify.py): a second ngspice bench that shares only the Magic R+C extracted netlist and the kit's model library with the characterizer; PWL stimulus, one copy of the cell per table point, `.meas` in the deck; the Liberty read with liberty-parser. Leakage DC options: gmin=1e-30, abstol=1e-30, reltol=1e-06; transient reltol 0.0001, largest step 1/20 of the fastest input ramp.

Tolerances: delays and transitions 2% or 1 ps (whichever larger), pin capacitance 5%, internal power 5%, leakage 10%; ratio = Liberty / simulated.

Result: 93 of 93 checks pass, 0 fail.

## Worst ratio per figure kind

| figure | worst ratio |
|---|---|
| capacitance | 0.9998 |
| cell_fall | 0.9997 |
| cell_leakage_power | 1.0000 |
| cell_rise | 0.9998 |
| fall_capacitance | 0.9997 |
| fall_power | 1.0000 |
| fall_transition | 0.9964 |
| leakage_power | 0.9971 |
| rise_capacitance | 0.9999 |
| rise_power | 0.9999 |
| rise_transition | 0.9996 |

## Leakage, ours beside the kit's cell of the same function

Both simulated on this bench in the same ngspice run (the kit cell cut out of the kit GDS and extracted the same way); mean over the input states.

| cell | corner | ours simulated nW | kit cell | kit simulated nW | kit Liberty nW |
|---|---|---|---|---|---|
| kontakt_sc__inv_2 | tt_025C_1v80 | 0.002899 | sky130_fd_sc_hd__inv_2 | 0.002914 | 0.004248 |
| kontakt_sc__inv_2 | ss_100C_1v60 | 0.006918 | sky130_fd_sc_hd__inv_2 | 0.006788 | 4.574 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | 0.009778 | sky130_fd_sc_hd__inv_2 | 0.009451 | 0.006236 |
| kontakt_sc__tap_1 | tt_025C_1v80 | 2.352e-08 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 2.352e-08 | not in the kit Liberty |
| kontakt_sc__tap_1 | ss_100C_1v60 | 0.0005666 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 0.0005666 | not in the kit Liberty |
| kontakt_sc__tap_1 | ff_n40C_1v95 | 2.949e-14 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 2.949e-14 | not in the kit Liberty |

Well taps: the n-well/substrate junction added from the layout (`sky130_fd_pr__model__parasitic__diode_pd2nw` of the combined model library, anode VGND, cathode VPWR):

- kontakt_sc__tap_1: nwell area 1.3482 um2, perimeter 4.890 um
- sky130_fd_sc_hd__tapvpwrvgnd_1: nwell area 1.3482 um2, perimeter 4.890 um

## Every checked figure

| cell | corner | figure | point | Liberty | simulated | ratio | tolerance | result |
|---|---|---|---|---|---|---|---|---|
| kontakt_sc__inv_2 | tt_025C_1v80 | function Y | DC vectors | (!A) | 0->1, 1->0 |  | equal | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0233183 | 0.0233151 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [0][6] 0.01 ns, 0.331431 pF | 1.34881 | 1.34911 | 0.9998 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.275166 | 0.275169 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [6][6] 1.5 ns, 0.331431 pF | 2.04084 | 2.04094 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_rise A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.125237 | 0.125238 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0133876 | 0.0133879 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [0][6] 0.01 ns, 0.331431 pF | 0.594972 | 0.595076 | 0.9998 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [6][0] 1.5 ns, 0.0005 pF | -0.0356753 | -0.0356697 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [6][6] 1.5 ns, 0.331431 pF | 1.16288 | 1.16302 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_fall A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0740706 | 0.0740772 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0173361 | 0.0173433 | 0.9996 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [0][6] 0.01 ns, 0.331431 pF | 1.92419 | 1.924 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.154229 | 0.154171 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [6][6] 1.5 ns, 0.331431 pF | 1.92516 | 1.925 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_transition A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0915727 | 0.0915545 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.00700437 | 0.00702425 | 0.9972 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [0][6] 0.01 ns, 0.331431 pF | 0.78468 | 0.784177 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.13457 | 0.13453 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [6][6] 1.5 ns, 0.331431 pF | 0.914284 | 0.913117 | 1.0013 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_transition A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0526501 | 0.0526283 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_power A->Y | [3][3] 0.122474 ns, 0.012873 pF | 0.0344988 | 0.0345004 | 1.0000 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_power A->Y | [3][3] 0.122474 ns, 0.012873 pF | -0.0242344 | -0.024234 | 1.0000 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | capacitance A | [3][3] | 0.00465216 | 0.00465308 | 0.9998 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | rise_capacitance A | [3][3] | 0.00488283 | 0.00488345 | 0.9999 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | fall_capacitance A | [3][3] | 0.00442148 | 0.00442271 | 0.9997 | 5% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | leakage_power when !A | DC | 0.000394929 | 0.000394928 | 1.0000 | 10% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | leakage_power when A | DC | 0.00540258 | 0.00540254 | 1.0000 | 10% | pass |
| kontakt_sc__inv_2 | tt_025C_1v80 | cell_leakage_power | DC | 0.00289876 | 0.00289874 | 1.0000 | 10% | pass |
| kontakt_sc__tap_1 | tt_025C_1v80 | cell_leakage_power | DC | 2.35184e-08 | 2.35185e-08 | 1.0000 | 10% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | function Y | DC vectors | (!A) | 0->1, 1->0 |  | equal | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0317945 | 0.0317894 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [0][6] 0.01 ns, 0.704966 pF | 3.87812 | 3.87851 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [6][0] 5 ns, 0.0005 pF | 0.697306 | 0.697363 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [6][6] 5 ns, 0.704966 pF | 6.36841 | 6.36857 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_rise A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.237654 | 0.237657 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0186898 | 0.0186859 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [0][6] 0.01 ns, 0.704966 pF | 1.86956 | 1.8697 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [6][0] 5 ns, 0.0005 pF | -0.0521182 | -0.052117 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [6][6] 5 ns, 0.704966 pF | 4.01545 | 4.01587 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_fall A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.155222 | 0.155231 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0242192 | 0.024225 | 0.9998 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [0][6] 0.01 ns, 0.704966 pF | 5.47229 | 5.472 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [6][0] 5 ns, 0.0005 pF | 0.413892 | 0.413755 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [6][6] 5 ns, 0.704966 pF | 5.47975 | 5.47927 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_transition A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.16872 | 0.168702 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0109926 | 0.0110069 | 0.9987 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [0][6] 0.01 ns, 0.704966 pF | 2.50885 | 2.50803 | 1.0003 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [6][0] 5 ns, 0.0005 pF | 0.380917 | 0.380655 | 1.0007 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [6][6] 5 ns, 0.704966 pF | 2.88059 | 2.8788 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_transition A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0991722 | 0.0991286 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_power A->Y | [3][3] 0.223607 ns, 0.0187745 pF | 0.0351525 | 0.035155 | 0.9999 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_power A->Y | [3][3] 0.223607 ns, 0.0187745 pF | -0.0266018 | -0.0266008 | 1.0000 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | capacitance A | [3][3] | 0.00450588 | 0.00450677 | 0.9998 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | rise_capacitance A | [3][3] | 0.00468233 | 0.00468284 | 0.9999 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | fall_capacitance A | [3][3] | 0.00432943 | 0.00433069 | 0.9997 | 5% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | leakage_power when !A | DC | 0.0105566 | 0.0105559 | 1.0001 | 10% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | leakage_power when A | DC | 0.00328107 | 0.00328108 | 1.0000 | 10% | pass |
| kontakt_sc__inv_2 | ss_100C_1v60 | cell_leakage_power | DC | 0.00691881 | 0.00691847 | 1.0000 | 10% | pass |
| kontakt_sc__tap_1 | ss_100C_1v60 | cell_leakage_power | DC | 0.00056665 | 0.00056665 | 1.0000 | 10% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | function Y | DC vectors | (!A) | 0->1, 1->0 |  | equal | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | timing_sense A->Y | DC vectors | negative_unate | negative_unate |  | equal | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0200711 | 0.0200701 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [0][6] 0.01 ns, 0.43397 pF | 1.60166 | 1.60186 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.247508 | 0.247512 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [6][6] 1.5 ns, 0.43397 pF | 2.20364 | 2.20368 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_rise A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.118163 | 0.118159 | 1.0000 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0102411 | 0.0102441 | 0.9997 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [0][6] 0.01 ns, 0.43397 pF | 0.558955 | 0.558905 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [6][0] 1.5 ns, 0.0005 pF | -0.122315 | -0.122322 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [6][6] 1.5 ns, 0.43397 pF | 1.04006 | 1.04042 | 0.9997 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_fall A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0568959 | 0.0568992 | 0.9999 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.0149883 | 0.014993 | 0.9997 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [0][6] 0.01 ns, 0.43397 pF | 2.29169 | 2.29157 | 1.0001 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.152066 | 0.152006 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [6][6] 1.5 ns, 0.43397 pF | 2.29286 | 2.29241 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_transition A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0949052 | 0.0948894 | 1.0002 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [0][0] 0.01 ns, 0.0005 pF | 0.00506465 | 0.00508271 | 0.9964 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [0][6] 0.01 ns, 0.43397 pF | 0.739439 | 0.738966 | 1.0006 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [6][0] 1.5 ns, 0.0005 pF | 0.135131 | 0.135075 | 1.0004 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [6][6] 1.5 ns, 0.43397 pF | 0.912223 | 0.910848 | 1.0015 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_transition A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0499277 | 0.0498809 | 1.0009 | 2% or 1 ps | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_power A->Y | [3][3] 0.122474 ns, 0.0147304 pF | 0.0436171 | 0.0436185 | 1.0000 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_power A->Y | [3][3] 0.122474 ns, 0.0147304 pF | -0.0319774 | -0.0319773 | 1.0000 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | capacitance A | [3][3] | 0.00481579 | 0.00481638 | 0.9999 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | rise_capacitance A | [3][3] | 0.00508949 | 0.00509008 | 0.9999 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | fall_capacitance A | [3][3] | 0.0045421 | 0.00454267 | 0.9999 | 5% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | leakage_power when !A | DC | 1.21659e-05 | 1.22014e-05 | 0.9971 | 10% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | leakage_power when A | DC | 0.0195438 | 0.0195437 | 1.0000 | 10% | pass |
| kontakt_sc__inv_2 | ff_n40C_1v95 | cell_leakage_power | DC | 0.00977797 | 0.00977795 | 1.0000 | 10% | pass |
| kontakt_sc__tap_1 | ff_n40C_1v95 | cell_leakage_power | DC | 2.9491e-14 | 2.9491e-14 | 1.0000 | 10% | pass |
