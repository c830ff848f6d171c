# QA kit over the routed block kontakt_gcd

- 6_final.gds: 3529 instances, 4566 FETs; 56 masters, 6 of them ours; 1195 pairs of cells side by side
- judged: the placement (site grid, rows' flips), each row's wells, every pair side by side, the tie topology through the routing stack, and every cell check on our masters

| check | findings | on the kit's masters (reported, not judged) |
|---|---|---|
| tie_topology (block) | 0 | - |
| grid_site | 0 | 102 |
| wells | 0 | 0 |
| pin_access | 0 | 73 |
| contact_count | 0 | 1 |
| lef_vs_gds | 0 | 0 |
| tie_topology | 0 | 0 |
| abutment | 0 | 0 |
