* kontakt_sc__inv_2: hand-written schematic (not derived from the layout).
* Two-finger inverter: pfet_01v8_hvt pull-up, nfet_01v8 pull-down, bulks on VPB and VNB.
* Widths are per finger, as drawn by cells/inv/kontakt_sc__inv_2.py.
.subckt kontakt_sc__inv_2 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends kontakt_sc__inv_2
