# kontakt_sc__tielo_1

kontakt_sc__tielo_1: tie-low, 5 sites. LO is the drain of an nfet_01v8 (XMNO, one finger of W 0.64) whose gate nout an inverter (XMN1 nfet_01v8 W 0.64, XMP1 pfet_01v8_hvt W 0.635) holds at VPWR. The inverter's input nin is held at VGND by a keeper (XMNK nfet_01v8 W 0.64, gate nout: on once nout is high) and, for a defined power-up, by a diode-connected nfet (XMND, W 0.64). Before the keeper is on, only the diode can move nin, and it pulls nin down; nothing pulls nin up, so the cell has one stable state. No gate sits on a rail, LO drives no gate.

Layout `cells/tie/kontakt_sc__tielo_1.py`, schematic `kontakt_sc__tielo_1.spice`, LEF `kontakt_sc__tielo_1.lef`, Verilog `kontakt_sc__tielo_1.v`, Liberty `lib/kontakt_sc__<corner>.lib`.

## Footprint

| | kontakt_sc__tielo_1 | sky130_fd_sc_hd__conb_1 |
|---|---|---|
| size um | 2.30 x 2.72 (5 site(s)) | 1.38 x 2.72 (3 site(s)) |
| area um2 | 6.2560 | 3.7536 |

## Pins

| pin | direction | use |
|---|---|---|
| LO | output | signal |
| VPWR | inout | power |
| VGND | inout | ground |
| VPB | inout | power |
| VNB | inout | ground |

## tt_025C_1v80 (tt, 25 C, 1.8 V)

| figure | kontakt_sc__tielo_1 | sky130_fd_sc_hd__conb_1 | ratio |
|---|---|---|---|
| area um2 | 6.256 | 3.754 | 1.667 |
| leakage nW | 0.0001987 | 0.00324 | 0.061 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__tielo_1 simulated | sky130_fd_sc_hd__conb_1 simulated | sky130_fd_sc_hd__conb_1 kit Liberty |
|---|---|---|---|
| tt_025C_1v80 | 0.0001984 | 0 | 0.00324 |

## ss_100C_1v60 (ss, 100 C, 1.6 V)

| figure | kontakt_sc__tielo_1 | sky130_fd_sc_hd__conb_1 | ratio |
|---|---|---|---|
| area um2 | 6.256 | 3.754 | 1.667 |
| leakage nW | 0.006626 | 0.003033 | 2.184 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__tielo_1 simulated | sky130_fd_sc_hd__conb_1 simulated | sky130_fd_sc_hd__conb_1 kit Liberty |
|---|---|---|---|
| ss_100C_1v60 | 0.006625 | 0 | 0.003033 |

## ff_n40C_1v95 (ff, -40 C, 1.95 V)

| figure | kontakt_sc__tielo_1 | sky130_fd_sc_hd__conb_1 | ratio |
|---|---|---|---|
| area um2 | 6.256 | 3.754 | 1.667 |
| leakage nW | 6.064e-06 | 0.003802 | 0.002 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same DC pass; mean over the input states.

| leakage nW | kontakt_sc__tielo_1 simulated | sky130_fd_sc_hd__conb_1 simulated | sky130_fd_sc_hd__conb_1 kit Liberty |
|---|---|---|---|
| ff_n40C_1v95 | 5.735e-06 | 0 | 0.003802 |

## Tie output levels

From `reports/tie_levels.md`.

| cell | pin | corner | Vdd V | open mV | loaded mV | required mV | meets |
| --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__tielo_1 | LO | tt_025C_1v80 | 1.80 | 0.00 | 1.72 | <= 18.0 | yes |
| kontakt_sc__tielo_1 | LO | ss_100C_1v60 | 1.60 | 0.00 | 2.63 | <= 16.0 | yes |
| sky130_fd_sc_hd__conb_1 | HI | tt_025C_1v80 | 1.80 | 1800.00 | 1799.66 | >= 1782.0 | yes |
| sky130_fd_sc_hd__conb_1 | LO | tt_025C_1v80 | 1.80 | 0.00 | 0.34 | <= 18.0 | yes |
| sky130_fd_sc_hd__conb_1 | HI | ss_100C_1v60 | 1.60 | 1600.00 | 1599.66 | >= 1584.0 | yes |
| sky130_fd_sc_hd__conb_1 | LO | ss_100C_1v60 | 1.60 | 0.00 | 0.34 | <= 16.0 | yes |

## Noise margins

From `reports/noise_margins.md`.

| cell | corner | Vdd | Vtn | Vtp | vth(op) n, p | VIL sim / cf | VIH sim / cf | VOL sim / cf | VOH sim / cf | NML sim / cf | NMH sim / cf |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| kontakt_sc__tielo_1 | tt_025C_1v80 | 1800 | 739 | 830 | 766, 819 | 678 / 826 | 858 / 883 | 45 / 29 | 1756 / 1771 | 634 / 797 | 898 / 888 |
| kontakt_sc__tielo_1 | ss_100C_1v60 | 1600 | 710 | 774 | 729, 761 | 635 / 754 | 782 / 783 | 39 / 15 | 1556 / 1585 | 597 / 739 | 775 / 803 |
| kontakt_sc__tielo_1 | ff_n40C_1v95 | 1950 | 765 | 873 | 793, 863 | 692 / 882 | 919 / 960 | 53 / 39 | 1908 / 1911 | 639 / 843 | 989 / 951 |

## Pictures

![Layout](kontakt_sc__tielo_1.layout.png)

![DC transfer curve, slope -1 points marked](kontakt_sc__tielo_1.transfer.png)

Figures of ours come from our own ngspice characterization of the Magic R+C extracted layout (combined model library); the kit's from its published Liberty.
