"""kontakt_sc__tap_1: well tap, 1 site. VPWR to the n-well through an n+ tap, VGND to the substrate
through a p+ tap, each a tap stripe from our well-tap PCell strapped in li1 to its rail.

Implant bands follow the kit's taps so that any kit cell may stand beside it: nsdm over the VGND rail
band and over the n tap, psdm over the p tap and over the VPWR rail band.  The p tap lies between the
rail band (0.19) and the logic cells' psdm edge (1.355 less the 0.38 implant spacing): 0.32-0.845 um,
room for one licon with the 0.12 um licon.7 enclosure (two need 0.755 um).  The n tap holds two.
"""
from __future__ import annotations

import klayout.db as db

from kontaktlint.tech import ROW, RULES, yield_space
from cells.row import cell_width, draw_frame, flatten, power_pins
from pcells.draw import paint
from pcells.geometry import Box, snap, tap_geometry
from pcells.library import place

NAME = "kontakt_sc__tap_1"
SITES = 1
TAP_X0, TAP_X1 = 0.14, 0.32                 # 0.14 from the side edges: difftap.3 across abutment
PTAP_Y = (0.32, 0.845)
NTAP_Y = (1.525, 2.40)
PSDM_PTAP = (ROW.tap_psdm_bottom, ROW.tap_psdm_top)
NSDM_NTAP = (ROW.tap_nsdm_bottom, ROW.tap_nsdm_top)

KIND = "tap"
LEF_CLASS = "CORE WELLTAP"
PINS = {"VPWR": ("inout", "power"), "VGND": ("inout", "ground")}
FUNCTION: dict[str, str] = {}
FOOTPRINT = "kontakt_tap"
KIT_EQUIVALENT = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def build(layout: db.Layout) -> db.Cell:
    cell = layout.create_cell(NAME)
    w = cell_width(SITES)
    draw_frame(cell, SITES)
    band = ROW.rail_implant_band
    paint(cell, "nsdm", Box(0.0, -band, w, band))
    paint(cell, "psdm", Box(0.0, PSDM_PTAP[0], w, PSDM_PTAP[1]))
    paint(cell, "nsdm", Box(0.0, NSDM_NTAP[0], w, NSDM_NTAP[1]))
    paint(cell, "psdm", Box(0.0, NSDM_NTAP[1], w, snap(ROW.height + band)))

    half_li = ROW.li_rail_width / 2
    width = round(TAP_X1 - TAP_X0, 3)
    for (y0, y1), to_rail in ((PTAP_Y, -half_li), (NTAP_Y, snap(ROW.height + half_li))):
        length = round(y1 - y0, 3)
        place(cell, "well_tap", {"width": width, "length": length}, TAP_X0, y0)
        li = tap_geometry(width, length).li.moved(TAP_X0, y0)
        paint(cell, "li1", Box(li.x0, min(li.y0, to_rail), li.x1, max(li.y1, to_rail)))

    power_pins(cell, SITES, wells=False)
    return flatten(cell)
