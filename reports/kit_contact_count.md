# Contact count over the kit (sky130_fd_sc_hd)

- cells checked (carrying areaid.sc): 446
- cells with findings: 30
- findings: 36 (one contact on a landing shape where two fit; see kontaktlint/checks/contact_count.py)

| kind | findings |
|---|---|
| single_licon_diff | 29 |
| single_licon_poly | 7 |

Top offenders (cells with most findings, at most 20):

- sky130_fd_sc_hd__decap_4: 2 (single_licon_poly 2); e.g. single_licon_poly: sky130_fd_sc_hd__decap_4 node=VGND layer=poly at (0.270, 1.290) count=1  one licon where two fit along x
- sky130_fd_sc_hd__dfrbp_2: 2 (single_licon_diff 2); e.g. single_licon_diff: sky130_fd_sc_hd__dfrbp_2 node=Q layer=sd at (9.325, 0.630) count=1  one licon where two fit along y
- sky130_fd_sc_hd__lpflow_decapkapwr_4: 2 (single_licon_poly 2); e.g. single_licon_poly: sky130_fd_sc_hd__lpflow_decapkapwr_4 node=VGND layer=poly at (0.270, 1.290) count=1  one licon where two fit along x
- sky130_fd_sc_hd__mux2_8: 2 (single_licon_diff 2); e.g. single_licon_diff: sky130_fd_sc_hd__mux2_8 node=$12 layer=sd at (4.120, 2.340) count=1  one licon where two fit along x
- sky130_fd_sc_hd__o211a_4: 2 (single_licon_diff 2); e.g. single_licon_diff: sky130_fd_sc_hd__o211a_4 node=$3 layer=sd at (2.895, 2.300) count=1  one licon where two fit along y
- sky130_fd_sc_hd__o32ai_2: 2 (single_licon_poly 2); e.g. single_licon_poly: sky130_fd_sc_hd__o32ai_2 node=A2 layer=poly at (3.740, 1.160) count=1  one licon where two fit along x
- sky130_fd_sc_hd__a211o_4: 1 (single_licon_diff 1); e.g. single_licon_diff: sky130_fd_sc_hd__a211o_4 node=X layer=sd at (1.080, 0.420) count=1  one licon where two fit along y
- sky130_fd_sc_hd__a21boi_1: 1 (single_licon_diff 1); e.g. single_licon_diff: sky130_fd_sc_hd__a21boi_1 node=Y layer=sd at (1.550, 0.560) count=1  one licon where two fit along y
- sky130_fd_sc_hd__a21boi_4: 1 (single_licon_diff 1); e.g. single_licon_diff: sky130_fd_sc_hd__a21boi_4 node=$10 layer=sd at (5.580, 2.300) count=1  one licon where two fit along y
- sky130_fd_sc_hd__a21oi_4: 1 (single_licon_diff 1); e.g. single_licon_diff: sky130_fd_sc_hd__a21oi_4 node=$9 layer=sd at (4.600, 2.300) count=1  one licon where two fit along y
- sky130_fd_sc_hd__a32o_4: 1 (single_licon_diff 1); e.g. single_licon_diff: sky130_fd_sc_hd__a32o_4 node=$13 layer=sd at (5.880, 2.340) count=1  one licon where two fit along x
- sky130_fd_sc_hd__clkdlybuf4s15_1: 1 (single_licon_diff 1); e.g. single_licon_diff: sky130_fd_sc_hd__clkdlybuf4s15_1 node=$6 layer=sd at (2.095, 0.380) count=1  one licon where two fit along y
- sky130_fd_sc_hd__clkdlybuf4s18_1: 1 (single_licon_diff 1); e.g. single_licon_diff: sky130_fd_sc_hd__clkdlybuf4s18_1 node=$2 layer=sd at (2.095, 0.380) count=1  one licon where two fit along y
- sky130_fd_sc_hd__clkdlybuf4s18_2: 1 (single_licon_diff 1); e.g. single_licon_diff: sky130_fd_sc_hd__clkdlybuf4s18_2 node=$8 layer=sd at (1.795, 0.435) count=1  one licon where two fit along y
- sky130_fd_sc_hd__clkdlybuf4s25_1: 1 (single_licon_diff 1); e.g. single_licon_diff: sky130_fd_sc_hd__clkdlybuf4s25_1 node=$7 layer=sd at (1.360, 0.400) count=1  one licon where two fit along y
- sky130_fd_sc_hd__dfrbp_1: 1 (single_licon_diff 1); e.g. single_licon_diff: sky130_fd_sc_hd__dfrbp_1 node=$18 layer=sd at (5.200, 0.360) count=1  one licon where two fit along y
- sky130_fd_sc_hd__dfrtn_1: 1 (single_licon_diff 1); e.g. single_licon_diff: sky130_fd_sc_hd__dfrtn_1 node=$16 layer=sd at (5.200, 0.360) count=1  one licon where two fit along y
- sky130_fd_sc_hd__dfrtp_1: 1 (single_licon_diff 1); e.g. single_licon_diff: sky130_fd_sc_hd__dfrtp_1 node=$16 layer=sd at (5.200, 0.360) count=1  one licon where two fit along y
- sky130_fd_sc_hd__dfrtp_2: 1 (single_licon_diff 1); e.g. single_licon_diff: sky130_fd_sc_hd__dfrtp_2 node=$16 layer=sd at (5.200, 0.360) count=1  one licon where two fit along y
- sky130_fd_sc_hd__dfrtp_4: 1 (single_licon_diff 1); e.g. single_licon_diff: sky130_fd_sc_hd__dfrtp_4 node=$16 layer=sd at (5.200, 0.360) count=1  one licon where two fit along y
