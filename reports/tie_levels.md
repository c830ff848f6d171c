# Tie output levels

Written by `python3 -m signoff.dc_bench report reports` (signoff/dc_bench.py): R+C extracted netlists at DC; the loaded level with 1 uA drawn from a tie-high output (pushed into a tie-low output), each output loaded alone. Required (tech.TIE_SWING_FRACTION): tie-high >= 0.99 Vdd, tie-low <= 0.01 Vdd; CI checks it for our cells (tests/test_43_dc_figures.py), the kit's conb_1 is shown for comparison.

| cell | pin | corner | Vdd V | open mV | loaded mV | required mV | meets |
| --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__tiehi_1 | HI | tt_025C_1v80 | 1.80 | 1800.00 | 1795.26 | >= 1782.0 | yes |
| kontakt_sc__tiehi_1 | HI | ss_100C_1v60 | 1.60 | 1600.00 | 1593.75 | >= 1584.0 | yes |
| kontakt_sc__tielo_1 | LO | tt_025C_1v80 | 1.80 | 0.00 | 1.72 | <= 18.0 | yes |
| kontakt_sc__tielo_1 | LO | ss_100C_1v60 | 1.60 | 0.00 | 2.63 | <= 16.0 | yes |
| sky130_fd_sc_hd__conb_1 | HI | tt_025C_1v80 | 1.80 | 1800.00 | 1799.66 | >= 1782.0 | yes |
| sky130_fd_sc_hd__conb_1 | LO | tt_025C_1v80 | 1.80 | 0.00 | 0.34 | <= 18.0 | yes |
| sky130_fd_sc_hd__conb_1 | HI | ss_100C_1v60 | 1.60 | 1600.00 | 1599.66 | >= 1584.0 | yes |
| sky130_fd_sc_hd__conb_1 | LO | ss_100C_1v60 | 1.60 | 0.00 | 0.34 | <= 16.0 | yes |
