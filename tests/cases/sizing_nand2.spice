* Hand-written cases for kontaktlint.checks.sizing_lint (tests/test_32_sizing_lint.py).
* units: nfet 0.64 pfet 0.985 (our unit widths at drive 1: kontakt_sc__inv_2's per-finger W_N, W_P)
* NAND2 Y = !(A.B): the two nfets in series (2 x unit = 1.28), the two pfets in parallel (unit).
* sizing_nand2_1: clean. sizing_nand2step_1: MNB one grid step (0.005) below 2 x unit.
* sizing_nand2unit_1: both series nfets at 1 x unit (unscaled, as the kit's nand2_1 draws them).
.subckt sizing_nand2_1 A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPB VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends sizing_nand2_1

.subckt sizing_nand2step_1 A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.275 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPB VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends sizing_nand2step_1

.subckt sizing_nand2unit_1 A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPB VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends sizing_nand2unit_1
