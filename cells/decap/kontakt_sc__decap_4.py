"""kontakt_sc__decap_4: decoupling capacitor, 4 sites, with no gate on a rail. Two MOS capacitors
from our `moscap` PCell, cross-coupled as the tie cells are: the nfet_01v8's gate is node `nb`, which
the pfet_01v8_hvt drives to VPWR; the pfet's gate is node `na`, which the nfet drives to VGND. At DC
each gate sits at the opposite rail through the other device's channel, so the cell stores the gate
capacitance of both devices between the rails while no gate oxide is wired straight to a rail (the
QA kit's tie topology check flags that, as it does in the kit's decap cells).

Floor plan (um, origin at the cell's lower-left corner):
  x: both diffusions 0.14-1.70 (0.14 from the side edges: difftap.3 across abutment plus one grid
     step), one licon column (two licons) per source/drain, gate length 1.01 between them.
  y: n-diff 0.245-0.885 (poly end cap 0.11 from the edge; nsdm.5a under the row's nsdm top 1.015),
     p-diff 1.70-2.475. Between them the two gate pads, staggered: the nfet's pad (nb) on the
     right, its licons 0.195 above the n-diff (licon.14) and its poly 0.26 below the pfet's end cap;
     the pfet's pad (na) on the left, its poly 0.215 above the nfet's end cap (poly.2) and its
     licons 0.24 below the p-diff (licon.9 + psdm.5a). The gap of 0.815 between the diffusions is
     what these two pads need; every other micrometre of height is gate.
  li1: the nfet's right source/drain column runs to VGND, the pfet's left one to VPWR. The nfet's
     left column (na) rises to the pfet's pad; the pfet's right column (nb) falls to the nfet's pad;
     both keep 0.175 from the rail li1 and enclose their licons 0.08 sideways there (li.5).
     Pad li1 encloses its licons sideways (li.5), so it keeps 0.175 from the li1 of the other net.
The construction is the family's (cells/decap/moscap_pair.py, npc_clear=False: as first drawn).
"""
from __future__ import annotations

import klayout.db as db

from cells.decap.moscap_pair import build_decap, widths

NAME = "kontakt_sc__decap_4"
SITES = 4
W_N, W_P, L = widths(SITES, npc_clear=False)     # 0.64, 0.775, 1.01 (cells/decap/moscap_pair.py)

KIND = "decap"
PINS = {"VPWR": ("inout", "power"), "VGND": ("inout", "ground"),
        "VPB": ("inout", "power"), "VNB": ("inout", "ground")}
FUNCTION: dict[str, str] = {}
LEF_CLASS = "CORE SPACER"
FOOTPRINT = "kontakt_decap"
KIT_EQUIVALENT = "sky130_fd_sc_hd__decap_4"


def build(layout: db.Layout) -> db.Cell:
    return build_decap(layout, NAME, SITES, npc_clear=False)
