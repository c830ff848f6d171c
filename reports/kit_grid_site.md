# grid_site over sky130_fd_sc_hd

- cells checked (carrying areaid.sc): 446
- cells with findings: 336; findings: 1123
- rules: kontaktlint/checks/grid_site.py (its time: `python3 -m kontaktlint kit --bench`)

| kind | findings | cells | what it means | kit at fault, or a rule the check lacks |
|---|---|---|---|---|
| boundary_mismatch | 7 | 7 | prBoundary and areaid.sc are not each one rectangle equal to the other | a fault of the kit's data, no mask affected: the 7 double-height lpflow_lsbuf_*isowell* level shifters draw their 236/0 outline over the lower row only (2.72 um) while areaid.sc and the LEF SIZE span both rows (5.44 um). |
| no_prboundary | 13 | 13 | the cell has no prBoundary shape | a fault of the kit's data, no mask affected: the 13 fill, tap and probe cells (fill_1..8, ef fill_2..8, tap_1/2, tapvgnd*, tapvpwrvgnd_1, probec_p_8) draw neither prBoundary (235/4) nor the outline (236/0) every other kit cell carries; areaid.sc and the LEF SIZE still give the site. (Mended: the check first asked for 235/4 alone and flagged all 446; the kit's cell box is its 236/0 outline, which the check now reads.) |
| off_grid_vertex | 12 | 9 | a polygon vertex or a label position is off the manufacturing grid | real fault of the kit's data, no mask affected: only labels (a222oi_1 VPWR/VPB at y=2.598, VNB at 0.123; a2111oi_1 VNB at 0.018; the 7 double-height lsbufs' VPWR at 2.598) and a2111oi_1's pwell pin shape 122/16 (y=-0.067) are off the 0.005 um grid |
| pin_off_track | 1091 | 323 | a signal pin's label does not stand on a track crossing | not a fault of the kit's layout, and not mended: the rule is our library's (its pins centred on the track grid, the spec's), which the kit does not follow: it puts its pin labels on the y tracks (3538 of 3594 signal-pin labels) but on the x tracks for only 1391 of 3594 (inv_1's Y at x=0.905; most misses 0.005 or 0.025 um). Whether the router reaches a pin is pin_access's question. Of the 49 pins off in y, 16 are KAPWR (a power pin, taken for a signal pin as its met1 does not run edge to edge), 14 in the double-height lsbufs, 7 in a222oi_1 (y=1.175), 12 flip-flop/latch pins. |

## boundary_mismatch

Worst examples (the 5 cells with most findings of this kind):

- lpflow_lsbuf_lh_hl_isowell_tap_1 (1): boundary_mismatch: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 layer=prboundary at (0.000, 0.000)  prBoundary (0,0;6440,2720) != areaid.sc (0,0;6440,5440) (dbu)
- lpflow_lsbuf_lh_hl_isowell_tap_2 (1): boundary_mismatch: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 layer=prboundary at (0.000, 0.000)  prBoundary (0,0;6440,2720) != areaid.sc (0,0;6440,5440) (dbu)
- lpflow_lsbuf_lh_hl_isowell_tap_4 (1): boundary_mismatch: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 layer=prboundary at (0.000, 0.000)  prBoundary (0,0;7360,2720) != areaid.sc (0,0;7360,5440) (dbu)
- lpflow_lsbuf_lh_isowell_4 (1): boundary_mismatch: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 layer=prboundary at (0.000, 0.000)  prBoundary (0,0;7360,2720) != areaid.sc (0,0;7360,5440) (dbu)
- lpflow_lsbuf_lh_isowell_tap_1 (1): boundary_mismatch: sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 layer=prboundary at (0.000, 0.000)  prBoundary (0,0;6440,2720) != areaid.sc (0,0;6440,5440) (dbu)

## no_prboundary

Worst examples (the 5 cells with most findings of this kind):

- sky130_ef_sc_hd__fill_2 (1): no_prboundary: sky130_ef_sc_hd__fill_2 layer=prboundary at (0.000, 0.000)  no prBoundary (235/4) or outline (236/0) shape
- sky130_ef_sc_hd__fill_4 (1): no_prboundary: sky130_ef_sc_hd__fill_4 layer=prboundary at (0.000, 0.000)  no prBoundary (235/4) or outline (236/0) shape
- sky130_ef_sc_hd__fill_8 (1): no_prboundary: sky130_ef_sc_hd__fill_8 layer=prboundary at (0.000, 0.000)  no prBoundary (235/4) or outline (236/0) shape
- fill_1 (1): no_prboundary: sky130_fd_sc_hd__fill_1 layer=prboundary at (0.000, 0.000)  no prBoundary (235/4) or outline (236/0) shape
- fill_2 (1): no_prboundary: sky130_fd_sc_hd__fill_2 layer=prboundary at (0.000, 0.000)  no prBoundary (235/4) or outline (236/0) shape

## off_grid_vertex

Worst examples (the 5 cells with most findings of this kind):

- a222oi_1 (3): off_grid_vertex: sky130_fd_sc_hd__a222oi_1 node=VNB layer=pwell_label at (1.975, 0.123) count=1  1 label(s) off the 0.005 um grid
- a2111oi_1 (2): off_grid_vertex: sky130_fd_sc_hd__a2111oi_1 layer=pwell_pin at (1.975, -0.067) count=4  4 vertices off the 0.005 um grid
- lpflow_lsbuf_lh_hl_isowell_tap_1 (1): off_grid_vertex: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 node=VPWR layer=met1_label at (3.600, 2.598) count=1  1 label(s) off the 0.005 um grid
- lpflow_lsbuf_lh_hl_isowell_tap_2 (1): off_grid_vertex: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 node=VPWR layer=met1_label at (3.600, 2.598) count=1  1 label(s) off the 0.005 um grid
- lpflow_lsbuf_lh_hl_isowell_tap_4 (1): off_grid_vertex: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 node=VPWR layer=met1_label at (3.600, 2.598) count=1  1 label(s) off the 0.005 um grid

## pin_off_track

Worst examples (the 5 cells with most findings of this kind):

- a222oi_1 (7): pin_off_track: sky130_fd_sc_hd__a222oi_1 node=A2 layer=li1 at (3.300, 1.155) count=1  1 of 1 label(s) off track; first off in xy by (-0.15, -0.035) um from the nearest crossing; all: (3.3, 1.155) off xy
- mux4_1 (7): pin_off_track: sky130_fd_sc_hd__mux4_1 node=A1 layer=li1 at (0.235, 1.190) count=2  2 of 2 label(s) off track; first off in x by (0.005, 0.0) um from the nearest crossing; all: (0.235, 1.19) off x, (0.235, 1.53) off x
- sdfrbp_1 (7): pin_off_track: sky130_fd_sc_hd__sdfrbp_1 node=Q layer=li1 at (11.255, 0.510) count=4  4 of 4 label(s) off track; first off in x by (-0.015, 0.0) um from the nearest crossing; all: (11.255, 0.51) off x, (11.255, 1.53) off x, (11.255, 1.87) off x, (11.255, 2.21) off x
- sdfrbp_2 (7): pin_off_track: sky130_fd_sc_hd__sdfrbp_2 node=Q_N layer=li1 at (12.745, 1.150) count=1  1 of 1 label(s) off track; first off in xy by (0.095, -0.04) um from the nearest crossing; all: (12.745, 1.15) off xy
- a2111oi_4 (6): pin_off_track: sky130_fd_sc_hd__a2111oi_4 node=Y layer=li1 at (0.235, 0.850) count=1  1 of 1 label(s) off track; first off in x by (0.005, 0.0) um from the nearest crossing; all: (0.235, 0.85) off x
