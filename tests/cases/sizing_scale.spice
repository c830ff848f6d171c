* Hand-written cases for kontaktlint.checks.sizing_lint (tests/test_32_sizing_lint.py).
* units: nfet 0.64 pfet 0.985 (our unit widths at drive 1: kontakt_sc__inv_2's per-finger W_N, W_P)
* Lengths under `.option scale=1e-9` (nanometres): w=1280 is 1.28 um.
* sizing_scaled_1: NAND2, series nfets at 2 x unit: clean. sizing_scaledstep_1: MNA one grid step short.
.option scale=1e-9
.subckt sizing_scaled_1 A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1280 l=150
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1280 l=150
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=985 l=150
XMPB VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=985 l=150
.ends

.subckt sizing_scaledstep_1 A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1275 l=150
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1280 l=150
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=985 l=150
XMPB VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=985 l=150
.ends
