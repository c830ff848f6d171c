# kontakt_sc__decap_3

kontakt_sc__decap_3: decoupling capacitor, 3 sites, with no gate on a rail: the decap family's construction (cells/decap/moscap_pair.py) with its pads "stacked". Two MOS capacitors from our `moscap` PCell, cross-coupled as decap_4's: the nfet_01v8's gate is node `nb`, which the pfet_01v8_hvt drives to VPWR; the pfet's gate is node `na`, which the nfet drives to VGND, so each gate sits at the opposite rail through the other device's channel and no gate is on a rail.

Layout `cells/decap/kontakt_sc__decap_3.py`, schematic `kontakt_sc__decap_3.spice`, LEF `kontakt_sc__decap_3.lef`, Verilog `kontakt_sc__decap_3.v`, Liberty `lib/kontakt_sc__<corner>.lib`.

## Footprint

| | kontakt_sc__decap_3 | sky130_fd_sc_hd__decap_3 |
|---|---|---|
| size um | 1.38 x 2.72 (3 site(s)) | 1.38 x 2.72 (3 site(s)) |
| area um2 | 3.7536 | 3.7536 |

## Pins

| pin | direction | use |
|---|---|---|
| VPWR | inout | power |
| VGND | inout | ground |
| VPB | inout | power |
| VNB | inout | ground |

## tt_025C_1v80 (tt, 25 C, 1.8 V)

| figure | kontakt_sc__decap_3 | sky130_fd_sc_hd__decap_3 | ratio |
|---|---|---|---|
| area um2 | 3.754 | 3.754 | 1.000 |
| leakage nW | 0 | 0.00324 | 0.000 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__decap_3 simulated | sky130_fd_sc_hd__decap_3 simulated | sky130_fd_sc_hd__decap_3 kit Liberty |
|---|---|---|---|
| tt_025C_1v80 | -2.498e-08 | 3.747e-08 | 0.00324 |

## ss_100C_1v60 (ss, 100 C, 1.6 V)

| figure | kontakt_sc__decap_3 | sky130_fd_sc_hd__decap_3 | ratio |
|---|---|---|---|
| area um2 | 3.754 | 3.754 | 1.000 |
| leakage nW | 0 | 0.003033 | 0.000 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__decap_3 simulated | sky130_fd_sc_hd__decap_3 simulated | sky130_fd_sc_hd__decap_3 kit Liberty |
|---|---|---|---|
| ss_100C_1v60 | 1.18e-08 | 2.22e-08 | 0.003033 |

## ff_n40C_1v95 (ff, -40 C, 1.95 V)

| figure | kontakt_sc__decap_3 | sky130_fd_sc_hd__decap_3 | ratio |
|---|---|---|---|
| area um2 | 3.754 | 3.754 | 1.000 |
| leakage nW | 0 | 0.003802 | 0.000 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__decap_3 simulated | sky130_fd_sc_hd__decap_3 simulated | sky130_fd_sc_hd__decap_3 kit Liberty |
|---|---|---|---|
| ff_n40C_1v95 | 4.059e-08 | 3.89e-08 | 0.003802 |

## Decap capacitance and leakage

From `reports/decap_dc.md`.

| cell | corner | Vdd V | area um2 | C fF | C fF/um2 | leakage fA | leakage fA/fF |
| --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__decap_3 | tt_025C_1v80 | 1.80 | 3.7536 | 6.410 | 1.7078 | -0.00477 | -0.0007442 |
| kontakt_sc__decap_3 | ss_100C_1v60 | 1.60 | 3.7536 | 6.313 | 1.6818 | 0.005204 | 0.0008244 |
| sky130_fd_sc_hd__decap_3 | tt_025C_1v80 | 1.80 | 3.7536 | 8.504 | 2.2655 | 0.006939 | 0.000816 |
| sky130_fd_sc_hd__decap_3 | ss_100C_1v60 | 1.60 | 3.7536 | 8.374 | 2.2310 | -0.006939 | -0.0008286 |

## Pictures

![Layout](kontakt_sc__decap_3.layout.png)

Figures of ours come from our own ngspice characterization of the Magic R+C extracted layout (combined model library); the kit's from its published Liberty.
