* kontakt_sc__nor2_1: hand-written schematic (not derived from the layout).
* 2-input NOR: pull-up VPWR - A - p1 - B - Y (pfet_01v8_hvt, two fingers of W 0.985 per input: a stack
* of two at 2 x unit), pull-down A || B (nfet_01v8, one finger of W 0.64 each). Bulks on VPB and VNB.
* One line per drawn finger, as cells/nor/kontakt_sc__nor2_1.py draws them.
.subckt kontakt_sc__nor2_1 A B VGND VNB VPB VPWR Y
XMN0 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP0 p1 B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMP1 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMP3 VPWR A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends kontakt_sc__nor2_1
