# contact_count over sky130_fd_sc_hd

- cells checked (carrying areaid.sc): 446
- cells with findings: 30; findings: 36
- rules: kontaktlint/checks/contact_count.py (its time: `python3 -m kontaktlint kit --bench`)

| kind | findings | cells | what it means | kit at fault, or a rule the check lacks |
|---|---|---|---|---|
| single_licon_diff | 29 | 26 | a source/drain held by one licon where two fit | Not a fault by the DRC: the kit draws one licon on narrow source/drains where a second fits; the yield style this check holds to asks for two. |
| single_licon_poly | 7 | 4 | a poly gate contact of one licon where two fit | Not a fault by the DRC; the yield style asks for a second gate contact. |

## single_licon_diff

Worst examples (the 5 cells with most findings of this kind):

- dfrbp_2 (2): single_licon_diff: sky130_fd_sc_hd__dfrbp_2 node=$19 layer=sd at (5.200, 0.360) count=1  one licon where two fit along y
- mux2_8 (2): single_licon_diff: sky130_fd_sc_hd__mux2_8 node=$12 layer=sd at (4.120, 2.340) count=1  one licon where two fit along x
- o211a_4 (2): single_licon_diff: sky130_fd_sc_hd__o211a_4 node=$4 layer=sd at (2.895, 2.300) count=1  one licon where two fit along y
- a211o_4 (1): single_licon_diff: sky130_fd_sc_hd__a211o_4 node=X layer=sd at (1.080, 0.420) count=1  one licon where two fit along y
- a21boi_1 (1): single_licon_diff: sky130_fd_sc_hd__a21boi_1 node=Y layer=sd at (1.550, 0.560) count=1  one licon where two fit along y

## single_licon_poly

Worst examples (the 5 cells with most findings of this kind):

- decap_4 (2): single_licon_poly: sky130_fd_sc_hd__decap_4 node=VPWR layer=poly at (1.570, 1.110) count=1  one licon where two fit along x
- lpflow_decapkapwr_4 (2): single_licon_poly: sky130_fd_sc_hd__lpflow_decapkapwr_4 node=KAPWR layer=poly at (1.570, 1.110) count=1  one licon where two fit along x
- o32ai_2 (2): single_licon_poly: sky130_fd_sc_hd__o32ai_2 node=A2 layer=poly at (3.740, 1.160) count=1  one licon where two fit along x
- dlygate4sd3_1 (1): single_licon_poly: sky130_fd_sc_hd__dlygate4sd3_1 node=$9 layer=poly at (1.060, 1.160) count=1  one licon where two fit along y

Rail mcons that fit, one a site on its track (tech.rail_mcon_tracks; the rail is shared with the neighbours and the flipped row, so the mcons stand on the site tracks):

| sites | 1 | 2 | 3 | 4 | 5 | 6 | 8 | 12 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| mcons | 1 | 2 | 3 | 4 | 5 | 6 | 8 | 12 | 16 |
