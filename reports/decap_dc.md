# Decap capacitance and leakage

Written by `python3 -m signoff.dc_bench report reports` (signoff/dc_bench.py): R+C extracted netlists, our decaps and the kit's cell of the same width on the same bench in the same run. C: one AC point at 1 MHz between the rails at Vdd; leakage: the DC current from VPWR at Vdd (`gmin=1e-30 abstol=1e-30 reltol=1e-6`; the models have no gate tunnelling current, igcmod = igbmod = 0, so this is junction and subthreshold current; a few aA is the bench's resolution, where the sign can change between corners: the Liberty publishes a decap's leakage below 1 fW as 0). Checked against an independent charge-step bench in tests/test_43_dc_figures.py.

| cell | corner | Vdd V | area um2 | C fF | C fF/um2 | leakage fA | leakage fA/fF |
| --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__decap_12 | tt_025C_1v80 | 1.80 | 15.0144 | 55.320 | 3.6844 | 0.03101 | 0.0005605 |
| kontakt_sc__decap_12 | ss_100C_1v60 | 1.60 | 15.0144 | 54.367 | 3.6210 | 0.004337 | 7.977e-05 |
| kontakt_sc__decap_3 | tt_025C_1v80 | 1.80 | 3.7536 | 6.410 | 1.7078 | 0.01128 | 0.001759 |
| kontakt_sc__decap_3 | ss_100C_1v60 | 1.60 | 3.7536 | 6.313 | 1.6818 | -0.004337 | -0.000687 |
| kontakt_sc__decap_4 | tt_025C_1v80 | 1.80 | 5.0048 | 13.001 | 2.5978 | 0.03296 | 0.002535 |
| kontakt_sc__decap_4 | ss_100C_1v60 | 1.60 | 5.0048 | 12.801 | 2.5577 | -0.003903 | -0.0003049 |
| kontakt_sc__decap_8 | tt_025C_1v80 | 1.80 | 10.0096 | 34.175 | 3.4142 | 0.01973 | 0.0005774 |
| kontakt_sc__decap_8 | ss_100C_1v60 | 1.60 | 10.0096 | 33.613 | 3.3581 | 0.01149 | 0.0003419 |
| sky130_fd_sc_hd__decap_12 | tt_025C_1v80 | 1.80 | 15.0144 | 58.981 | 3.9283 | 0.505 | 0.008562 |
| sky130_fd_sc_hd__decap_12 | ss_100C_1v60 | 1.60 | 15.0144 | 58.041 | 3.8657 | 33.6 | 0.579 |
| sky130_fd_sc_hd__decap_3 | tt_025C_1v80 | 1.80 | 3.7536 | 8.504 | 2.2655 | -5.125 | -0.6027 |
| sky130_fd_sc_hd__decap_3 | ss_100C_1v60 | 1.60 | 3.7536 | 8.374 | 2.2310 | -6.142 | -0.7334 |
| sky130_fd_sc_hd__decap_4 | tt_025C_1v80 | 1.80 | 5.0048 | 14.186 | 2.8345 | -0.8925 | -0.06292 |
| sky130_fd_sc_hd__decap_4 | ss_100C_1v60 | 1.60 | 5.0048 | 13.971 | 2.7915 | -0.785 | -0.05619 |
| sky130_fd_sc_hd__decap_8 | tt_025C_1v80 | 1.80 | 10.0096 | 36.530 | 3.6495 | -11.39 | -0.3119 |
| sky130_fd_sc_hd__decap_8 | ss_100C_1v60 | 1.60 | 10.0096 | 35.946 | 3.5912 | -3.811 | -0.106 |
