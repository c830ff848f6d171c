* kontakt_sc__tap_1: hand-written schematic. A well tap has no devices: VPWR ties the n-well
* (n+ tap), VGND ties the substrate (p+ tap). The bulk nets are the supplies themselves.
.subckt kontakt_sc__tap_1 VGND VPWR
.ends kontakt_sc__tap_1
