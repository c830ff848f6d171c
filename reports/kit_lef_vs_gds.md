# lef_vs_gds over sky130_fd_sc_hd

- cells checked (carrying areaid.sc): 446
- cells with findings: 2; findings: 7
- rules: kontaktlint/checks/lef_vs_gds.py (its time: `python3 -m kontaktlint kit --bench`)
- cells with a LEF macro: 445; LEF shapes on layers without a GDS layer in tech.LAYERS (pwell, met2..), not checked: 1397

| kind | findings | cells | what it means | kit at fault, or a rule the check lacks |
|---|---|---|---|---|
| label_without_pin | 6 | 1 | a labelled GDS node with metal whose name is no LEF pin | the check lacks a rule, not mended here: macro_sparecell is a cell of sub-cells whose inner labels (A, Y of its gates) the flat extraction joins with its own; its LEF names only the macro's pins |
| no_macro | 1 | 1 | the cell has no macro in the LEF | a fault of the kit's data: sky130_ef_sc_hd__fill_2 is in the GDS but in neither LEF file |

## label_without_pin

Worst examples (the 5 cells with most findings of this kind):

- macro_sparecell (6): label_without_pin: sky130_fd_sc_hd__macro_sparecell node=A,Y layer=li1 at (2.045, 1.190)  labelled GDS node is no LEF pin

## no_macro

Worst examples (the 5 cells with most findings of this kind):

- sky130_ef_sc_hd__fill_2 (1): no_macro: sky130_ef_sc_hd__fill_2 layer= at (0.000, 0.000)  cell has no LEF macro
