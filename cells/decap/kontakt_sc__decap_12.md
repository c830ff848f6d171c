# kontakt_sc__decap_12

kontakt_sc__decap_12: decoupling capacitor, 12 sites, with no gate on a rail: decap_4's construction (cells/decap/moscap_pair.py, "staggered" pads) 12 sites wide. Two MOS capacitors from our `moscap` PCell, cross-coupled as the tie cells are: the nfet_01v8's gate is node `nb`, which the pfet_01v8_hvt drives to VPWR; the pfet's gate is node `na`, which the nfet drives to VGND. At DC each gate sits at the opposite rail through the other device's channel, so the cell stores the gate capacitance of both devices between the rails while no gate oxide is wired straight to a rail.

Layout `cells/decap/kontakt_sc__decap_12.py`, schematic `kontakt_sc__decap_12.spice`, LEF `kontakt_sc__decap_12.lef`, Verilog `kontakt_sc__decap_12.v`, Liberty `lib/kontakt_sc__<corner>.lib`.

## Footprint

| | kontakt_sc__decap_12 | sky130_fd_sc_hd__decap_12 |
|---|---|---|
| size um | 5.52 x 2.72 (12 site(s)) | 5.52 x 2.72 (12 site(s)) |
| area um2 | 15.0144 | 15.0144 |

## Pins

| pin | direction | use |
|---|---|---|
| VPWR | inout | power |
| VGND | inout | ground |
| VPB | inout | power |
| VNB | inout | ground |

## tt_025C_1v80 (tt, 25 C, 1.8 V)

| figure | kontakt_sc__decap_12 | sky130_fd_sc_hd__decap_12 | ratio |
|---|---|---|---|
| area um2 | 15.01 | 15.01 | 1.000 |
| leakage nW | 0 | 0.00324 | 0.000 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__decap_12 simulated | sky130_fd_sc_hd__decap_12 simulated | sky130_fd_sc_hd__decap_12 kit Liberty |
|---|---|---|---|
| tt_025C_1v80 | -1.093e-08 | 1.561e-09 | 0.00324 |

## ss_100C_1v60 (ss, 100 C, 1.6 V)

| figure | kontakt_sc__decap_12 | sky130_fd_sc_hd__decap_12 | ratio |
|---|---|---|---|
| area um2 | 15.01 | 15.01 | 1.000 |
| leakage nW | 0 | 0.003755 | 0.000 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__decap_12 simulated | sky130_fd_sc_hd__decap_12 simulated | sky130_fd_sc_hd__decap_12 kit Liberty |
|---|---|---|---|
| ss_100C_1v60 | 2.082e-08 | 2.22e-08 | 0.003755 |

## ff_n40C_1v95 (ff, -40 C, 1.95 V)

| figure | kontakt_sc__decap_12 | sky130_fd_sc_hd__decap_12 | ratio |
|---|---|---|---|
| area um2 | 15.01 | 15.01 | 1.000 |
| leakage nW | 0 | 0.003802 | 0.000 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__decap_12 simulated | sky130_fd_sc_hd__decap_12 simulated | sky130_fd_sc_hd__decap_12 kit Liberty |
|---|---|---|---|
| ff_n40C_1v95 | 4.059e-08 | 4.059e-08 | 0.003802 |

## Decap capacitance and leakage

From `reports/decap_dc.md`.

| cell | corner | Vdd V | area um2 | C fF | C fF/um2 | leakage fA | leakage fA/fF |
| --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__decap_12 | tt_025C_1v80 | 1.80 | 15.0144 | 55.320 | 3.6844 | -0.002602 | -4.704e-05 |
| kontakt_sc__decap_12 | ss_100C_1v60 | 1.60 | 15.0144 | 54.367 | 3.6210 | 0.006939 | 0.0001276 |
| sky130_fd_sc_hd__decap_12 | tt_025C_1v80 | 1.80 | 15.0144 | 58.981 | 3.9283 | 0.01388 | 0.0002353 |
| sky130_fd_sc_hd__decap_12 | ss_100C_1v60 | 1.60 | 15.0144 | 58.041 | 3.8657 | -0 | -0 |

## Pictures

![Layout](kontakt_sc__decap_12.layout.png)

Figures of ours come from our own ngspice characterization of the Magic R+C extracted layout (combined model library); the kit's from its published Liberty.
