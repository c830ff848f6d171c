"""kontakt_sc__decap_3: decoupling capacitor, 3 sites, with no gate on a rail: the decap family's
construction (cells/decap/moscap_pair.py) with its pads "stacked". Two MOS capacitors from our
`moscap` PCell, cross-coupled as decap_4's: the nfet_01v8's gate is node `nb`, which the
pfet_01v8_hvt drives to VPWR; the pfet's gate is node `na`, which the nfet drives to VGND, so each
gate sits at the opposite rail through the other device's channel and no gate is on a rail.

Why stacked: decap_4 puts the two gate pads (0.685 wide each: two licons at the yield spacing with
licon.8a) side by side, 0.25 apart, overlapping in y. In 1.38 um two pads and a poly space (1.585)
do not fit, so here the pfet's pad stands one poly space (0.215) above the nfet's pad, overlapping
it in x. That costs the pfet 0.285 of width against decap_4's staggered pads.

Devices (capacitance-relevant gate areas, W x L): one finger each, the gate as long as the width
allows (L = 1.38 - 2 x 0.14 - 2 x 0.275):
  nfet_01v8      W 0.64 (the row's NMOS band) x L 0.55 = 0.3520 um2
  pfet_01v8_hvt  W 0.49 (above the two stacked pads) x L 0.55 = 0.2695 um2
  total 0.622 um2 (the kit's decap_3: 0.55 + 0.87 = 1.42 x 0.59 = 0.838 um2, gates on the rails).

Floor plan (um, origin at the cell's lower-left corner; 1.38 x 2.72, the kit's decap_3 frame):
  x: both diffusions 0.14-1.24 (0.14 from the side edges), one licon column per source/drain at
     0.185-0.355 and 1.025-1.195, the gate 0.415-0.965 between them.
  y: n-diff 0.245-0.885 (two licons a column); the nfet's pad (nb) poly 0.585-1.27 x 1.025-1.305,
     licons 0.67-0.84 and 1.015-1.185 at y 1.08-1.25 (0.195 above the n-diff, licon.14); the
     pfet's pad (na) poly 0.29-0.975 x 1.52-1.80 (0.215 above the nfet's pad, poly.2), licons
     0.375-0.545 and 0.72-0.89 at y 1.575-1.745; p-diff 1.985-2.475 (0.24 above those licons,
     licon.9 + psdm.5a), one licon a column (y 2.145-2.315: two would need 0.59 of height).
  npc: the row's band 0.975-1.345 full width (it holds the nfet's pad licons as it holds inv_2's)
     and 0.275-0.99 x 0.975-1.845 around the pfet's pad licons (0.1), 0.275 from the left edge
     (npc.2 + one grid step: kit cells draw npc at their edge or up to 0.255 inside) and 0.39 from
     the right one. The pfet's pad sits 0.18 right of the left poly edge for that.
  li1: VGND: the nfet's right column 1.025-1.195 x -0.085-0.905. VPWR: the pfet's left column
     0.185-0.355 x 2.065-2.805. na: a foot 0.105-0.435 x 0.26-0.905 over the nfet's left licons
     (0.08 sideways, li.5; 0.26 keeps 0.175 from the rail li1), a riser 0.185-0.355 up past the
     nfet's pad li1 (0.235 from it), and a bar 0.185-0.89 x 1.495-1.825 over the pfet's pad licons
     (0.08 along y). nb: the pfet's right licon under 1.025-1.195 x 2.065-2.395 (0.08 along y, 0.24
     below the rail li1), a riser 1.065-1.235 x 1.08-2.395 (0.175 right of na's bar) down to the
     nfet's pad li1 0.59-1.265 x 1.08-1.25 (0.08 sideways; 0.175 above VGND's column).
     No signal pins; VPWR/VGND met1 rails, VPB/VNB labels at x 0.23.
  Spacings: one grid step above the rule, but two: the npc band encloses the nfet's pad licons
     0.095 above (the row band as inv_2 draws it; the deck's licon.6 in the standard-cell area
     asks 0.045), and the pfet pad's npc encloses its licons by tech's 0.1, as decap_4's does.
"""
from __future__ import annotations

import klayout.db as db

from cells.decap.moscap_pair import build_decap, widths

NAME = "kontakt_sc__decap_3"
SITES = 3
W_N, W_P, L = widths(SITES)     # 0.64, 0.49, 0.55 (cells/decap/moscap_pair.py)

KIND = "decap"
PINS = {"VPWR": ("inout", "power"), "VGND": ("inout", "ground"),
        "VPB": ("inout", "power"), "VNB": ("inout", "ground")}
FUNCTION: dict[str, str] = {}
LEF_CLASS = "CORE SPACER"
FOOTPRINT = "kontakt_decap"
KIT_EQUIVALENT = "sky130_fd_sc_hd__decap_3"


def build(layout: db.Layout) -> db.Cell:
    return build_decap(layout, NAME, SITES)
