* Hand-written cases for kontaktlint.checks.sizing_lint (tests/test_32_sizing_lint.py).
* units: nfet 0.64 pfet 0.985 (our unit widths at drive 1: kontakt_sc__inv_2's per-finger W_N, W_P)
* Parallel devices wider than unit: a note (wide_parallel), never a finding.
* sizing_widen_1: a NAND2 (series nfets at 2 x unit, clean) whose parallel pfet MPA is one grid step
* wider than unit (0.99), and an inverter-like nfet MNX one grid step wider (0.645): two notes.
* sizing_widen_ok_1: the same at unit exactly: no note.
.subckt sizing_widen_1 A B C VGND VNB VPB VPWR Y Z
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.99 l=0.15
XMPB VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMNX Z C VGND VNB sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
XMPX Z C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends

.subckt sizing_widen_ok_1 A B C VGND VNB VPB VPWR Y Z
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPB VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMNX Z C VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPX Z C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends
