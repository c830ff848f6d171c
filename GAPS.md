# Figures not yet met

One row a figure the library does not meet yet. CI prints this list; no release is cut while it holds a row.

| figure | where | now | target |
| --- | --- | --- | --- |
| inv_2 area | cells/inv/kontakt_sc__inv_2.md | 5.0048 um2, 4 sites: A's two poly licons sit side by side left of the stack | the kit's 3.7536 um2 (3 sites) with two contacts on A |
| inv_2 tt rise delay at [3][3] | cells/inv/kontakt_sc__inv_2.md | 125.2 ps (W_p 0.985 um a finger) | the kit's 107.5 ps; the kit's own inv_2, extracted and run through our bench, gives 124.6 ps, so the gap is mostly the models |
| inv_2 leakage against the kit Liberty, ss_100C_1v60 | reports/independent_verification.md | 0.00692 nW (devices measured: gmin/abstol 1e-18 in the characterizer, 1e-30 on the independent bench); the kit's own inv_2, cut from the kit GDS and extracted the same way, gives 0.00679 nW on the same bench in the same run (ours/kit 1.02) | the kit Liberty's 4.57 nW, 670x what the kit's own cell draws with the kit's models; tt (0.00425 nW) and ff (0.00624 nW) are within 1.6x of that cell, so only the ss figure is out: the row stays until a model or condition reproduces it |
| tap_1 p-tap contacts | cells/tap/kontakt_sc__tap_1.py | one licon: 0.525 um between the implant bands holds one with licon.7's 0.12 um | two, as on the n tap |
