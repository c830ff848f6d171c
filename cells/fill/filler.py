"""The filler family's construction, shared by kontakt_sc__fill_1/_2/_4/_8: the row as cells/row.py
draws it (boundary, areaid.standardc, n-well, hvtp, the logic cells' nsdm/psdm bands, the VPWR,
VGND, VPB, VNB pins), with the rails in met1 alone (a filler has nothing to strap to a rail, so no
li1 under the rails and no mcon). No devices; the width is the only parameter.
"""
from __future__ import annotations

import klayout.db as db

from cells.row import cell_width, draw_frame, flatten, power_pins
from kontaktlint.tech import ROW
from pcells.draw import paint
from pcells.geometry import Box

def build_filler(layout: db.Layout, name: str, sites: int) -> db.Cell:
    """A filler `sites` unithd sites wide, named `name`."""
    cell = layout.create_cell(name)
    w = cell_width(sites)
    draw_frame(cell, sites, rail_li=False)
    # the implant bands of the logic cells (no npc: there is no poly contact to enclose)
    paint(cell, "nsdm", Box(0.0, ROW.nsdm_bottom, w, ROW.nsdm_top))
    paint(cell, "psdm", Box(0.0, ROW.psdm_bottom, w, ROW.psdm_top))
    power_pins(cell, sites, wells=True)
    return flatten(cell)
