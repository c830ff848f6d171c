# Figures not yet met

One row a figure the library does not meet yet. CI prints this list; no release is cut while it holds a row.

| figure | where | now | target |
| --- | --- | --- | --- |
| inv_2 tt rise delay at [3][3] | cells/inv/kontakt_sc__inv_2.md | 125.5 ps (W_p 0.985 um a finger) | the kit Liberty's 107.5 ps; the kit's own inv_2, extracted and run on our independent bench in the same run, gives 124.6 ps (reports/same_bench.md), so the gap is mostly the models |
| inv_2 A capacitance | reports/same_bench.md | 5.04 fF at tt, 1.10x the kit's inv_2 on the same bench (4.57 fF): A's second poly licon sits right of Y and joins the first through a met1 bridge over Y, whose coupling adds the rest | the kit cell's 4.57 fF with two contacts on A |
| inv_2 leakage against the kit Liberty, ss_100C_1v60 | reports/independent_verification.md | 0.006875 nW; the kit's own inv_2, cut from the kit GDS and extracted the same way, gives 0.006787 nW on the same bench (ours/kit 1.01) | the kit Liberty's 4.57 nW, 670x what the kit's own cell draws with the kit's models; tt and ff are within 1.6x of that cell, so only the ss figure is out: the row stays until a model or condition reproduces it |
| tap_1 p-tap contacts | cells/tap/kontakt_sc__tap_1.py | one licon: 0.525 um between the implant bands holds one with licon.7's 0.12 um | two, as on the n tap |
| decap capacitance density | reports/decap_dc.md | at tt: decap_3 1.71 fF/um2 (0.75x the kit's decap_3, 2.27), decap_4 2.60 (0.92x, 2.83), decap_8 3.41 (0.94x, 3.65), decap_12 3.68 (0.94x, 3.93): the cross-coupling (no gate on a rail) needs two staggered gate pads between the diffusions; in 3 sites they do not fit side by side, so decap_3 stacks them and its pfet is 0.49 um wide, not 0.775 | the kit's density at each width with no gate on a rail |
| tie area | cells/tie/ | tiehi_1 and tielo_1 5 sites each (6.256 um2 a constant): a diode, a keeper, an inverter and the output device on one 4-gate diffusion | the kit's conb_1 gives both constants in 3 sites (3.7536 um2) through poly resistors, with no device between a rail and its output |
| QA kit speed over the kit (`python3 -m kontaktlint kit --bench --jobs 2`) | the bench's output (`make` prints it) | 300x to 410x one read of the kit GDS, as the machine is loaded (9.5 s against a 32 ms read; 9.1 s against 22 ms; 2 workers, the read the fastest of 5, warm). CPU per part: extraction 3.2-4.7 s, abutment (each cell beside itself, 5 ways) 3.5-5.3 s, contact count 3.3-5.1 s, LEF against GDS 0.6-0.9 s, pin access 0.4-0.7 s, the rest under 0.4 s each; reading the kit's LEF and Liberty alone takes 0.64 s, 20x the read | at most 20x one read |
| nand2_1 and nor2_1 area | cells/nand/kontakt_sc__nand2_1.py, cells/nor/kontakt_sc__nor2_1.py | 6 sites each (7.5072 um2): the stack's devices scaled by the notes' rule take two fingers each, four gates on one diffusion; the three signal columns side by side need li1 0.08 um past their licons sideways (li.5; below them the rail's li1 leaves no room), a 0.505 um column pitch, so four gates take 2.26 um or more of diffusion, past 5 sites (2.03 um) | the kit's nand2_1 / nor2_1: 3 sites (3.7536 um2), with unscaled stacks |
| AOI area | cells/aoi/kontakt_sc__a2o21oi_1.py | 16 sites (20.0192 um2): 14 pfet and 10 nfet fingers at the notes' scaling (pA1, pA2, pB1, pB2 3 x 0.985 um, pC1 2 x, every nfet 2 x 0.64 um); signal-signal columns at 0.51 um pitch for li.5 | the kit's o21a_1 + a21oi_1 composing the function: 10 sites (12.512 um2) |
| nand2_1, nor2_1 and AOI delay at [3][3] against the kit, same bench | reports/same_bench.md | at tt, where ours is slower: nand2_1 cell_rise A 225.9 ps (1.23x the kit's nand2_1, 184.2), B 200.6 (1.03x), its pull-up two 0.495 um fingers a pfet; nor2_1 cell_fall A 121.0 (1.12x), B 108.4 (1.04x); AOI cell_fall A1 150.9 (1.01x), A2 159.7 (1.07x) against o21a_1 + a21oi_1. Every other arc is faster (nand2 fall 0.70x, nor2 rise 0.62-0.67x, AOI rise 0.50-0.64x) | the kit's delay on every arc |
| nand2_1, nor2_1 and AOI input capacitance and internal energy, same bench | reports/same_bench.md | at tt: input capacitance 1.48x-2.35x the kit's (nand2 A 4.37 fF against 2.31, the AOI's A2 5.52 against 2.35): the notes' rule scales the series devices by their stack, the kit's are unit; rise_power up to 2.46x (AOI A2 96.0 fJ against 39.1) | the kit's cells' capacitance and energy with the stacks scaled |

