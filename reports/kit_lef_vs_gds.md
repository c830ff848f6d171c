# LEF against GDS over the kit (sky130_fd_sc_hd)

- cells in the GDS: 446; compared with a LEF macro: 445
- LEF files: sky130_ef_sc_hd.lef, sky130_fd_sc_hd.lef
- LEF shapes on layers without a GDS layer in tech.LAYERS (pwell, met2..): 1397, not checked
- cells with findings: 8; findings: 8

| kind | findings |
|---|---|
| no_macro | 1 |
| pin_off_metal | 7 |

Top offenders (cells with most findings, at most 20):

- sky130_ef_sc_hd__fill_2: 1 (no_macro 1); e.g. no_macro: sky130_ef_sc_hd__fill_2 layer= at (0.000, 0.000)  cell has no LEF macro
- sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1: 1 (pin_off_metal 1); e.g. pin_off_metal: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 node=VGND layer=met1 at (3.220, 5.440)  LEF pin shape (0,5200;6440,5680) not on met1 of VGND
- sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2: 1 (pin_off_metal 1); e.g. pin_off_metal: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 node=VGND layer=met1 at (3.220, 5.440)  LEF pin shape (0,5200;6440,5680) not on met1 of VGND
- sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4: 1 (pin_off_metal 1); e.g. pin_off_metal: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 node=VGND layer=met1 at (3.680, 5.440)  LEF pin shape (0,5200;7360,5680) not on met1 of VGND
- sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4: 1 (pin_off_metal 1); e.g. pin_off_metal: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 node=VGND layer=met1 at (3.680, 5.440)  LEF pin shape (0,5200;7360,5680) not on met1 of VGND
- sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1: 1 (pin_off_metal 1); e.g. pin_off_metal: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 node=VGND layer=met1 at (3.220, 5.440)  LEF pin shape (0,5200;6440,5680) not on met1 of VGND
- sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2: 1 (pin_off_metal 1); e.g. pin_off_metal: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 node=VGND layer=met1 at (3.220, 5.440)  LEF pin shape (0,5200;6440,5680) not on met1 of VGND
- sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4: 1 (pin_off_metal 1); e.g. pin_off_metal: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 node=VGND layer=met1 at (3.680, 5.440)  LEF pin shape (0,5200;7360,5680) not on met1 of VGND
