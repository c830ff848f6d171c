# kontakt_sc__decap_4

kontakt_sc__decap_4: decoupling capacitor, 4 sites, with no gate on a rail. Two MOS capacitors from our `moscap` PCell, cross-coupled as the tie cells are: the nfet_01v8's gate is node `nb`, which the pfet_01v8_hvt drives to VPWR; the pfet's gate is node `na`, which the nfet drives to VGND. At DC each gate sits at the opposite rail through the other device's channel, so the cell stores the gate capacitance of both devices between the rails while no gate oxide is wired straight to a rail (the QA kit's tie topology check flags that, as it does in the kit's decap cells).

Layout `cells/decap/kontakt_sc__decap_4.py`, schematic `kontakt_sc__decap_4.spice`, LEF `kontakt_sc__decap_4.lef`, Verilog `kontakt_sc__decap_4.v`, Liberty `lib/kontakt_sc__<corner>.lib`.

## Footprint

| | kontakt_sc__decap_4 | sky130_fd_sc_hd__decap_4 |
|---|---|---|
| size um | 1.84 x 2.72 (4 site(s)) | 1.84 x 2.72 (4 site(s)) |
| area um2 | 5.0048 | 5.0048 |

## Pins

| pin | direction | use |
|---|---|---|
| VPWR | inout | power |
| VGND | inout | ground |
| VPB | inout | power |
| VNB | inout | ground |

## tt_025C_1v80 (tt, 25 C, 1.8 V)

| figure | kontakt_sc__decap_4 | sky130_fd_sc_hd__decap_4 | ratio |
|---|---|---|---|
| area um2 | 5.005 | 5.005 | 1.000 |
| leakage nW | 0 | 0.00324 | 0.000 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__decap_4 simulated | sky130_fd_sc_hd__decap_4 simulated | sky130_fd_sc_hd__decap_4 kit Liberty |
|---|---|---|---|
| tt_025C_1v80 | -1.249e-08 | 3.903e-08 | 0.00324 |

## ss_100C_1v60 (ss, 100 C, 1.6 V)

| figure | kontakt_sc__decap_4 | sky130_fd_sc_hd__decap_4 | ratio |
|---|---|---|---|
| area um2 | 5.005 | 5.005 | 1.000 |
| leakage nW | 0 | 0.003113 | 0.000 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__decap_4 simulated | sky130_fd_sc_hd__decap_4 simulated | sky130_fd_sc_hd__decap_4 kit Liberty |
|---|---|---|---|
| ss_100C_1v60 | 2.359e-08 | 2.082e-08 | 0.003113 |

## ff_n40C_1v95 (ff, -40 C, 1.95 V)

| figure | kontakt_sc__decap_4 | sky130_fd_sc_hd__decap_4 | ratio |
|---|---|---|---|
| area um2 | 5.005 | 5.005 | 1.000 |
| leakage nW | 0 | 0.003802 | 0.000 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__decap_4 simulated | sky130_fd_sc_hd__decap_4 simulated | sky130_fd_sc_hd__decap_4 kit Liberty |
|---|---|---|---|
| ff_n40C_1v95 | 4.059e-08 | 3.89e-08 | 0.003802 |

## Decap capacitance and leakage

From `reports/decap_dc.md`.

| cell | corner | Vdd V | area um2 | C fF | C fF/um2 | leakage fA | leakage fA/fF |
| --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__decap_4 | tt_025C_1v80 | 1.80 | 5.0048 | 13.001 | 2.5978 | -0.002602 | -0.0002001 |
| kontakt_sc__decap_4 | ss_100C_1v60 | 1.60 | 5.0048 | 12.801 | 2.5577 | 0.006072 | 0.0004743 |
| sky130_fd_sc_hd__decap_4 | tt_025C_1v80 | 1.80 | 5.0048 | 14.186 | 2.8345 | 0.006939 | 0.0004891 |
| sky130_fd_sc_hd__decap_4 | ss_100C_1v60 | 1.60 | 5.0048 | 13.971 | 2.7915 | 0.01388 | 0.0009933 |

## Pictures

![Layout](kontakt_sc__decap_4.layout.png)

Figures of ours come from our own ngspice characterization of the Magic R+C extracted layout (combined model library); the kit's from its published Liberty.
