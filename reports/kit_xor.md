# Our cells against the kit (XOR of diff, tap, poly, li1, met1)

| cell | result | nearest kit cell | XOR area um2 |
|---|---|---|---|
| kontakt_sc__a2o21oi_1 | differs | sky130_fd_sc_hd__inv_16 (MY) | 18.8032 |
| kontakt_sc__decap_4 | differs | sky130_fd_sc_hd__decap_4 (R0) | 3.4468 |
| kontakt_sc__fill_1 | differs | sky130_fd_sc_hd__fill_1 (R0) | 0.1564 |
| kontakt_sc__inv_2 | differs | sky130_fd_sc_hd__inv_2 (R0) | 0.8349 |
| kontakt_sc__nand2_1 | differs | sky130_fd_sc_hd__nand3b_1 (R0) | 7.0002 |
| kontakt_sc__nor2_1 | differs | sky130_fd_sc_hd__clkinvlp_4 (MY) | 5.5002 |
| kontakt_sc__tap_1 | differs | sky130_fd_sc_hd__tapvpwrvgnd_1 (R0) | 0.2774 |
| kontakt_sc__tiehi_1 | differs | sky130_fd_sc_hd__nor2_2 (R0) | 4.1998 |
| kontakt_sc__tielo_1 | differs | sky130_fd_sc_hd__or3_1 (MY) | 4.6212 |
