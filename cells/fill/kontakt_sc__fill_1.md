# kontakt_sc__fill_1

kontakt_sc__fill_1: filler, 1 site, no devices. The row as cells/row.py draws it (boundary, areaid.standardc, n-well, hvtp, the logic cells' nsdm/psdm bands, the VPWR, VGND, VPB, VNB pins), so that it abuts every cell of ours and the kit's, with its rails in met1 alone: a filler has nothing to strap to a rail, so it draws no li1 under the rails and no mcon, two cuts a site that would join nothing (the rails run on in met1; a neighbour's li1 rail ends at its own edge).

Layout `cells/fill/kontakt_sc__fill_1.py`, schematic `kontakt_sc__fill_1.spice`, LEF `kontakt_sc__fill_1.lef`, Verilog `kontakt_sc__fill_1.v`, Liberty `lib/kontakt_sc__<corner>.lib`.

## Footprint

| | kontakt_sc__fill_1 | sky130_fd_sc_hd__fill_1 |
|---|---|---|
| size um | 0.46 x 2.72 (1 site(s)) | 0.46 x 2.72 (1 site(s)) |
| area um2 | 1.2512 | 1.2512 |

## Pins

| pin | direction | use |
|---|---|---|
| VPWR | inout | power |
| VGND | inout | ground |
| VPB | inout | power |
| VNB | inout | ground |

## tt_025C_1v80 (tt, 25 C, 1.8 V)

| figure | kontakt_sc__fill_1 | sky130_fd_sc_hd__fill_1 | ratio |
|---|---|---|---|
| area um2 | 1.251 | not in the kit's Liberty | |
| leakage nW | 0 | not in the kit's Liberty | |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__fill_1 simulated | sky130_fd_sc_hd__fill_1 simulated | sky130_fd_sc_hd__fill_1 kit Liberty |
|---|---|---|---|
| tt_025C_1v80 | 0 | 0 | not in the kit's Liberty |

## ss_100C_1v60 (ss, 100 C, 1.6 V)

| figure | kontakt_sc__fill_1 | sky130_fd_sc_hd__fill_1 | ratio |
|---|---|---|---|
| area um2 | 1.251 | not in the kit's Liberty | |
| leakage nW | 0 | not in the kit's Liberty | |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__fill_1 simulated | sky130_fd_sc_hd__fill_1 simulated | sky130_fd_sc_hd__fill_1 kit Liberty |
|---|---|---|---|
| ss_100C_1v60 | 0 | 0 | not in the kit's Liberty |

## ff_n40C_1v95 (ff, -40 C, 1.95 V)

| figure | kontakt_sc__fill_1 | sky130_fd_sc_hd__fill_1 | ratio |
|---|---|---|---|
| area um2 | 1.251 | not in the kit's Liberty | |
| leakage nW | 0 | not in the kit's Liberty | |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__fill_1 simulated | sky130_fd_sc_hd__fill_1 simulated | sky130_fd_sc_hd__fill_1 kit Liberty |
|---|---|---|---|
| ff_n40C_1v95 | 0 | 0 | not in the kit's Liberty |

## Pictures

![Layout](kontakt_sc__fill_1.layout.png)

Figures of ours come from our own ngspice characterization of the Magic R+C extracted layout (combined model library); the kit's from its published Liberty.
