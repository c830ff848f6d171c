# QA kit over the routed block kontakt_gcd

- 6_final.gds: 3144 instances, 4653 FETs; 73 masters, 13 of them ours; 800 pairs of cells side by side
- judged: the placement (site grid, rows' flips), each row's wells, every pair side by side, the tie topology through the routing stack, and every cell check on our masters

| check | findings | on the kit's masters (reported, not judged) |
|---|---|---|
| tie_topology (block) | 0 | - |
| grid_site | 0 | 118 |
| wells | 0 | 0 |
| pin_access | 0 | 74 |
| contact_count | 0 | 1 |
| lef_vs_gds | 0 | 0 |
| tie_topology | 0 | 0 |
| abutment | 0 | 0 |
