"""Kit XOR: none of our cells may be a kit cell, as drawn or mirrored.

Each of our cells is compared with every kit cell of the same size (the bbox of areaid.sc, else of
prBoundary, else the drawn bbox). Both are moved so that this box starts at (0, 0); the XOR is taken
on every layer of tech.XOR_LAYERS (diff, tap, poly, li1, met1) for our cell as drawn, mirrored in X,
mirrored in Y and both (R180), each placed back onto the same box. A cell whose XOR is empty on all
layers in some orientation equals that kit cell: finding kind "equals_kit_cell".

Near equality (finding kind "near_kit_cell", only for a kit cell that is not equal in any
orientation): in some orientation the XOR is not empty but, on every layer, nothing of it is left
after an opening by NEAR_SIZE_DBU (size every edge in by 3 nm, then out by 3 nm). The opening
removes every XOR feature at most NEAR_STEP_UM = 0.005 um (one 0.005 um grid step) wide and keeps
every feature 0.010 um (two grid steps) wide or wider. So a kit cell with shapes moved, widened or
narrowed by one grid step is still found as the kit's; a shape moved by two grid steps, or any new
shape wider than 0.005 um, is not near. All geometry is on the 0.005 um grid (integer nm dbu), so the
limit is exact: 5 nm slivers go, 10 nm ones stay.

The kit cell with the smallest summed XOR area is reported as the nearest one (Nearest), whether or
not it is equal or near.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from kontaktlint import layout_nets, tech
from kontaktlint.checks import Finding

ORIENTATIONS = {
    "R0": db.Trans.R0,
    "MX": db.Trans.M0,     # mirror at the x axis: y -> -y
    "MY": db.Trans.M90,    # mirror at the y axis: x -> -x
    "R180": db.Trans.R180,
}


NEAR_STEP_UM = 0.005          # widest XOR feature (um) that still counts as near: one grid step
NEAR_SIZE_DBU = 3             # opening by 3 nm: removes features <= 6 nm wide, keeps >= 7 nm (dbu 1 nm)


@dataclass(frozen=True)
class Nearest:
    cell: str
    kit_cell: str
    orientation: str
    xor_area_um2: float      # summed over tech.XOR_LAYERS


def _layers(layout: db.Layout, cell: db.Cell) -> tuple[db.Box, dict[str, db.Region]]:
    """The cell's size box at the origin and its XOR layers, moved the same way."""
    box = layout_nets.cell_bbox(layout, cell)
    shift = db.Trans(-box.left, -box.bottom)
    regions = {}
    for key in tech.XOR_LAYERS:
        index = layout.find_layer(*tech.LAYERS[key])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[key] = region.merged().transformed(shift)
    return box.transformed(shift), regions


class KitIndex:
    """The kit's cells grouped by size, their XOR layers read once."""

    def __init__(self, kit_layout: db.Layout, cells: list[str] | None = None):
        self.by_size: dict[tuple[int, int], list[tuple[str, dict[str, db.Region]]]] = {}
        index = kit_layout.find_layer(*tech.LAYERS["areaid_sc"])
        for cell in kit_layout.each_cell():
            if cells is not None and cell.name not in cells:
                continue
            if cells is None and (index is None or cell.bbox_per_layer(index).empty()):
                continue
            box, regions = _layers(kit_layout, cell)
            self.by_size.setdefault((box.width(), box.height()), []).append((cell.name, regions))


def _opened_empty(xor: db.Region) -> bool:
    """True when nothing of the XOR is left after an opening by NEAR_SIZE_DBU (all of it is
    slivers at most one grid step wide)."""
    if xor.is_empty():
        return True
    return xor.sized(-NEAR_SIZE_DBU).sized(NEAR_SIZE_DBU).is_empty()


def compare(layout: db.Layout, cell_name: str, kit: KitIndex) -> tuple[list[Finding], Nearest | None]:
    cell = layout.cell(cell_name)
    if cell is None:
        raise KeyError(f"no cell {cell_name!r} in the layout")
    box, ours = _layers(layout, cell)
    dbu = layout.dbu
    findings: list[Finding] = []
    best: Nearest | None = None
    for kit_name, theirs in kit.by_size.get((box.width(), box.height()), []):
        equal, near = [], []
        for orient, rot in ORIENTATIONS.items():
            t = db.Trans(rot, db.Vector(0, 0))
            moved = box.transformed(t)
            t = db.Trans(-moved.left, -moved.bottom) * t       # back onto (0,0)-(w,h)
            area = 0
            slivers_only = True
            for key in tech.XOR_LAYERS:
                xor = ours[key].transformed(t) ^ theirs[key]
                area += xor.area()
                if slivers_only and not _opened_empty(xor):
                    slivers_only = False
            area_um2 = area * dbu * dbu
            if best is None or area_um2 < best.xor_area_um2:
                best = Nearest(cell_name, kit_name, orient, area_um2)
            if area == 0:
                equal.append(orient)
            elif slivers_only:
                near.append(orient)
        if equal:
            findings.append(Finding("kit_xor", "equals_kit_cell", cell_name, "", "+".join(tech.XOR_LAYERS),
                                    0.0, 0.0, None, f"equals {kit_name} ({', '.join(equal)})"))
        elif near:
            findings.append(Finding("kit_xor", "near_kit_cell", cell_name, "", "+".join(tech.XOR_LAYERS),
                                    0.0, 0.0, None,
                                    f"near {kit_name} ({', '.join(near)}): XOR only slivers at most "
                                    f"{NEAR_STEP_UM} um wide"))
    return findings, best
