# Noise margins

Written by `python3 -m signoff.noise_margin report reports/noise_margins.md` (signoff/noise_margin.py). All levels in mV.

Simulated (sim): DC sweep, 1 mV steps, ngspice; VIL/VOH and VIH/VOL are the two points where dVout/dVin = -1 (first and last crossing, interpolated); NMH = VOH - VIH, NML = VIL - VOL. Gate (tests/test_67_noise_margin.py): both margins > 0, VOL < VIL < VIH < VOH, slope at each point -1 within 0.05 (least-squares over +-3 mV).

Closed form (cf): eq. 2.16, 2.17, 2.19, 2.20 of the reference notes `000_676c364cd3845b0e.txt` (lines 282, 286, 300, 304; margins as eq. 2.21, 2.22, lines 310, 314), which assume beta = Kn/Kp = 1 (lines 201, 268); not gated on. Vtn, Vtp: max-gm linear extrapolation of an Id-Vgs sweep (1 mV steps) at |Vds| = 50 mV, minus |Vds|/2, of the cell's own nfet and pfet (model, W, L per finger of its schematic) at the corner; Vtp as a magnitude. vth(op): ngspice's BSIM4 `@m...[vth]` at the same |Vds| (Vgs = Vdd/2), for comparison only.

## kontakt_sc__inv_2

Swept: whole cell, R+C extracted by Magic from gds/kontakt_sc__inv_2.gds: V(A) swept 0..Vdd, V(Y) read.

Vt devices: sky130_fd_pr__nfet_01v8 w=0.64 l=0.15, sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15.

| cell | corner | Vdd | Vtn | Vtp | vth(op) n, p | VIL sim / cf | VIH sim / cf | VOL sim / cf | VOH sim / cf | NML sim / cf | NMH sim / cf |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__inv_2 | tt_025C_1v80 | 1800 | 739 | 862 | 766, 858 | 696 / 814 | 876 / 864 | 46 / 25 | 1756 / 1775 | 649 / 789 | 879 / 911 |
| kontakt_sc__inv_2 | ss_100C_1v60 | 1600 | 710 | 786 | 729, 781 | 655 / 749 | 798 / 775 | 40 / 13 | 1557 / 1587 | 614 / 736 | 759 / 812 |
| kontakt_sc__inv_2 | ff_n40C_1v95 | 1950 | 765 | 931 | 793, 929 | 705 / 860 | 949 / 924 | 59 / 32 | 1907 / 1918 | 646 / 828 | 958 / 994 |

## kontakt_sc__tiehi_1

Swept: internal stage of kontakt_sc__tiehi_1 (schematic cells/tie/kontakt_sc__tiehi_1.spice): devices XMP1, XMN1 driving net nout (gate of output device XMPO on pin HI); loop broken at net nin: the stage's gates are driven by a source, swept 0..Vdd, V(nout) read.

Vt devices: sky130_fd_pr__nfet_01v8 w=0.635 l=0.15, sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15.

| cell | corner | Vdd | Vtn | Vtp | vth(op) n, p | VIL sim / cf | VIH sim / cf | VOL sim / cf | VOH sim / cf | NML sim / cf | NMH sim / cf |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__tiehi_1 | tt_025C_1v80 | 1800 | 739 | 862 | 766, 858 | 697 / 814 | 877 / 864 | 45 / 25 | 1756 / 1775 | 652 / 789 | 880 / 911 |
| kontakt_sc__tiehi_1 | ss_100C_1v60 | 1600 | 711 | 786 | 729, 781 | 655 / 749 | 799 / 775 | 40 / 13 | 1557 / 1587 | 616 / 736 | 759 / 812 |
| kontakt_sc__tiehi_1 | ff_n40C_1v95 | 1950 | 765 | 931 | 793, 929 | 707 / 860 | 950 / 924 | 57 / 32 | 1908 / 1918 | 650 / 828 | 958 / 994 |

## kontakt_sc__tielo_1

Swept: internal stage of kontakt_sc__tielo_1 (schematic cells/tie/kontakt_sc__tielo_1.spice): devices XMN1, XMP1 driving net nout (gate of output device XMNO on pin LO); loop broken at net nin: the stage's gates are driven by a source, swept 0..Vdd, V(nout) read.

Vt devices: sky130_fd_pr__nfet_01v8 w=0.64 l=0.15, sky130_fd_pr__pfet_01v8_hvt w=0.635 l=0.15.

| cell | corner | Vdd | Vtn | Vtp | vth(op) n, p | VIL sim / cf | VIH sim / cf | VOL sim / cf | VOH sim / cf | NML sim / cf | NMH sim / cf |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__tielo_1 | tt_025C_1v80 | 1800 | 739 | 830 | 766, 819 | 678 / 826 | 858 / 883 | 45 / 29 | 1756 / 1771 | 634 / 797 | 898 / 888 |
| kontakt_sc__tielo_1 | ss_100C_1v60 | 1600 | 710 | 774 | 729, 761 | 635 / 754 | 782 / 783 | 39 / 15 | 1556 / 1585 | 597 / 739 | 775 / 803 |
| kontakt_sc__tielo_1 | ff_n40C_1v95 | 1950 | 765 | 873 | 793, 863 | 692 / 882 | 919 / 960 | 53 / 39 | 1908 / 1911 | 639 / 843 | 989 / 951 |
