# kontakt_sc__tiehi_1

kontakt_sc__tiehi_1: tie-high, 5 sites. HI is the drain of a pfet_01v8_hvt (XMPO, one finger of W 0.985) whose gate nout an inverter (XMP1 pfet_01v8_hvt W 0.985, XMN1 nfet_01v8 W 0.635) holds at VGND. The inverter's input nin is held at VPWR by a keeper (XMPK pfet_01v8_hvt W 0.985, gate nout: on once nout is low) and, for a defined power-up, by a diode-connected pfet (XMPD, W 0.985). Before the keeper is on, only the diode can move nin, and it pulls nin up; nothing pulls nin down, so the cell has one stable state. With the keeper, nin is no longer a 1 TOhm node (the diode alone conducts ~4e-13 S near zero Vds at ff_n40C_1v95): every node is actively driven and ngspice finds the DC point with gmin/abstol 1e-30 at every corner. No gate sits on a rail, HI drives no gate.

Layout `cells/tie/kontakt_sc__tiehi_1.py`, schematic `kontakt_sc__tiehi_1.spice`, LEF `kontakt_sc__tiehi_1.lef`, Verilog `kontakt_sc__tiehi_1.v`, Liberty `lib/kontakt_sc__<corner>.lib`.

## Footprint

| | kontakt_sc__tiehi_1 | sky130_fd_sc_hd__conb_1 |
|---|---|---|
| size um | 2.30 x 2.72 (5 site(s)) | 1.38 x 2.72 (3 site(s)) |
| area um2 | 6.2560 | 3.7536 |

## Pins

| pin | direction | use |
|---|---|---|
| HI | output | signal |
| VPWR | inout | power |
| VGND | inout | ground |
| VPB | inout | power |
| VNB | inout | ground |

## tt_025C_1v80 (tt, 25 C, 1.8 V)

| figure | kontakt_sc__tiehi_1 | sky130_fd_sc_hd__conb_1 | ratio |
|---|---|---|---|
| area um2 | 6.256 | 3.754 | 1.667 |
| leakage nW | 0.002702 | 0.00324 | 0.834 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__tiehi_1 simulated | sky130_fd_sc_hd__conb_1 simulated | sky130_fd_sc_hd__conb_1 kit Liberty |
|---|---|---|---|
| tt_025C_1v80 | 0.002702 | 0 | 0.00324 |

## ss_100C_1v60 (ss, 100 C, 1.6 V)

| figure | kontakt_sc__tiehi_1 | sky130_fd_sc_hd__conb_1 | ratio |
|---|---|---|---|
| area um2 | 6.256 | 3.754 | 1.667 |
| leakage nW | 0.003847 | 0.003033 | 1.268 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__tiehi_1 simulated | sky130_fd_sc_hd__conb_1 simulated | sky130_fd_sc_hd__conb_1 kit Liberty |
|---|---|---|---|
| ss_100C_1v60 | 0.003848 | 0 | 0.003033 |

## ff_n40C_1v95 (ff, -40 C, 1.95 V)

| figure | kontakt_sc__tiehi_1 | sky130_fd_sc_hd__conb_1 | ratio |
|---|---|---|---|
| area um2 | 6.256 | 3.754 | 1.667 |
| leakage nW | 0.009772 | 0.003802 | 2.570 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__tiehi_1 simulated | sky130_fd_sc_hd__conb_1 simulated | sky130_fd_sc_hd__conb_1 kit Liberty |
|---|---|---|---|
| ff_n40C_1v95 | 0.009772 | 0 | 0.003802 |

## Tie output levels

From `reports/tie_levels.md`.

| cell | pin | corner | Vdd V | open mV | loaded mV | required mV | meets |
| --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__tiehi_1 | HI | tt_025C_1v80 | 1.80 | 1800.00 | 1795.26 | >= 1782.0 | yes |
| kontakt_sc__tiehi_1 | HI | ss_100C_1v60 | 1.60 | 1600.00 | 1593.75 | >= 1584.0 | yes |
| sky130_fd_sc_hd__conb_1 | HI | tt_025C_1v80 | 1.80 | 1800.00 | 1799.66 | >= 1782.0 | yes |
| sky130_fd_sc_hd__conb_1 | LO | tt_025C_1v80 | 1.80 | 0.00 | 0.34 | <= 18.0 | yes |
| sky130_fd_sc_hd__conb_1 | HI | ss_100C_1v60 | 1.60 | 1600.00 | 1599.66 | >= 1584.0 | yes |
| sky130_fd_sc_hd__conb_1 | LO | ss_100C_1v60 | 1.60 | 0.00 | 0.34 | <= 16.0 | yes |

## Noise margins

From `reports/noise_margins.md`.

| cell | corner | Vdd | Vtn | Vtp | vth(op) n, p | VIL sim / cf | VIH sim / cf | VOL sim / cf | VOH sim / cf | NML sim / cf | NMH sim / cf |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__tiehi_1 | tt_025C_1v80 | 1800 | 739 | 862 | 766, 858 | 697 / 814 | 877 / 864 | 45 / 25 | 1756 / 1775 | 652 / 789 | 880 / 911 |
| kontakt_sc__tiehi_1 | ss_100C_1v60 | 1600 | 711 | 786 | 729, 781 | 655 / 749 | 799 / 775 | 40 / 13 | 1557 / 1587 | 616 / 736 | 759 / 812 |
| kontakt_sc__tiehi_1 | ff_n40C_1v95 | 1950 | 765 | 931 | 793, 929 | 707 / 860 | 950 / 924 | 57 / 32 | 1908 / 1918 | 650 / 828 | 958 / 994 |

## Pictures

![Layout](kontakt_sc__tiehi_1.layout.png)

![DC transfer curve, slope -1 points marked](kontakt_sc__tiehi_1.transfer.png)

Figures of ours come from our own ngspice characterization of the Magic R+C extracted layout (combined model library); the kit's from its published Liberty.
