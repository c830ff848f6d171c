# wells over sky130_fd_sc_hd

- cells checked (carrying areaid.sc): 446
- cells with findings: 7; findings: 34
- rules: kontaktlint/checks/wells.py (its time: `python3 -m kontaktlint kit --bench`)

| kind | findings | cells | what it means | kit at fault, or a rule the check lacks |
|---|---|---|---|---|
| implant_edge_off | 24 | 6 | at a side edge nsdm (or psdm) crosses the edge where the row's profile for the cell's kind does not draw it (beyond its band: toward the opposite implant, into the gap, past the band's end) | All 24 on the 6 two-row isolated-well level shifters with taps (lpflow_lsbuf_*isowell_tap_*): each side column is a tap column drawing the tap profile, while the cell, having gates, is judged by the logic profile. Not a fault of the kit: placed between inv_1 and tapvpwrvgnd_1 they break no implant width, space or enclosure rule. A rule the check lacks (a profile per side column and row half), not mended: it needs a kind per column, which no cell of ours has yet. (Mended already: 114 edges of 87 cells whose psdm recedes at a side edge, e.g. dfxtp_1 1.685, decap_4 1.485, are no longer findings; a receding edge is judged by diff_near_receded_implant, which none trips.) |
| nwell_band_open | 10 | 7 | the row's nwell band not covered within nwell_over_side of a side edge (inside or outside), or no nwell piece in the band joining the two side zones | All 10 on the 7 two-row isolated-well level shifters. 7: the band's nwell is split into three pieces (an island 1.27 um from either, nwell.2a): the cells' purpose, but a true statement about the row (two wells, each to be tapped), kept for the placer. 3 (the _4 cells): the nwell passes the right edge by 0.045 um, not 0.19; a neighbour drawn to the row closes it, so not a fault at any abutment. (Mended already: the flip-flops' inner notches, 13 findings, keep both side zones and the run and are no longer findings.) |

## implant_edge_off

Worst examples (the 5 cells with most findings of this kind):

- lpflow_lsbuf_lh_hl_isowell_tap_1 (4): implant_edge_off: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 layer=psdm at (0.000, 0.190)  psdm at the left edge (x=0.000) reaches beyond its band over [0.190, 0.975], [4.465, 5.250] (into the row's nsdm [0.190, 0.975], [4.465, 5.250]); logic profile: expected [1.355, 4.085], found [0.190, 0.975], [1.355, 2.910], [4.465, 5.250]
- lpflow_lsbuf_lh_hl_isowell_tap_2 (4): implant_edge_off: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 layer=psdm at (0.000, 0.190)  psdm at the left edge (x=0.000) reaches beyond its band over [0.190, 0.975], [4.465, 5.250] (into the row's nsdm [0.190, 0.975], [4.465, 5.250]); logic profile: expected [1.355, 4.085], found [0.190, 0.975], [1.355, 2.910], [4.465, 5.250]
- lpflow_lsbuf_lh_hl_isowell_tap_4 (4): implant_edge_off: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 layer=psdm at (0.000, 0.190)  psdm at the left edge (x=0.000) reaches beyond its band over [0.190, 0.975], [4.465, 5.250] (into the row's nsdm [0.190, 0.975], [4.465, 5.250]); logic profile: expected [1.355, 4.085], found [0.190, 0.975], [1.355, 2.910], [4.465, 5.250]
- lpflow_lsbuf_lh_isowell_tap_1 (4): implant_edge_off: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 layer=psdm at (0.000, 0.190)  psdm at the left edge (x=0.000) reaches beyond its band over [0.190, 0.975], [4.465, 5.250] (into the row's nsdm [0.190, 0.975], [4.465, 5.250]); logic profile: expected [1.355, 4.085], found [0.190, 0.975], [1.355, 2.910], [4.465, 5.250]
- lpflow_lsbuf_lh_isowell_tap_2 (4): implant_edge_off: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 layer=psdm at (0.000, 0.190)  psdm at the left edge (x=0.000) reaches beyond its band over [0.190, 0.975], [4.465, 5.250] (into the row's nsdm [0.190, 0.975], [4.465, 5.250]); logic profile: expected [1.355, 4.085], found [0.190, 0.975], [1.355, 2.910], [4.465, 5.250]

## nwell_band_open

Worst examples (the 5 cells with most findings of this kind):

- lpflow_lsbuf_lh_hl_isowell_tap_4 (2): nwell_band_open: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 layer=nwell at (3.680, 2.720)  no nwell piece runs through the row's band [1.305, 4.135] from the left side zone to the right one; nwell pieces in the band span x -0.190..0.650, 1.920..2.980, 4.250..7.405
- lpflow_lsbuf_lh_isowell_4 (2): nwell_band_open: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 layer=nwell at (3.680, 2.720)  no nwell piece runs through the row's band [1.305, 4.135] from the left side zone to the right one; nwell pieces in the band span x -0.190..0.650, 1.920..2.980, 4.250..7.405
- lpflow_lsbuf_lh_isowell_tap_4 (2): nwell_band_open: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 layer=nwell at (3.680, 2.720)  no nwell piece runs through the row's band [1.305, 4.135] from the left side zone to the right one; nwell pieces in the band span x -0.190..0.650, 1.920..2.980, 4.250..7.405
- lpflow_lsbuf_lh_hl_isowell_tap_1 (1): nwell_band_open: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 layer=nwell at (3.220, 2.720)  no nwell piece runs through the row's band [1.305, 4.135] from the left side zone to the right one; nwell pieces in the band span x -0.190..0.650, 1.920..2.980, 4.250..6.630
- lpflow_lsbuf_lh_hl_isowell_tap_2 (1): nwell_band_open: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 layer=nwell at (3.220, 2.720)  no nwell piece runs through the row's band [1.305, 4.135] from the left side zone to the right one; nwell pieces in the band span x -0.190..0.650, 1.920..2.980, 4.250..6.630
