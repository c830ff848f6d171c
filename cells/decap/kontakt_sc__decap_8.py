"""kontakt_sc__decap_8: decoupling capacitor, 8 sites, with no gate on a rail: decap_4's
construction (cells/decap/moscap_pair.py, "staggered" pads) 8 sites wide. Two MOS capacitors from our
`moscap` PCell, cross-coupled as the tie cells are: the nfet_01v8's gate is node `nb`, which the
pfet_01v8_hvt drives to VPWR; the pfet's gate is node `na`, which the nfet drives to VGND. At DC each
gate sits at the opposite rail through the other device's channel, so the cell stores the gate
capacitance of both devices between the rails while no gate oxide is wired straight to a rail.

Devices (capacitance-relevant gate areas, W x L): one finger each, the gate as long as the width
allows (longer gates store more per area than more fingers: a finger adds a 0.29 licon column):
  nfet_01v8      W 0.64 (the row's NMOS band) x L 2.85  = 1.8240 um2
  pfet_01v8_hvt  W 0.775 (below it the two pads) x L 2.85 = 2.2088 um2
  total 4.033 um2 (the kit's decap_8: 0.55 + 0.87 = 1.42 x 2.89 = 4.104 um2, gates on the rails).

Floor plan (um, origin at the cell's lower-left corner; 3.68 x 2.72):
  x: both diffusions 0.14-3.54 (0.14 from the side edges: difftap.3 across abutment plus one grid
     step), one licon column (two licons) per source/drain at 0.185-0.355 and 3.325-3.495, the gate
     0.415-3.265 between them (licon.11 and licon.5a at their yield spacing).
  y: n-diff 0.245-0.885 (poly end cap 0.11 from the edge; nsdm.5a under the row's nsdm top 1.015),
     p-diff 1.70-2.475. Between them the two gate pads, staggered: the nfet's pad (nb) at the right
     edge, poly 2.885-3.57 x 1.025-1.305, licons 2.97-3.14 and 3.315-3.485 at y 1.08-1.25 (0.195
     above the n-diff, licon.14), its poly 0.26 below the pfet's end cap; the pfet's pad (na) at
     the left, poly 0.29-0.975 x 1.235-1.515 (0.215 above the nfet's end cap, poly.2), licons
     0.375-0.545 and 0.72-0.89 at y 1.29-1.46 (0.24 below the p-diff, licon.9 + psdm.5a).
  npc: the row's band 0.975-1.345 full width (it holds the nfet's pad licons as it holds inv_2's:
     0.105 below, 0.095 above) and 0.275-0.99 x 0.975-1.56 around the pfet's pad licons (0.1),
     kept 0.275 from the side edge (npc.2 + one grid step) whatever npc a neighbour draws there:
     kit cells draw it at their edge or up to 0.255 inside (conb_1).
  li1: the nfet's right column runs to VGND (3.325-3.495 x -0.085-0.905), the pfet's left one to
     VPWR (0.185-0.355 x 1.75-2.805). na: the nfet's left column rises (0.105-0.435 x 0.26-1.46) to
     the pfet's pad li1 (0.295-0.97 x 1.29-1.46); nb: the pfet's right column falls (3.245-3.575 x
     1.08-2.46) to the nfet's pad li1 (2.89-3.565 x 1.08-1.25). Both columns keep 0.175 from the
     rail li1 and enclose their licons 0.08 sideways there (li.5); pad li1 encloses its licons
     sideways (li.5). No signal pins; VPWR/VGND met1 rails, VPB/VNB labels at x 0.23.
  Spacings: one grid step above the rule, but two: the npc band encloses the nfet's pad licons
     0.095 above (the row band as inv_2 draws it; the deck's licon.6 in the standard-cell area
     asks 0.045), and the pfet pad's npc encloses its licons by tech's 0.1, as decap_4's does.
"""
from __future__ import annotations

import klayout.db as db

from cells.decap.moscap_pair import build_decap, widths

NAME = "kontakt_sc__decap_8"
SITES = 8
W_N, W_P, L = widths(SITES)     # 0.64, 0.775, 2.85 (cells/decap/moscap_pair.py)

KIND = "decap"
PINS = {"VPWR": ("inout", "power"), "VGND": ("inout", "ground"),
        "VPB": ("inout", "power"), "VNB": ("inout", "ground")}
FUNCTION: dict[str, str] = {}
LEF_CLASS = "CORE SPACER"
FOOTPRINT = "kontakt_decap"
KIT_EQUIVALENT = "sky130_fd_sc_hd__decap_8"


def build(layout: db.Layout) -> db.Cell:
    return build_decap(layout, NAME, SITES)
