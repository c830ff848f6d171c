"""Damaged copies for the grid and site check (kontaktlint.checks.grid_site, tests/test_81_grid_site.py).

Cell damages read a built cell GDS (build/gds/kontakt_sc__inv_2.gds), write the damaged copy into
`out` and return its path. The block builder places copies of our built cells in two rows, as a
placer does (row 0 unflipped, row 1 flipped about its top rail), and can damage one instance.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from kontaktlint.tech import GRID_UM, LAYERS, ROW
from tests.cases.damage import load, save


def _d(layout: db.Layout, um_value: float) -> int:
    return int(round(um_value / layout.dbu))


def _boundary_shapes(cell: db.Cell, key: str) -> db.Shapes:
    shapes = cell.shapes(cell.layout().layer(*LAYERS[key]))
    assert not shapes.is_empty(), f"{cell.name} has no {key} shape"
    return shapes


def shifted_off_site(cell_gds: Path, out: Path, dx_um: float = GRID_UM, dy_um: float = 0.0) -> Path:
    """The whole cell (every shape and label, the boundary too) moved by (dx_um, dy_um): one grid
    step in x by default, so the box leaves the origin and the pins leave their tracks."""
    layout, cell = load(cell_gds)
    cell.transform(db.Trans(_d(layout, dx_um), _d(layout, dy_um)))
    return save(layout, out / cell_gds.name)


def layer_removed(cell_gds: Path, out: Path, key: str) -> Path:
    """Every shape of one layer (tech.LAYERS key, e.g. "areaid_sc" or "prboundary") removed."""
    layout, cell = load(cell_gds)
    _boundary_shapes(cell, key).clear()
    return save(layout, out / cell_gds.name)


def areaid_removed(cell_gds: Path, out: Path) -> Path:
    return layer_removed(cell_gds, out, "areaid_sc")


def prboundary_removed(cell_gds: Path, out: Path) -> Path:
    return layer_removed(cell_gds, out, "prboundary")


def boundary_right_moved(cell_gds: Path, out: Path, dx_um: float) -> Path:
    """prBoundary and areaid.sc both grown (dx_um > 0) or shrunk (dx_um < 0) on the right."""
    layout, cell = load(cell_gds)
    dx = _d(layout, dx_um)
    for key in ("prboundary", "areaid_sc"):
        shapes = _boundary_shapes(cell, key)
        boxes = [s.bbox() for s in shapes.each()]
        assert len(boxes) == 1, f"{cell.name}: {key} should be one box, is {len(boxes)} shapes"
        shapes.clear()
        b = boxes[0]
        shapes.insert(db.Box(b.left, b.bottom, b.right + dx, b.top))
    return save(layout, out / cell_gds.name)


def one_step_wider(cell_gds: Path, out: Path) -> Path:
    return boundary_right_moved(cell_gds, out, GRID_UM)


def one_step_narrower(cell_gds: Path, out: Path) -> Path:
    return boundary_right_moved(cell_gds, out, -GRID_UM)


# --------------------------------------------------------------------------------------------
# A placed block
# --------------------------------------------------------------------------------------------
BLOCK_TOP = "grid_block"
ROW1_GROUP = "grid_block_row1"
# core origin off the site/row multiples on purpose: the check must take the core's residue
CORE_X_UM = 1.0
CORE_Y_UM = 1.5
GROUP_DX_SITES = 2        # row 1 sits in a sub-cell placed this many sites right (a depth-2 walk)
ROW_CELLS = ("kontakt_sc__tap_1", "kontakt_sc__inv_2", "kontakt_sc__tiehi_1", "kontakt_sc__inv_2",
             "kontakt_sc__decap_4", "kontakt_sc__tielo_1", "kontakt_sc__fill_1", "kontakt_sc__tap_1")
DAMAGES = ("x_step", "y_step", "row_flip", "rotated")
DAMAGED = 3               # the instance (index in its row) each damage touches: an inv_2


def _sc_box(layout: db.Layout, cell: db.Cell) -> db.Box:
    box = cell.bbox_per_layer(layout.layer(*LAYERS["areaid_sc"]))
    assert not box.empty(), f"{cell.name} has no areaid.sc"
    return box


def write_block(library_gds: Path, out: Path, damage: str | None = None) -> tuple[Path, list[dict]]:
    """Two rows of our built cells (read from `library_gds`, e.g. build/gds/kontakt_sc.gds) under
    BLOCK_TOP: row 0 placed R0 in the top cell, with one cell MY (FN); row 1 flipped about its top
    rail (MX) with one cell R180 (S), inside ROW1_GROUP, itself placed GROUP_DX_SITES sites right.
    Every instance carries its name as GDS property 1 ("r<row>_<index>").

    damage: None (clean), "x_step" (row 0's instance DAMAGED one grid step right), "y_step" (row 1's
    instance DAMAGED one grid step up), "row_flip" (row 1's instance DAMAGED placed R0 in its row),
    "rotated" (row 0's instance DAMAGED turned R90 at its place).
    Returns (gds path, [{"name", "cell", "row", "x", "y"}: placed lower-left in um] of every instance)."""
    assert damage is None or damage in DAMAGES, damage
    layout = db.Layout()
    layout.read(str(library_gds))
    top = layout.create_cell(BLOCK_TOP)
    group = layout.create_cell(ROW1_GROUP)
    site, height, grid = _d(layout, ROW.site_width), _d(layout, ROW.height), _d(layout, GRID_UM)
    x_core, y_core = _d(layout, CORE_X_UM), _d(layout, CORE_Y_UM)
    group_dx = GROUP_DX_SITES * site
    placed: list[dict] = []
    for row in (0, 1):
        x = x_core + (group_dx if row == 1 else 0)
        y = y_core + row * height
        for i, name in enumerate(ROW_CELLS):
            cell = layout.cell(name)
            assert cell is not None, f"{name} not in {library_gds}"
            box = _sc_box(layout, cell)
            w = box.width()
            px, py = x, y
            if row == 0:
                trans = db.Trans(db.Trans.M90, px + w, py) if i == 1 else db.Trans(px, py)       # MY / R0
                if damage == "x_step" and i == DAMAGED:
                    px += grid
                    trans = db.Trans(px, py)
                if damage == "rotated" and i == DAMAGED:
                    trans = db.Trans(db.Trans.R90, px + height, py)
            else:
                trans = db.Trans(db.Trans.R180, px + w, py + height) if i == 2 else \
                    db.Trans(db.Trans.M0, px, py + height)                                     # S / MX
                if damage == "y_step" and i == DAMAGED:
                    py += grid
                    trans = db.Trans(db.Trans.M0, px, py + height)
                if damage == "row_flip" and i == DAMAGED:
                    trans = db.Trans(px, py)
            parent, shift = (top, 0) if row == 0 else (group, group_dx)
            inst = parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(-shift, 0) * trans))
            inst.set_property(1, f"r{row}_{i}")
            placed.append({"name": f"r{row}_{i}", "cell": name, "row": row,
                           "x": round(px * layout.dbu, 6), "y": round(py * layout.dbu, 6)})
            x += w
    top.insert(db.CellInstArray(group.cell_index(), db.Trans(group_dx, 0)))
    for unused in [c for c in layout.top_cells() if c.cell_index() != top.cell_index()]:
        unused.prune_cell()                     # library cells the rows do not use: one top cell
    return save(layout, out / f"{BLOCK_TOP}{'_' + damage if damage else ''}.gds"), placed
