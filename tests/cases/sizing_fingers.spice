* Hand-written cases for kontaktlint.checks.sizing_lint (tests/test_32_sizing_lint.py).
* units: nfet 0.64 pfet 0.985 (our unit widths at drive 1: kontakt_sc__inv_2's per-finger W_N, W_P)
* Folded fingers (same type, gate, source/drain pair either way round, length) are one device, widths
* summed. Lengths in SI metres (0.64u = 0.64 um).
* sizing_fingers_1: NAND2, each series nfet as two 0.64 fingers (sum 1.28 = 2 x unit): clean.
* sizing_fingerstep_1: one finger of MNB at 0.635: the sum is one grid step short: one finding.
* sizing_fingers_2: drive 2 NAND2: each series nfet four 0.64 fingers (2.56 = 2 x unit x 2), each
* parallel pfet two 0.985 fingers (1.97 = unit x 2): clean, no note.
.subckt sizing_fingers_1 A B VGND VNB VPB VPWR Y
XMNA0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMNA1 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMNB0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMNB1 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985u l=0.15u
XMPB VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.985u l=0.15u
.ends

.subckt sizing_fingerstep_1 A B VGND VNB VPB VPWR Y
XMNA0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMNA1 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMNB0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMNB1 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=0.635u l=0.15u
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985u l=0.15u
XMPB VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.985u l=0.15u
.ends

.subckt sizing_fingers_2 A B VGND VNB VPB VPWR Y
XMNA0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMNA1 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMNA2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMNA3 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMNB0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMNB1 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMNB2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMNB3 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=0.64u l=0.15u
XMPA0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985u l=0.15u
XMPA1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.985u l=0.15u
XMPB0 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.985u l=0.15u
XMPB1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985u l=0.15u
.ends
