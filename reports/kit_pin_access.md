# pin_access over sky130_fd_sc_hd

- cells checked (carrying areaid.sc): 446
- cells with findings: 286; findings: 542
- rules: kontaktlint/checks/pin_access.py (its time: `python3 -m kontaktlint kit --bench`)

| kind | findings | cells | what it means | kit at fault, or a rule the check lacks |
|---|---|---|---|---|
| pin_access_short | 542 | 286 | a signal pin reachable on fewer than 2 track points (an mcon on an li1 pin, a via on a met1 pin, with its met1 pad clear of other nets); count = points reachable | not a fault of the kit's layout, and not mended: two access points on the 0.46 x 0.34 track grid is our library's rule (its pins are drawn for it); the kit draws its pins for off-track access (OpenROAD's pin access also tries half tracks and shape centres), and every short pin holds a cut with a clear pad off the grid. 538 of 542 have no room for the cut on two grid points (a211o_2 B1: li1 x 2.62..3.07 misses x = 2.99 by 0.005); 2 (sdfbbn_1 D, sdfrtn_1 SCE) take an mcon on a second point but no via above it; 5 met1 ones are bulk/power pins (VPB of the taps, KAPWR) whose met1 does not run edge to edge, so the check takes them for signal pins: that is the check's gap (the LEF's USE is not read), left in the report |

## pin_access_short

Worst examples (the 5 cells with most findings of this kind):

- a222oi_1 (6): pin_access_short: sky130_fd_sc_hd__a222oi_1 node=A2 layer=li1 at (3.300, 1.155) count=0  li1 pin reachable at 0 track points, 2 needed: none
- sedfxbp_1 (6): pin_access_short: sky130_fd_sc_hd__sedfxbp_1 node=DE layer=li1 at (2.215, 0.850) count=0  li1 pin reachable at 0 track points, 2 needed: none
- a32o_1 (5): pin_access_short: sky130_fd_sc_hd__a32o_1 node=A1 layer=li1 at (2.075, 0.850) count=0  li1 pin reachable at 0 track points, 2 needed: none
- a32oi_1 (5): pin_access_short: sky130_fd_sc_hd__a32oi_1 node=A1 layer=li1 at (1.620, 0.510) count=1  li1 pin reachable at 1 track points, 2 needed: (1.610, 0.510)
- o221ai_1 (5): pin_access_short: sky130_fd_sc_hd__o221ai_1 node=C1 layer=li1 at (0.230, 1.190) count=1  li1 pin reachable at 1 track points, 2 needed: (0.230, 1.190)
