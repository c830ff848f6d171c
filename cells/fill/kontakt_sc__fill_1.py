"""kontakt_sc__fill_1: filler, 1 site, no devices. The row as cells/row.py draws it (boundary,
areaid.standardc, n-well, hvtp, the logic cells' nsdm/psdm bands, the VPWR, VGND, VPB, VNB pins), so
that it abuts every cell of ours and the kit's, with its rails in met1 alone: a filler has nothing to
strap to a rail, so it draws no li1 under the rails and no mcon, two cuts a site that would join
nothing (the rails run on in met1; a neighbour's li1 rail ends at its own edge).

Floor plan (um): 0.46 x 2.72; met1 rails 0.48 wide centred on y = 0 and y = 2.72; nwell from
y 1.305, 0.19 past every edge; nsdm -0.19..1.015, psdm 1.355..2.91, hvtp 1.25..2.72.
"""
from __future__ import annotations

import klayout.db as db

from cells.fill.filler import build_filler

NAME = "kontakt_sc__fill_1"
SITES = 1

KIND = "fill"
PINS = {"VPWR": ("inout", "power"), "VGND": ("inout", "ground"),
        "VPB": ("inout", "power"), "VNB": ("inout", "ground")}
FUNCTION: dict[str, str] = {}
LEF_CLASS = "CORE SPACER"
FOOTPRINT = "kontakt_fill"
KIT_EQUIVALENT = "sky130_fd_sc_hd__fill_1"


def build(layout: db.Layout) -> db.Cell:
    return build_filler(layout, NAME, SITES)
