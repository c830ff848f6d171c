* Hand-written cases for kontaktlint.checks.sizing_lint (tests/test_32_sizing_lint.py).
* units: nfet 0.64 pfet 0.985 (our unit widths at drive 1: kontakt_sc__inv_2's per-finger W_N, W_P)
* The notes' figure 2.5 (../shared/seeds/000_676c364cd3845b0e.txt line 429): Y = !(A.B + C.(D+E)).
* Pull-down: nA-nB in series, nC in series with nD||nE: every nfet 2 x unit = 1.28.
* Pull-up: pA||pB in series with pC||(pD-pE): pA, pB, pD, pE on a 3-deep path: 3 x unit = 2.955;
* pC on 2-deep paths only: 2 x unit = 1.97. Every device at its required width: clean.
.subckt sizing_aoi_1 A B C D E VGND VNB VPB VPWR Y
XNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XNC Y C n2 VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XND n2 D VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XNE VGND E n2 VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XPA VPWR A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.955 l=0.15
XPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.955 l=0.15
XPC p1 C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.97 l=0.15
XPD p1 D p2 VPB sky130_fd_pr__pfet_01v8_hvt w=2.955 l=0.15
XPE Y E p2 VPB sky130_fd_pr__pfet_01v8_hvt w=2.955 l=0.15
.ends
