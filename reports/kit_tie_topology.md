# tie_topology over sky130_fd_sc_hd

- cells checked (carrying areaid.sc): 446
- cells with findings: 17; findings: 44
- rules: kontaktlint/checks/tie_topology.py (its time: `python3 -m kontaktlint kit --bench`)
- FETs extracted: 8389
- tie cells (an output with a constant function in the kit's Liberty): conb_1 (HI=1, LO=0), macro_sparecell (LO=0)
- rails are the nets named VPWR, VGND; gates on other supply pins of the Liberty (not rails by the rule, not judged): lpflow_decapkapwr_12 1 on KAPWR, lpflow_decapkapwr_3 1 on KAPWR, lpflow_decapkapwr_4 1 on KAPWR, lpflow_decapkapwr_6 1 on KAPWR, lpflow_decapkapwr_8 1 on KAPWR

| kind | findings | cells | what it means | kit at fault, or a rule the check lacks |
|---|---|---|---|---|
| gate_on_rail | 41 | 16 | a FET gate on a VPWR or VGND net, with no tie between | Decap cells (decap_*, ef decap_*, lpflow_decapkapwr_*): the kit's layout is at fault by this rule, on purpose: its MOS capacitors have their gates wired straight to the opposite rail (our decap_4 is cross-coupled instead). macro_sparecell: the check lacks a rule: the spare gates hang on conb_1's LO, which reaches VGND through a poly resistor the check reads as a short. |
| tie_output_on_rail | 3 | 2 | a tie's constant output is one net with its rail (no device between) | The check lacks a rule: conb_1 drives HI and LO through poly resistors (res_generic_po) whose marker layer is not in tech.LAYERS, so poly reads as a short from the output to its rail (macro_sparecell inherits it from its conb_1). There is no FET between, by the kit's design. |

## gate_on_rail

Worst examples (the 5 cells with most findings of this kind):

- macro_sparecell (16): gate_on_rail: sky130_fd_sc_hd__macro_sparecell node=VGND layer=poly at (4.250, 0.560)  nfet gate wired straight to VGND, no tie between
- sky130_ef_sc_hd__decap_12 (2): gate_on_rail: sky130_ef_sc_hd__decap_12 node=VPWR layer=poly at (2.760, 0.510)  nfet gate wired straight to VPWR, no tie between
- sky130_ef_sc_hd__decap_20_12 (2): gate_on_rail: sky130_ef_sc_hd__decap_20_12 node=VPWR layer=poly at (3.655, 0.510)  nfet gate wired straight to VPWR, no tie between
- sky130_ef_sc_hd__decap_40_12 (2): gate_on_rail: sky130_ef_sc_hd__decap_40_12 node=VPWR layer=poly at (3.655, 0.510)  nfet gate wired straight to VPWR, no tie between
- sky130_ef_sc_hd__decap_60_12 (2): gate_on_rail: sky130_ef_sc_hd__decap_60_12 node=VPWR layer=poly at (3.915, 0.510)  nfet gate wired straight to VPWR, no tie between

## tie_output_on_rail

Worst examples (the 5 cells with most findings of this kind):

- conb_1 (2): tie_output_on_rail: sky130_fd_sc_hd__conb_1 node=HI layer=poly at (0.420, 1.210)  tie output HI = 1 is one net with VPWR through poly only (no FET in the cell): a poly resistor, whose marker layer is not in tech.LAYERS, reads as a short
- macro_sparecell (1): tie_output_on_rail: sky130_fd_sc_hd__macro_sparecell node=LO layer=poly at (7.035, 1.530)  tie output LO = 0 is one net with VGND through poly only (40 FETs in the cell): a poly resistor, whose marker layer is not in tech.LAYERS, reads as a short
