* kontakt_sc__fill_2: hand-written schematic. A filler has no devices; its VPB and VNB pins are
* the n-well and the substrate, joined to VPWR and VGND only by the row's taps.
.subckt kontakt_sc__fill_2 VPWR VGND VPB VNB
.ends kontakt_sc__fill_2
