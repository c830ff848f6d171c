# kontakt_sc__tap_1

kontakt_sc__tap_1: well tap, 1 site. VPWR to the n-well through an n+ tap, VGND to the substrate through a p+ tap, each a tap stripe from our well-tap PCell strapped in li1 to its rail.

Layout `cells/tap/kontakt_sc__tap_1.py`, schematic `kontakt_sc__tap_1.spice`, LEF `kontakt_sc__tap_1.lef`, Verilog `kontakt_sc__tap_1.v`, Liberty `lib/kontakt_sc__<corner>.lib`.

## Footprint

| | kontakt_sc__tap_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 |
|---|---|---|
| size um | 0.46 x 2.72 (1 site(s)) | 0.46 x 2.72 (1 site(s)) |
| area um2 | 1.2512 | 1.2512 |

## Pins

| pin | direction | use |
|---|---|---|
| VPWR | inout | power |
| VGND | inout | ground |

## tt_025C_1v80 (tt, 25 C, 1.8 V)

| figure | kontakt_sc__tap_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | ratio |
|---|---|---|---|
| area um2 | 1.251 | not in the kit's Liberty | |
| leakage nW | 2.352e-08 | not in the kit's Liberty | |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__tap_1 simulated | sky130_fd_sc_hd__tapvpwrvgnd_1 simulated | sky130_fd_sc_hd__tapvpwrvgnd_1 kit Liberty |
|---|---|---|---|
| tt_025C_1v80 | 2.352e-08 | 2.352e-08 | not in the kit's Liberty |

## ss_100C_1v60 (ss, 100 C, 1.6 V)

| figure | kontakt_sc__tap_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | ratio |
|---|---|---|---|
| area um2 | 1.251 | not in the kit's Liberty | |
| leakage nW | 0.0005666 | not in the kit's Liberty | |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__tap_1 simulated | sky130_fd_sc_hd__tapvpwrvgnd_1 simulated | sky130_fd_sc_hd__tapvpwrvgnd_1 kit Liberty |
|---|---|---|---|
| ss_100C_1v60 | 0.0005666 | 0.0005666 | not in the kit's Liberty |

## ff_n40C_1v95 (ff, -40 C, 1.95 V)

| figure | kontakt_sc__tap_1 | sky130_fd_sc_hd__tapvpwrvgnd_1 | ratio |
|---|---|---|---|
| area um2 | 1.251 | not in the kit's Liberty | |
| leakage nW | 2.949e-14 | not in the kit's Liberty | |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__tap_1 simulated | sky130_fd_sc_hd__tapvpwrvgnd_1 simulated | sky130_fd_sc_hd__tapvpwrvgnd_1 kit Liberty |
|---|---|---|---|
| ff_n40C_1v95 | 2.949e-14 | 2.949e-14 | not in the kit's Liberty |

## Pictures

![Layout](kontakt_sc__tap_1.layout.png)

Figures of ours come from our own ngspice characterization of the Magic R+C extracted layout (combined model library); the kit's from its published Liberty.
