# kontakt_sc__inv_2

kontakt_sc__inv_2: inverter, two fingers each of nfet_01v8 (W 0.64) and pfet_01v8_hvt (W 0.985), 4 sites.

Layout `cells/inv/kontakt_sc__inv_2.py`, schematic `kontakt_sc__inv_2.spice`, LEF `kontakt_sc__inv_2.lef`, Verilog `kontakt_sc__inv_2.v`, Liberty `lib/kontakt_sc__<corner>.lib`.

## Footprint

| | kontakt_sc__inv_2 | sky130_fd_sc_hd__inv_2 |
|---|---|---|
| size um | 1.84 x 2.72 (4 site(s)) | 1.38 x 2.72 (3 site(s)) |
| area um2 | 5.0048 | 3.7536 |

## Pins

| pin | direction | use |
|---|---|---|
| A | input | signal |
| Y | output | signal |
| VPWR | inout | power |
| VGND | inout | ground |
| VPB | inout | power |
| VNB | inout | ground |

## tt_025C_1v80 (tt, 25 C, 1.8 V)

At input slew 0.122474 ns, load 12.873 fF (the kit's table point [3][3]).

| figure | kontakt_sc__inv_2 | sky130_fd_sc_hd__inv_2 | ratio |
|---|---|---|---|
| area um2 | 5.005 | 3.754 | 1.333 |
| leakage nW | 0.002899 | 0.004248 | 0.682 |
| A capacitance fF | 4.652 | 4.459 | 1.043 |
| cell_fall ps | 74.07 | 68.92 | 1.075 |
| cell_rise ps | 125.2 | 107.5 | 1.164 |
| fall_transition ps | 52.65 | 49.53 | 1.063 |
| rise_transition ps | 91.57 | 72.29 | 1.267 |
| fall_power fJ | -24.23 | -24.94 | 0.972 |
| rise_power fJ | 34.5 | 32.85 | 1.050 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same ngspice run; mean over the input states.

| leakage nW | kontakt_sc__inv_2 simulated | sky130_fd_sc_hd__inv_2 simulated | sky130_fd_sc_hd__inv_2 kit Liberty |
|---|---|---|---|
| tt_025C_1v80 | 0.002899 | 0.002914 | 0.004248 |

## ss_100C_1v60 (ss, 100 C, 1.6 V)

At input slew 0.223607 ns, load 18.7745 fF (the kit's table point [3][3]).

| figure | kontakt_sc__inv_2 | sky130_fd_sc_hd__inv_2 | ratio |
|---|---|---|---|
| area um2 | 5.005 | 3.754 | 1.333 |
| leakage nW | 0.006919 | 4.574 | 0.002 |
| A capacitance fF | 4.506 | 4.455 | 1.011 |
| cell_fall ps | 155.2 | 177.3 | 0.875 |
| cell_rise ps | 237.7 | 220.4 | 1.078 |
| fall_transition ps | 99.17 | 99.85 | 0.993 |
| rise_transition ps | 168.7 | 152.3 | 1.108 |
| fall_power fJ | -26.6 | -27.32 | 0.974 |
| rise_power fJ | 35.15 | 33.96 | 1.035 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same ngspice run; mean over the input states.

| leakage nW | kontakt_sc__inv_2 simulated | sky130_fd_sc_hd__inv_2 simulated | sky130_fd_sc_hd__inv_2 kit Liberty |
|---|---|---|---|
| ss_100C_1v60 | 0.006918 | 0.006788 | 4.574 |

## ff_n40C_1v95 (ff, -40 C, 1.95 V)

At input slew 0.122474 ns, load 14.7304 fF (the kit's table point [3][3]).

| figure | kontakt_sc__inv_2 | sky130_fd_sc_hd__inv_2 | ratio |
|---|---|---|---|
| area um2 | 5.005 | 3.754 | 1.333 |
| leakage nW | 0.009778 | 0.006236 | 1.568 |
| A capacitance fF | 4.816 | 4.469 | 1.078 |
| cell_fall ps | 56.9 | 44.69 | 1.273 |
| cell_rise ps | 118.2 | 94.6 | 1.249 |
| fall_transition ps | 49.93 | 47.54 | 1.050 |
| rise_transition ps | 94.91 | 66.89 | 1.419 |
| fall_power fJ | -31.98 | -32.18 | 0.994 |
| rise_power fJ | 43.62 | 42.21 | 1.033 |

Leakage, nW, simulated on the independent bench (`reports/independent_verification.md`): ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the same ngspice run; mean over the input states.

| leakage nW | kontakt_sc__inv_2 simulated | sky130_fd_sc_hd__inv_2 simulated | sky130_fd_sc_hd__inv_2 kit Liberty |
|---|---|---|---|
| ff_n40C_1v95 | 0.009778 | 0.009451 | 0.006236 |

Figures of ours come from our own ngspice characterization of the Magic R+C extracted layout (combined model library); the kit's from its published Liberty.
