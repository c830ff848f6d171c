* kontakt_sc__tiehi_1: hand-written schematic (not derived from the layout).
* Tie-high, no gate on a rail and no gate on HI: the keeper XMPK (gate nout) holds nin at VPWR once
* nout is low, the diode-connected pfet XMPD sets nin high at power-up, the inverter XMP1/XMN1 turns
* nin into nout at VGND, and nout opens the output pfet XMPO, whose drain is HI. Bulks on VPB and VNB.
* Every finger is drawn as one device of the width given (no parallel fingers), as
* cells/tie/kontakt_sc__tiehi_1.py draws them.
.subckt kontakt_sc__tiehi_1 HI VPWR VGND VPB VNB
XMPO HI nout VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPK nin nout VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPD nin nin VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMP1 nout nin VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMN1 nout nin VGND VNB sky130_fd_pr__nfet_01v8 w=0.635 l=0.15
.ends kontakt_sc__tiehi_1
