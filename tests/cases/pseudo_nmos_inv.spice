* pseudo_nmos_inv: the pseudo-nMOS inverter of the reference notes, section 3.1
* (../shared/seeds/000_676c364cd3845b0e.txt, chapter 3 from line 431; the circuit at lines 439-443:
* the pull-up network is one pMOS whose gate is grounded, always on, so a high input that turns the
* nMOS on opens a direct path from supply to ground; with the input low, line 451: no current).
* Sizes (ours): the pull-down is our inv_2's (cells/inv/kontakt_sc__inv_2.spice, two 0.64 um
* fingers), the load the narrowest hvt pfet the kit's cells draw (0.42 um), so that the ratio
* condition of line 515 holds (beta = Kn/Kp well above 3) and the output falls below VTn.
* Bulks on VPB and VNB, pins in the kit's order.
.subckt pseudo_nmos_inv A VGND VNB VPB VPWR Y
XMP0 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
.ends pseudo_nmos_inv
