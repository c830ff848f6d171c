# kontakt_sc__decap_8

kontakt_sc__decap_8: decoupling capacitor, 8 sites, with no gate on a rail: decap_4's construction (cells/decap/moscap_pair.py, "staggered" pads) 8 sites wide. Two MOS capacitors from our `moscap` PCell, cross-coupled as the tie cells are: the nfet_01v8's gate is node `nb`, which the pfet_01v8_hvt drives to VPWR; the pfet's gate is node `na`, which the nfet drives to VGND. At DC each gate sits at the opposite rail through the other device's channel, so the cell stores the gate capacitance of both devices between the rails while no gate oxide is wired straight to a rail.

Layout `cells/decap/kontakt_sc__decap_8.py`, schematic `kontakt_sc__decap_8.spice`, LEF `kontakt_sc__decap_8.lef`, Verilog `kontakt_sc__decap_8.v`, Liberty `lib/kontakt_sc__<corner>.lib`.

## Footprint

| | kontakt_sc__decap_8 | sky130_fd_sc_hd__decap_8 |
|---|---|---|
| size um | 3.68 x 2.72 (8 site(s)) | 3.68 x 2.72 (8 site(s)) |
| area um2 | 10.0096 | 10.0096 |

## Pins

| pin | direction | use |
|---|---|---|
| VPWR | inout | power |
| VGND | inout | ground |
| VPB | inout | power |
| VNB | inout | ground |

## tt_025C_1v80 (tt, 25 C, 1.8 V)

| figure | kontakt_sc__decap_8 | sky130_fd_sc_hd__decap_8 | ratio |
|---|---|---|---|
| area um2 | 10.01 | 10.01 | 1.000 |
| leakage nW | 0 | 0.00324 | 0.000 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__decap_8 simulated | sky130_fd_sc_hd__decap_8 simulated | sky130_fd_sc_hd__decap_8 kit Liberty |
|---|---|---|---|
| tt_025C_1v80 | -1.405e-08 | -1.561e-09 | 0.00324 |

## ss_100C_1v60 (ss, 100 C, 1.6 V)

| figure | kontakt_sc__decap_8 | sky130_fd_sc_hd__decap_8 | ratio |
|---|---|---|---|
| area um2 | 10.01 | 10.01 | 1.000 |
| leakage nW | 0 | 0.003434 | 0.000 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__decap_8 simulated | sky130_fd_sc_hd__decap_8 simulated | sky130_fd_sc_hd__decap_8 kit Liberty |
|---|---|---|---|
| ss_100C_1v60 | 2.22e-08 | 0 | 0.003434 |

## ff_n40C_1v95 (ff, -40 C, 1.95 V)

| figure | kontakt_sc__decap_8 | sky130_fd_sc_hd__decap_8 | ratio |
|---|---|---|---|
| area um2 | 10.01 | 10.01 | 1.000 |
| leakage nW | 0 | 0.003802 | 0.000 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__decap_8 simulated | sky130_fd_sc_hd__decap_8 simulated | sky130_fd_sc_hd__decap_8 kit Liberty |
|---|---|---|---|
| ff_n40C_1v95 | 3.721e-08 | 2.368e-08 | 0.003802 |

## Decap capacitance and leakage

From `reports/decap_dc.md`.

| cell | corner | Vdd V | area um2 | C fF | C fF/um2 | leakage fA | leakage fA/fF |
| --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__decap_8 | tt_025C_1v80 | 1.80 | 10.0096 | 34.175 | 3.4142 | -0.003469 | -0.0001015 |
| kontakt_sc__decap_8 | ss_100C_1v60 | 1.60 | 10.0096 | 33.613 | 3.3581 | 0.004337 | 0.000129 |
| sky130_fd_sc_hd__decap_8 | tt_025C_1v80 | 1.80 | 10.0096 | 36.530 | 3.6495 | 0.006939 | 0.00019 |
| sky130_fd_sc_hd__decap_8 | ss_100C_1v60 | 1.60 | 10.0096 | 35.946 | 3.5912 | -0.006939 | -0.000193 |

## Pictures

![Layout](kontakt_sc__decap_8.layout.png)

Figures of ours come from our own ngspice characterization of the Magic R+C extracted layout (combined model library); the kit's from its published Liberty.
