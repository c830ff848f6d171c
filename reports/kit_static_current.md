# static_current over sky130_fd_sc_hd

Written by kontaktlint.checks.static_current.kit_report (rules in its docstring). Every combinational cell of the kit's Liberty held at DC, every input vector, from the kit's SPICE and CDL schematics side by side; the cells in batches, one a worker, each batch in one ngspice session a corner (each DUT with sources of its own); inputs at 0 or Vdd, outputs open, VPB on VPWR, VNB on VGND. The current of a vector is what the sources at Vdd deliver (VPWR with VPB, other power pins, inputs at 1).

## The bound

MULTIPLE (100) x the largest per-vector current of our cells (their schematics, every vector) at the corner:

| corner | our largest | cell | vector | bound |
|---|---|---|---|---|
| tt_025C_1v80 | 7.56e-12 A | kontakt_sc__a2o21oi_1 | A1=0 A2=0 B1=0 B2=1 C1=1 | 7.56e-10 A |
| ss_100C_1v60 | 1.41e-11 A | kontakt_sc__a2o21oi_1 | A1=0 A2=1 B1=0 B2=0 C1=1 | 1.41e-09 A |
| ff_n40C_1v95 | 2.51e-11 A | kontakt_sc__a2o21oi_1 | A1=0 A2=0 B1=1 B2=1 C1=1 | 2.51e-09 A |

Why 100: the kit cell that leaks most without a finding, lpflow_isobufsrc_16 (cdl, ss_100C_1v60, A=1 SLEEP=0), draws 6.6x our largest (the last table); a DC path through on devices draws tens of uA, more than 10^4 x the bound (the notes' pseudo-nMOS inverter and a NAND2 with a pull-up gate on VGND, tests/test_68_static_current.py).

Our cells, largest current per corner (A):

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| kontakt_sc__a2o21oi_1 | 7.56e-12 | 1.41e-11 | 2.51e-11 |
| kontakt_sc__decap_4 | -6.94e-18 | 2.08e-17 | 1.39e-17 |
| kontakt_sc__fill_1 | 0 | 0 | 0 |
| kontakt_sc__inv_2 | 3.02e-12 | 5.68e-12 | 1e-11 |
| kontakt_sc__nand2_1 | 7.12e-12 | 5.68e-12 | 1.38e-11 |
| kontakt_sc__nor2_1 | 3.02e-12 | 5.68e-12 | 1e-11 |
| kontakt_sc__tap_1 | 0 | 0 | 0 |
| kontakt_sc__tiehi_1 | 1.51e-12 | 7.12e-13 | 5.02e-12 |
| kontakt_sc__tielo_1 | 1.21e-13 | 2.84e-12 | 1.49e-14 |

## The run

- cells: 347 combinational cells of sky130_fd_sc_hd__tt_025C_1v80.lib; corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95; views: spice, cdl
- ngspice sessions: 12 (4 batches x 3 corners, 0 split); our cells' bound: one more a corner; vectors run (both views): tt_025C_1v80 9056, ss_100C_1v60 9056, ff_n40C_1v95 9056
- cells not run: 0
- findings: 4 in 1 cells (spice view 2, cdl view 2)
- time: 1075 s wall on 4 workers, 1980 s CPU (every process, ngspice and Python), ngspice 2752 s wall summed over the sessions

| kind | findings | cells | what it means | kit at fault, or a rule the check lacks |
|---|---|---|---|---|
| over_bound | 4 | 1 | an input vector at which the cell, held at DC, draws more current than the corner's bound (MULTIPLE x the largest our cells draw) | Neither the kit's cell nor a rule the check lacks: the models. dlygate4sd3_1 at ss_100C_1v60 only (both schematics, both vectors, 0.43 uA; 3 pA at tt, 6 pA at ff): the combined model library's ss section gives the pfet_01v8_hvt of w 0.42 um, l 0.5 um that its second and third stages use 0.44 uA at Vgs = 0, Vds = 1.6 V, 100 C, where tt and ff give 0.17 pA for the same device and bias; the kit's Liberty states the cell at 2.9 nA at that corner. A model fault, and a real warning for any design simulated at ss with that device. |

## Worst examples (the 8 largest currents over the bound)

| cell | view | corner | vector | current A | x bound |
|---|---|---|---|---|---|
| dlygate4sd3_1 | cdl | ss_100C_1v60 | A=1 | 4.29e-07 | 304 |
| dlygate4sd3_1 | spice | ss_100C_1v60 | A=1 | 4.29e-07 | 304 |
| dlygate4sd3_1 | cdl | ss_100C_1v60 | A=0 | 4.29e-07 | 304 |
| dlygate4sd3_1 | spice | ss_100C_1v60 | A=0 | 4.29e-07 | 304 |

## Outputs off the rails (reported, not judged)

An output between 0.1 and 0.9 of Vdd at DC (a three-state output while its Liberty three_state holds is open, not counted): 4 (vector, output) points, in 1 cell view(s).

| cell | view | corner | vector | output | V | current A |
|---|---|---|---|---|---|---|
| lpflow_lsbuf_lh_isowell_4 | spice | ff_n40C_1v95 | A=0 | X | 0.649 | 4.53e-12 |
| lpflow_lsbuf_lh_isowell_4 | spice | ff_n40C_1v95 | A=1 | X | 1.601 | 4.55e-12 |
| lpflow_lsbuf_lh_isowell_4 | spice | tt_025C_1v80 | A=0 | X | 0.492 | 1.79e-12 |
| lpflow_lsbuf_lh_isowell_4 | spice | tt_025C_1v80 | A=1 | X | 1.539 | 1.81e-12 |

Reading: a fault of the kit's SPICE netlist, not of the cell as the CDL draws it. In the SPICE (extracted) lpflow_lsbuf_lh_isowell_4, the sources of the output stage's four nfets and of the nfets gated by A sit on a net a_424_82# joined to no pin: from it, only nfets gated by A lead on, to internal nodes; the CDL has them on VGND. Its output then sits off the rails at tt and ff, and at ss it is 1.59 V at A=0, where the CDL gives 0 V: the wrong level on a rail, which no rule of this check sees (a rule it lacks: the DC level of each output against the Liberty's function). Every other cell's two schematics agree within 0.1 % in their largest current.

## Largest below the bound (the 8 cells closest to it, per view and corner)

| cell | view | corner | vector | current A | x bound | x our largest |
|---|---|---|---|---|---|---|
| lpflow_isobufsrc_16 | cdl | ss_100C_1v60 | A=1 SLEEP=0 | 9.33e-11 | 0.0662 | 6.6 |
| lpflow_isobufsrc_16 | spice | ss_100C_1v60 | A=1 SLEEP=0 | 9.33e-11 | 0.0662 | 6.6 |
| lpflow_clkinvkapwr_16 | spice | tt_025C_1v80 | A=1 | 3.64e-11 | 0.0481 | 4.81 |
| clkinv_16 | spice | tt_025C_1v80 | A=1 | 3.64e-11 | 0.0481 | 4.81 |
| lpflow_clkinvkapwr_16 | cdl | tt_025C_1v80 | A=1 | 3.64e-11 | 0.0481 | 4.81 |
| clkinv_16 | cdl | tt_025C_1v80 | A=1 | 3.64e-11 | 0.0481 | 4.81 |
| clkinv_16 | cdl | ff_n40C_1v95 | A=1 | 1.17e-10 | 0.0464 | 4.64 |
| lpflow_clkinvkapwr_16 | cdl | ff_n40C_1v95 | A=1 | 1.17e-10 | 0.0464 | 4.64 |
