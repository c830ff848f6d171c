# abutment over sky130_fd_sc_hd

- cells checked (carrying areaid.sc): 446
- cells with findings: 0; findings: 0
- rules: kontaktlint/checks/abutment.py (its time: `python3 -m kontaktlint kit --bench`)
- each cell beside, above and below a copy of itself: 2230 configurations

| kind | findings | cells | what it means | kit at fault, or a rule the check lacks |
|---|---|---|---|---|
| (none) | 0 | 0 | | |
