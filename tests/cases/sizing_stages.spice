* Hand-written cases for kontaktlint.checks.sizing_lint (tests/test_32_sizing_lint.py).
* units: nfet 0.64 pfet 0.985 (our unit widths at drive 1: kontakt_sc__inv_2's per-finger W_N, W_P)
* Multi-stage cells: every stage output (a gate of some device and a source/drain of both an nfet and
* a pfet) ends a path; each stage is judged on its own.
* sizing_and2_1: NAND2 (series nfets 2 x unit) into an inverter (unit): clean; n0 is a stage output.
* sizing_and2step_1: the NAND2's MNB one grid step short: one finding, on the first stage.
* sizing_tg_1: an inverter (A -> n1) and a transmission gate from n1 to Y (gates S, SN), all at unit;
* n1 also drives the gate of a second inverter (n1 -> Z), so it is a stage output: the first
* inverter is 1 deep (its path ends on n1), the gate between two outputs is on no rail-to-output
* path: clean.
* sizing_tgchain_1: the same without the second inverter: n1 is no gate, so it is no stage output
* and Y is pulled down (up) through the inverter's nfet (pfet) and the gate's nfet (pfet), two in
* series: all four devices at unit are unscaled_series.
.subckt sizing_and2_1 A B VGND VNB VPB VPWR X
XMNA n0 A n1 VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XMPA n0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPB VPWR B n0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMNX X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPX X n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends

.subckt sizing_and2step_1 A B VGND VNB VPB VPWR X
XMNA n0 A n1 VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.275 l=0.15
XMPA n0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMPB VPWR B n0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMNX X n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPX X n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends

.subckt sizing_tg_1 A S SN VGND VNB VPB VPWR Y Z
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMNT n1 S Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPT Y SN n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMN2 Z n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2 Z n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends

.subckt sizing_tgchain_1 A S SN VGND VNB VPB VPWR Y
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMNT n1 S Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPT Y SN n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends
