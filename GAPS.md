# Figures not yet met

One row a figure the library does not meet yet. CI prints this list; no release is cut while it holds a row.

| figure | where | now | target |
| --- | --- | --- | --- |
| inv_2 area | cells/inv/kontakt_sc__inv_2.md | 5.0048 um2, 4 sites: A's two poly licons sit side by side left of the stack | the kit's 3.7536 um2 (3 sites) with two contacts on A |
| inv_2 tt rise delay at [3][3] | cells/inv/kontakt_sc__inv_2.md | 125.2 ps (W_p 0.985 um a finger) | the kit's 107.5 ps; the kit's own inv_2, extracted and run through our bench, gives 124.6 ps, so the gap is mostly the models |
| inv_2 leakage, ss_100C_1v60 | lib/kontakt_sc__ss_100C_1v60.lib | 0.012 nW from the combined models | the kit's Liberty states 4.57 nW; the cause of the 380x difference is not yet found |
| tap_1 p-tap contacts | cells/tap/kontakt_sc__tap_1.py | one licon: 0.525 um between the implant bands holds one with licon.7's 0.12 um | two, as on the n tap |
| tap_1 well-junction leakage | tests/test_40_extracted_sim.py | not modelled: Magic extracts no n-well/substrate diode, so the DC test bounds rail shorts only (< 1 pA) | a leakage figure with the well junction |
