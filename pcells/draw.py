"""Drawing functions of our PCells: each paints one device into a klayout.db cell at (0, 0).

Kept apart from the PCell declarations (pcells/library.py) so the cell builders and tests can call
them directly; geometry comes from pcells/geometry.py, layers and rules from kontaktlint.tech.
"""
from __future__ import annotations

import klayout.db as db

from kontaktlint.tech import LAYERS, ROW, RULES, rail_mcon_tracks, yield_space
from pcells.geometry import Box, cut_array, fet_geometry, snap, tap_geometry


def layer(layout: db.Layout, name: str) -> int:
    return layout.layer(*LAYERS[name])


def paint(cell: db.Cell, name: str, box: Box) -> None:
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(box.x0, box.y0, box.x1, box.y1))


def licon_array(cell: db.Cell, region: Box, enc_x: float, enc_y: float, max_cols=None, max_rows=None) -> list[Box]:
    """licon cuts in `region` at the yield spacing; returns the cuts drawn."""
    cuts = cut_array(region, RULES.licon_size, yield_space(RULES.licon_space), enc_x, enc_y, max_cols, max_rows)
    for c in cuts:
        paint(cell, "licon", c)
    return cuts


def mcon_array(cell: db.Cell, region: Box, enc_x: float = 0.0, enc_y: float = 0.0, max_cols=None, max_rows=None) -> list[Box]:
    """mcon cuts in `region` (li1 under them, met1 over them) at the yield spacing."""
    cuts = cut_array(region, RULES.mcon_size, yield_space(RULES.mcon_space), enc_x, enc_y, max_cols, max_rows)
    for c in cuts:
        paint(cell, "mcon", c)
    return cuts


def draw_fet(cell: db.Cell, w: float, l: float, fingers: int, contact_columns: int = 1,
             li_strips: bool = True, gate_space: float | None = None, end_enc: float | None = None) -> None:
    """Fingered FET: diffusion, poly gates with end caps, licon columns and (li_strips) li1 over each
    source/drain, 0.08 um past the licons along the width (li.5). A cell whose rails leave no room for
    that draws its own li1 instead.

    Device type (nfet_01v8 / pfet_01v8_hvt) comes from the implant and well the cell draws around it.
    gate_space, end_enc: see pcells.geometry.fet_geometry (None: the yield spacing).
    """
    g = fet_geometry(w, l, fingers, contact_columns, gate_space, end_enc)
    paint(cell, "diff", g.diff)
    for gate in g.gates:
        paint(cell, "poly", gate)
    for cuts in g.licons:
        for c in cuts:
            paint(cell, "licon", c)
    if li_strips:
        for strip in g.li_strips:
            paint(cell, "li1", strip)


def draw_well_tap(cell: db.Cell, width: float, length: float) -> None:
    """Tap stripe with its licons and li1; n+ or p+ follows from the implant the cell draws."""
    g = tap_geometry(width, length)
    paint(cell, "tap", g.tap)
    for c in g.licons:
        paint(cell, "licon", c)
    paint(cell, "li1", g.li)


def draw_rail(cell: db.Cell, sites: int, li_under: bool = True) -> None:
    """Power rail centred on y=0: met1 (0.48 um) and, with li_under, li1 under it joined by one mcon
    on each site's track, as many as fit (kontaktlint.tech.rail_mcon_tracks), for a cell whose devices
    strap to the rail in li1. Without: met1 alone."""
    width = round(sites * ROW.site_width, 3)
    half_m1, half_li = ROW.rail_width / 2, ROW.li_rail_width / 2
    paint(cell, "met1", Box(0.0, -half_m1, width, half_m1))
    if not li_under:
        return
    paint(cell, "li1", Box(0.0, -half_li, width, half_li))
    half_ct = RULES.mcon_size / 2
    for x in rail_mcon_tracks(width):      # one a site, on its track: the rail is shared (tech.py)
        paint(cell, "mcon", Box(snap(x - half_ct), -half_ct, snap(x + half_ct), half_ct))


def draw_moscap(cell: db.Cell, w: float, l: float, pad_x0: float, pad_x1: float, licon_gap: float,
                pad_up: bool) -> None:
    """MOS capacitor: a one-finger FET (licons on both source/drain columns, no li1: the cell routes
    them to its rail) whose gate runs through a neck into a poly pad with a row of licons."""
    from pcells.geometry import moscap_geometry
    g = moscap_geometry(w, l, pad_x0, pad_x1, licon_gap, pad_up)
    draw_fet(cell, w, l, 1, 1, li_strips=False)
    paint(cell, "poly", g.pad)
    paint(cell, "poly", g.neck)
    for c in g.pad_licons:
        paint(cell, "licon", c)

