# Our cells against the kit (XOR of diff, tap, poly, li1, met1)

| cell | result | nearest kit cell | XOR area um2 |
|---|---|---|---|
| kontakt_sc__inv_2 | differs | sky130_fd_sc_hd__clkinv_2 (R0) | 2.4123 |
| kontakt_sc__tap_1 | differs | sky130_fd_sc_hd__tapvpwrvgnd_1 (R0) | 0.2774 |
