* kontakt_sc__tielo_1: hand-written schematic (not derived from the layout).
* Tie-low, no gate on a rail and no gate on LO: the keeper XMNK (gate nout) holds nin at VGND once
* nout is high, the diode-connected nfet XMND sets nin low at power-up, the inverter XMN1/XMP1 turns
* nin into nout at VPWR, and nout opens the output nfet XMNO, whose drain is LO. Bulks on VNB and VPB.
* Every finger is drawn as one device of the width given (no parallel fingers), as
* cells/tie/kontakt_sc__tielo_1.py draws them.
.subckt kontakt_sc__tielo_1 LO VPWR VGND VPB VNB
XMNO LO nout VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNK nin nout VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMND nin nin VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN1 nout nin VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 nout nin VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.635 l=0.15
.ends kontakt_sc__tielo_1
