* kontakt_sc__nand2_1: hand-written schematic (not derived from the layout).
* 2-input NAND, Y = !(A&B): two series nfets (A at VGND, B at Y) of two fingers each (2 x 0.64 for
* the 2-deep stack), the two stacks sharing the internal node n1; two parallel pfet_01v8_hvt of two
* half-width fingers each (2 x 0.495 >= unit 0.985). Bulks on VNB and VPB. One line a drawn finger,
* left to right as cells/nand/kontakt_sc__nand2_1.py draws them.
.subckt kontakt_sc__nand2_1 A B VGND VNB VPB VPWR Y
XMN0 VGND A n1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN1 n1 B Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN2 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.495 l=0.15
XMP1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.495 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.495 l=0.15
XMP3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.495 l=0.15
.ends kontakt_sc__nand2_1
