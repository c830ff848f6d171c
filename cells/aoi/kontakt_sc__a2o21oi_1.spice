* kontakt_sc__a2o21oi_1: hand-written schematic (not derived from the layout).
* Y = !(A1.A2 + C1.(B1 + B2)), the notes' figure 2.5 (A1=A, A2=B, C1=C, B1=D, B2=E).
* Pull-down: nA1-nA2 in series (Y-n1-VGND) in parallel with nC1 in series with nB1||nB2 (Y-n2-VGND).
* Pull-up: pA1||pA2 (VPWR-p1) in series with pC1 (p1-Y) in parallel with pB1-pB2 (p1-p2-Y).
* One line per drawn finger (widths per finger): every nfet 2 x 0.64 = 1.28 (depth 2); pA1, pA2,
* pB1, pB2 3 x 0.985 = 2.955 (depth 3); pC1 2 x 0.985 = 1.97 (depth 2). Bulks on VPB and VNB.
.subckt kontakt_sc__a2o21oi_1 A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
XMNA1_0 n1 A1 Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNA1_1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNA2_0 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNA2_1 VGND A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNC1_0 n2 C1 Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNC1_1 Y C1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB2_0 n2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB2_1 VGND B2 n2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB1_0 n2 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB1_1 VGND B1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPC1_0 Y C1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPC1_1 p1 C1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPB2_0 Y B2 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPB2_1 p2 B2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPB2_2 Y B2 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPB1_0 p2 B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPB1_1 p1 B1 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPB1_2 p2 B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPA2_0 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPA2_1 VPWR A2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPA2_2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPA1_0 VPWR A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPA1_1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPA1_2 VPWR A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends kontakt_sc__a2o21oi_1
