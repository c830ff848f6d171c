"""kontakt_sc__fill_4: filler, 4 sites, no devices: kontakt_sc__fill_1's construction
(cells/fill/filler.py) 4 sites wide, rails in met1 alone.

Floor plan (um): 1.84 x 2.72; met1 rails 0.48 wide centred on y = 0 and y = 2.72; nwell from
y 1.305, 0.19 past every edge; nsdm -0.19..1.015, psdm 1.355..2.91, hvtp 1.25..2.72.
"""
from __future__ import annotations

import klayout.db as db

from cells.fill.filler import build_filler

NAME = "kontakt_sc__fill_4"
SITES = 4

KIND = "fill"
PINS = {"VPWR": ("inout", "power"), "VGND": ("inout", "ground"),
        "VPB": ("inout", "power"), "VNB": ("inout", "ground")}
FUNCTION: dict[str, str] = {}
LEF_CLASS = "CORE SPACER"
FOOTPRINT = "kontakt_fill"
KIT_EQUIVALENT = "sky130_fd_sc_hd__fill_4"


def build(layout: db.Layout) -> db.Cell:
    return build_filler(layout, NAME, SITES)
