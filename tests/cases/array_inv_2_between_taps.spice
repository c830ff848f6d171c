* Hand-written schematic of tests/cases/arrays.py "inv_2_between_taps": tap_1 | inv_2 | tap_1.
* tap_1 has no devices of its own; in use it ties the n-well (inv_2's VPB) to VPWR and the
* substrate (VNB) to VGND. Without working taps the bulks stay apart and LVS fails.
.subckt array_inv_2_between_taps VPWR VGND A Y
XMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN1 VGND A Y VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMP1 VPWR A Y VPWR sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends array_inv_2_between_taps
