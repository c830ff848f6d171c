"""What every kontakt_sc cell shares: the unithd frame, rails, wells, implants and pin labels."""
from __future__ import annotations

import klayout.db as db

from kontaktlint.tech import ROW, RULES, yield_space
from pcells.draw import paint
from pcells.geometry import Box, snap
from pcells.library import place


# The band a signal net's li1 may use: the li1 spacing, plus one grid step, from the li1 under each rail.
SIGNAL_LI_Y0 = snap(ROW.li_rail_width / 2 + yield_space(RULES.li_space))                # 0.26
SIGNAL_LI_Y1 = snap(ROW.height - ROW.li_rail_width / 2 - yield_space(RULES.li_space))   # 2.46


def cell_width(sites: int) -> float:
    return round(sites * ROW.site_width, 3)


def draw_frame(cell: db.Cell, sites: int, rail_li: bool = True) -> None:
    """Boundary, areaid.standardc, n-well and hvtp of the PMOS half, both rails (our rail PCell; with
    rail_li False met1 alone, for a cell with nothing to strap to the rails)."""
    w = cell_width(sites)
    paint(cell, "prboundary", Box(0.0, 0.0, w, ROW.height))
    paint(cell, "areaid_sc", Box(0.0, 0.0, w, ROW.height))
    paint(cell, "nwell", Box(-ROW.nwell_over_side, ROW.nwell_bottom,
                             snap(w + ROW.nwell_over_side), snap(ROW.height + ROW.nwell_over_top)))
    paint(cell, "hvtp", Box(0.0, ROW.hvtp_bottom, w, ROW.height))
    place(cell, "rail", {"sites": sites, "li_under": rail_li}, 0.0, 0.0)           # VGND
    place(cell, "rail", {"sites": sites, "li_under": rail_li}, 0.0, ROW.height)    # VPWR


def draw_logic_implants(cell: db.Cell, sites: int) -> None:
    """nsdm over the NMOS half, psdm over the PMOS half, npc band for the poly contacts."""
    w = cell_width(sites)
    paint(cell, "nsdm", Box(0.0, ROW.nsdm_bottom, w, ROW.nsdm_top))
    paint(cell, "psdm", Box(0.0, ROW.psdm_bottom, w, ROW.psdm_top))
    paint(cell, "npc", Box(0.0, ROW.npc_bottom, w, ROW.npc_top))


def pin(cell: db.Cell, name: str, layer: str, x: float, y: float, pin_box: Box | None = None) -> None:
    """A pin: text on the label purpose at (x, y) and a pin-purpose shape (a 0.17 um square by default)."""
    layout = cell.layout()
    label_layer = {"li1": "li1_label", "met1": "met1_label", "nwell": "nwell_label", "pwell": "pwell_label"}[layer]
    cell.shapes(layout.layer(*_layer(label_layer))).insert(db.DText(name, db.DTrans(x, y)))
    pin_layer = {"li1": "li1_pin", "met1": "met1_pin", "nwell": "nwell_pin", "pwell": "pwell_pin"}[layer]
    if pin_layer:
        half = RULES.licon_size / 2
        box = pin_box or Box(snap(x - half), snap(y - half), snap(x + half), snap(y + half))
        paint(cell, pin_layer, box)


def power_pins(cell: db.Cell, sites: int, wells: bool) -> None:
    w = cell_width(sites)
    x = ROW.track_x0
    half = ROW.rail_width / 2
    pin(cell, "VGND", "met1", x, 0.0, Box(0.0, -half, w, half))
    pin(cell, "VPWR", "met1", x, ROW.height, Box(0.0, snap(ROW.height - half), w, snap(ROW.height + half)))
    if wells:
        pin(cell, "VNB", "pwell", x, 0.0)
        pin(cell, "VPB", "nwell", x, ROW.height)


def _layer(name: str):
    from kontaktlint.tech import LAYERS
    return LAYERS[name]


def flatten(cell: db.Cell) -> db.Cell:
    """Flatten the PCell instances into the cell and drop the variants: one flat cell a GDS."""
    cell.flatten(-1, True)
    return cell
