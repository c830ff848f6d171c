# kontakt_sc__fill_2

kontakt_sc__fill_2: filler, 2 sites, no devices: kontakt_sc__fill_1's construction (cells/fill/filler.py) 2 sites wide, rails in met1 alone.

Layout `cells/fill/kontakt_sc__fill_2.py`, schematic `kontakt_sc__fill_2.spice`, LEF `kontakt_sc__fill_2.lef`, Verilog `kontakt_sc__fill_2.v`, Liberty `lib/kontakt_sc__<corner>.lib`.

## Footprint

| | kontakt_sc__fill_2 | sky130_fd_sc_hd__fill_2 |
|---|---|---|
| size um | 0.92 x 2.72 (2 site(s)) | 0.92 x 2.72 (2 site(s)) |
| area um2 | 2.5024 | 2.5024 |

## Pins

| pin | direction | use |
|---|---|---|
| VPWR | inout | power |
| VGND | inout | ground |
| VPB | inout | power |
| VNB | inout | ground |

## tt_025C_1v80 (tt, 25 C, 1.8 V)

| figure | kontakt_sc__fill_2 | sky130_fd_sc_hd__fill_2 | ratio |
|---|---|---|---|
| area um2 | 2.502 | not in the kit's Liberty | |
| leakage nW | 0 | not in the kit's Liberty | |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__fill_2 simulated | sky130_fd_sc_hd__fill_2 simulated | sky130_fd_sc_hd__fill_2 kit Liberty |
|---|---|---|---|
| tt_025C_1v80 | 0 | 0 | not in the kit's Liberty |

## ss_100C_1v60 (ss, 100 C, 1.6 V)

| figure | kontakt_sc__fill_2 | sky130_fd_sc_hd__fill_2 | ratio |
|---|---|---|---|
| area um2 | 2.502 | not in the kit's Liberty | |
| leakage nW | 0 | not in the kit's Liberty | |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__fill_2 simulated | sky130_fd_sc_hd__fill_2 simulated | sky130_fd_sc_hd__fill_2 kit Liberty |
|---|---|---|---|
| ss_100C_1v60 | 0 | 0 | not in the kit's Liberty |

## ff_n40C_1v95 (ff, -40 C, 1.95 V)

| figure | kontakt_sc__fill_2 | sky130_fd_sc_hd__fill_2 | ratio |
|---|---|---|---|
| area um2 | 2.502 | not in the kit's Liberty | |
| leakage nW | 0 | not in the kit's Liberty | |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__fill_2 simulated | sky130_fd_sc_hd__fill_2 simulated | sky130_fd_sc_hd__fill_2 kit Liberty |
|---|---|---|---|
| ff_n40C_1v95 | 0 | 0 | not in the kit's Liberty |

## Pictures

![Layout](kontakt_sc__fill_2.layout.png)

Figures of ours come from our own ngspice characterization of the Magic R+C extracted layout (combined model library); the kit's from its published Liberty.
