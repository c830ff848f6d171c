# sizing_lint over sky130_fd_sc_hd

- cells judged: 420 (every subckt of the kit's SPICE with a Liberty entry and a drive _N, N >= 1, in its name; 437 subckts, 428 Liberty cells); not judged (no drive, or _0, in the name): a2111oi_0, a21boi_0, and2_0, einvn_0, macro_sparecell, o21ai_0, o311ai_0, or2_0
- unit widths at drive 1, from the kit's inv_1 (its SPICE, fingers summed): nfet 0.650 um, pfet 1.000 um; a cell of drive N has N x unit (ours, for our cells: nfet 0.640 um, pfet 0.985 um, tech.UNIT_W_N and UNIT_W_P)
- rule: series devices scaled by the number put in series, parallel ones left at unit (../shared/seeds/000_676c364cd3845b0e.txt line 426, figure 2.5); a device is held to its deepest rail-to-output path; each stage of a multi-stage cell is judged on its own (kontaktlint/checks/sizing_lint.py)
- folded devices judged: 5314; in series (depth >= 2): 2976; devices by depth: 0: 74, 1: 2264, 2: 1824, 3: 836, 4: 316; deepest paths passing through a gate net that is not a stage output: 0
- cells with findings: 346; findings: 2976; notes: 20
- unscaled_series on an output stage (its path ends on a port): 772; on an internal stage: 2204; not scaled at all (W <= 1 x unit x drive): 2976
- elements not judged (resistors, diodes, subckt instances): 3 in 2 cells
- CPU time 1.42 s (reading the subckts with signoff.netgen.subckt 1.18 s, judging 0.10 s)

| kind | count | cells | what it means | kit at fault, or a rule the check lacks |
|---|---|---|---|---|
| unscaled_series | 2976 | 346 | a device in a series stack of k >= 2 narrower than k x unit x drive | Not a fault of the kit's layout (LVS-clean, timed as drawn in its Liberty): the kit keeps series devices at or below 1 x unit x drive (nand2_1: both nfets 0.65 = unit), a sizing choice (area, input load) against the notes' rule. On output stages that is a real departure from the rule, by design; on internal stages the check lacks a rule: an internal stage drives a load inside the cell and is not sized to the cell's _N (a drive per stage). Where the kit splits a wide stack into copies on separate internal nets (a211oi_4's B1-C1 chains) each copy is judged alone, which overstates the deficit but not the count: summed per gate, stage output and depth, every such group is still short. |
| wide_parallel (note) | 20 | 15 | a device not in series wider than unit x drive (noted, not a finding) | Not a fault (a note): the kit widens single devices beyond unit x drive where it balances rise and fall or drives a heavy internal load; the rule leaves parallel devices at unit and does not forbid wider ones. |

## unscaled_series

Worst examples on an output stage (the path ends on a port), the 5 narrowest against their limit:

- a211oi_4: pfet X10 gate C1 between Y and a_949_297#: W 1.000 um < 3 x 1.000 x drive 4 = 12.000 um; 3 in series on VPWR - a_27_297# - a_949_297# - Y (W / limit = 0.08)
- a211oi_4: pfet X12 gate B1 between a_1301_297# and a_27_297#: W 1.000 um < 3 x 1.000 x drive 4 = 12.000 um; 3 in series on VPWR - a_27_297# - a_1301_297# - Y (W / limit = 0.08)
- a211oi_4: pfet X25 gate C1 between Y and a_1301_297#: W 1.000 um < 3 x 1.000 x drive 4 = 12.000 um; 3 in series on VPWR - a_27_297# - a_1301_297# - Y (W / limit = 0.08)
- a211oi_4: pfet X4 gate B1 between a_27_297# and a_949_297#: W 1.000 um < 3 x 1.000 x drive 4 = 12.000 um; 3 in series on VPWR - a_27_297# - a_949_297# - Y (W / limit = 0.08)
- o211ai_4: nfet X0 gate B1 between a_27_47# and a_978_47#: W 0.650 um < 3 x 0.650 x drive 4 = 7.800 um; 3 in series on VGND - a_27_47# - a_978_47# - Y (W / limit = 0.08)

Worst examples on an internal stage (the path ends on an internal stage output), the 5 narrowest against their limit:

- sedfxtp_4: pfet X33 gate a_193_47# between a_1446_413# and a_915_47#: W 0.420 um < 4 x 1.000 x drive 4 = 16.000 um; 4 in series on VPWR - a_381_369# - a_299_47# - a_915_47# - a_1446_413# (W / limit = 0.03)
- sedfxtp_4: nfet X17 gate a_27_47# between a_1446_413# and a_915_47#: W 0.360 um < 4 x 0.650 x drive 4 = 10.400 um; 4 in series on VGND - a_381_47# - a_299_47# - a_915_47# - a_1446_413# (W / limit = 0.03)
- mux4_4: pfet X18 gate a_27_47# between a_288_47# and a_373_413#: W 0.420 um < 3 x 1.000 x drive 4 = 12.000 um; 3 in series on VPWR - a_373_413# - a_288_47# - a_789_316# (W / limit = 0.04)
- mux4_4: pfet X28 gate a_27_47# between a_1061_369# and a_873_316#: W 0.420 um < 3 x 1.000 x drive 4 = 12.000 um; 3 in series on VPWR - a_1061_369# - a_873_316# - a_789_316# (W / limit = 0.04)
- mux4_4: pfet X31 gate S0 between a_1280_413# and a_873_316#: W 0.420 um < 3 x 1.000 x drive 4 = 12.000 um; 3 in series on VPWR - a_1280_413# - a_873_316# - a_789_316# (W / limit = 0.04)

Cells with most findings:

- sdfbbn_1: 32
- sdfbbn_2: 32
- sdfbbp_1: 32
- sedfxbp_1: 28
- sedfxbp_2: 28

## wide_parallel (notes)

Widest against unit x drive (5):

- lpflow_lsbuf_lh_isowell_tap_1: nfet X3+X4+X7+X8 gate a_505_297# between VGND and a_620_911#: W 2.600 um (4 fingers) > 0.650 x drive 1 = 0.650 um; not in series (on VGND - a_620_911#) (W / limit = 4.00)
- lpflow_lsbuf_lh_isowell_tap_1: nfet X1+X9+X10+X15 gate A between VGND and a_714_58#: W 2.600 um (4 fingers) > 0.650 x drive 1 = 0.650 um; not in series (on VGND - a_714_58#) (W / limit = 4.00)
- lpflow_lsbuf_lh_hl_isowell_tap_1: nfet X3+X4+X7+X8 gate a_505_297# between VGND and a_620_911#: W 2.600 um (4 fingers) > 0.650 x drive 1 = 0.650 um; not in series (on VGND - a_620_911#) (W / limit = 4.00)
- lpflow_lsbuf_lh_hl_isowell_tap_1: nfet X1+X9+X10+X15 gate A between VGND and a_714_58#: W 2.600 um (4 fingers) > 0.650 x drive 1 = 0.650 um; not in series (on VGND - a_714_58#) (W / limit = 4.00)
- lpflow_lsbuf_lh_isowell_tap_2: nfet X6+X8+X13+X14 gate A between VGND and a_714_47#: W 2.600 um (4 fingers) > 0.650 x drive 2 = 1.300 um; not in series (on VGND - a_714_47#) (W / limit = 2.00)
