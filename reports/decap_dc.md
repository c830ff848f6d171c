# Decap capacitance and leakage

Written by `python3 -m signoff.dc_bench report reports` (signoff/dc_bench.py): R+C extracted netlists, our decaps and the kit's cell of the same width on the same bench in the same run. C: one AC point at 1 MHz between the rails at Vdd; leakage: the DC current from VPWR at Vdd (`gmin=1e-30 abstol=1e-30 reltol=1e-6`; the models have no gate tunnelling current, igcmod = igbmod = 0, so this is junction and subthreshold current; a few aA is the bench's resolution, where the sign can change between corners: the Liberty publishes a decap's leakage below 1 fW as 0). Checked against an independent charge-step bench in tests/test_43_dc_figures.py.

| cell | corner | Vdd V | area um2 | C fF | C fF/um2 | leakage fA | leakage fA/fF |
| --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__decap_4 | tt_025C_1v80 | 1.80 | 5.0048 | 13.001 | 2.5978 | 0.03296 | 0.002535 |
| kontakt_sc__decap_4 | ss_100C_1v60 | 1.60 | 5.0048 | 12.801 | 2.5577 | -0.003903 | -0.0003049 |
| sky130_fd_sc_hd__decap_4 | tt_025C_1v80 | 1.80 | 5.0048 | 14.186 | 2.8345 | -0.8925 | -0.06292 |
| sky130_fd_sc_hd__decap_4 | ss_100C_1v60 | 1.60 | 5.0048 | 13.971 | 2.7915 | -0.785 | -0.05619 |
