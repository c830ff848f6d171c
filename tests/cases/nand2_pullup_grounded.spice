* Two hand-written NAND2s, the kit's nand2_1 sizes (pfet_01v8_hvt 1.0 um, nfet_01v8 0.65 um, l 0.15):
* nand2_intact, and nand2_pullup_grounded, the same cell damaged: the pull-up pfet XMPB has its gate
* on VGND instead of B, so it is always on. Pull-down: XMNA (gate A, drain Y) over XMNB (gate B,
* source VGND). Bulks on VPB and VNB, pins in the kit's order.
.subckt nand2_intact A B VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends nand2_intact

.subckt nand2_pullup_grounded A B VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends nand2_pullup_grounded
