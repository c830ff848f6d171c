# Decap capacitance and leakage

Written by `python3 -m signoff.dc_bench report reports` (signoff/dc_bench.py): R+C extracted netlists, our decaps and the kit's cell of the same width on the same bench in the same run. C: one AC point at 1 MHz between the rails at Vdd; leakage: the DC current from VPWR at Vdd (`gmin=1e-30 abstol=1e-30 reltol=1e-6`; the models have no gate tunnelling current, igcmod = igbmod = 0, so this is junction and subthreshold current, taken from the netlist's DC form; 0.1 fA is the bench's resolution, where the sign can change between corners: the Liberty publishes a decap's leakage below 1 fW as 0). Checked against an independent charge-step bench in tests/test_43_dc_figures.py.

| cell | corner | Vdd V | area um2 | C fF | C fF/um2 | leakage fA | leakage fA/fF |
| --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__decap_12 | tt_025C_1v80 | 1.80 | 15.0144 | 55.320 | 3.6844 | -0.002602 | -4.704e-05 |
| kontakt_sc__decap_12 | ss_100C_1v60 | 1.60 | 15.0144 | 54.367 | 3.6210 | 0.006939 | 0.0001276 |
| kontakt_sc__decap_3 | tt_025C_1v80 | 1.80 | 3.7536 | 6.410 | 1.7078 | -0.00477 | -0.0007442 |
| kontakt_sc__decap_3 | ss_100C_1v60 | 1.60 | 3.7536 | 6.313 | 1.6818 | 0.005204 | 0.0008244 |
| kontakt_sc__decap_4 | tt_025C_1v80 | 1.80 | 5.0048 | 13.001 | 2.5978 | -0.002602 | -0.0002001 |
| kontakt_sc__decap_4 | ss_100C_1v60 | 1.60 | 5.0048 | 12.801 | 2.5577 | 0.006072 | 0.0004743 |
| kontakt_sc__decap_8 | tt_025C_1v80 | 1.80 | 10.0096 | 34.175 | 3.4142 | -0.003469 | -0.0001015 |
| kontakt_sc__decap_8 | ss_100C_1v60 | 1.60 | 10.0096 | 33.613 | 3.3581 | 0.004337 | 0.000129 |
| sky130_fd_sc_hd__decap_12 | tt_025C_1v80 | 1.80 | 15.0144 | 58.981 | 3.9283 | 0.01388 | 0.0002353 |
| sky130_fd_sc_hd__decap_12 | ss_100C_1v60 | 1.60 | 15.0144 | 58.041 | 3.8657 | -0 | -0 |
| sky130_fd_sc_hd__decap_3 | tt_025C_1v80 | 1.80 | 3.7536 | 8.504 | 2.2655 | 0.006939 | 0.000816 |
| sky130_fd_sc_hd__decap_3 | ss_100C_1v60 | 1.60 | 3.7536 | 8.374 | 2.2310 | -0.006939 | -0.0008286 |
| sky130_fd_sc_hd__decap_4 | tt_025C_1v80 | 1.80 | 5.0048 | 14.186 | 2.8345 | 0.006939 | 0.0004891 |
| sky130_fd_sc_hd__decap_4 | ss_100C_1v60 | 1.60 | 5.0048 | 13.971 | 2.7915 | 0.01388 | 0.0009933 |
| sky130_fd_sc_hd__decap_8 | tt_025C_1v80 | 1.80 | 10.0096 | 36.530 | 3.6495 | 0.006939 | 0.00019 |
| sky130_fd_sc_hd__decap_8 | ss_100C_1v60 | 1.60 | 10.0096 | 35.946 | 3.5912 | -0.006939 | -0.000193 |
