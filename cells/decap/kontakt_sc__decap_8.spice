* kontakt_sc__decap_8: hand-written schematic (not derived from the layout).
* Cross-coupled MOS capacitors, no gate on a rail: the nfet_01v8's gate nb is pulled to VPWR by the
* pfet, the pfet_01v8_hvt's gate na is pulled to VGND by the nfet; bulks on VNB and VPB.
* Sizes as cells/decap/kontakt_sc__decap_8.py draws them.
.subckt kontakt_sc__decap_8 VPWR VGND VPB VNB
XMN0 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=2.85
XMP0 nb na VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.775 l=2.85
.ends kontakt_sc__decap_8
