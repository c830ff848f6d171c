* Hand-written cases for kontaktlint.checks.sizing_lint (tests/test_32_sizing_lint.py).
* units: nfet 0.64 pfet 0.985 (our unit widths at drive 1: kontakt_sc__inv_2's per-finger W_N, W_P)
* NOR2 Y = !(A+B): the two pfets in series (2 x unit = 1.97), the two nfets in parallel (unit).
* Written in the kit's form: lengths with the "u" suffix under a scale of 1e-6 (1970000u = 1.97 um).
* sizing_nor2_1: clean. sizing_nor2step_1: MPA one grid step below 2 x unit.
* sizing_nor2unit_1: both series pfets at 1 x unit.
.subckt sizing_nor2_1 A B VGND VNB VPB VPWR Y
XMPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1970000u l=150000u
XMPB Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1970000u l=150000u
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u
XMNB VGND B Y VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u
.ends

.subckt sizing_nor2step_1 A B VGND VNB VPB VPWR Y
XMPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1965000u l=150000u
XMPB Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1970000u l=150000u
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u
XMNB VGND B Y VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u
.ends

.subckt sizing_nor2unit_1 A B VGND VNB VPB VPWR Y
XMPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=985000u l=150000u
XMPB Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=985000u l=150000u
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u
XMNB VGND B Y VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u
.ends
