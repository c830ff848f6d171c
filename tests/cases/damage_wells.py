"""Damaged copies of a built cell's wells and implants, judged by the wells check
(kontaktlint.checks.wells; tests/test_82_wells.py).

Every function reads a built view, moves one horizontal edge of one layer by one grid step
(tech.GRID_UM) and writes the damaged copy into `out`, returning its path. The edge is the band edge
the row draws (tech.ROW): it must be found in the cell, else the function fails (no silent no-op).

DAMAGES maps each damage to the finding kind that must catch it, or to None where the moved edge
breaks no rule and the copy must stay clean: an implant edge that recedes from its band (nsdm top
down, psdm bottom up) with no diffusion within RULES.implant_diff_enc of it.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from kontaktlint.tech import GRID_UM, LAYERS, ROW, um
from tests.cases.damage import load, save


def move_edge(gds: Path, out: Path, layer: str, edge_um: float, which: str, dy_um: float) -> Path:
    """Move the `which` ("bottom"/"top") edge of `layer` lying at y = edge_um by dy_um (+ up)."""
    layout, cell = load(gds)
    shapes = cell.shapes(layout.layer(*LAYERS[layer]))
    region = db.Region(shapes).merged()
    y, d = um(edge_um), um(dy_um)
    box = region.bbox()
    # the parts of that edge: a 1 nm strip inside the shape along it
    inside = db.Box(box.left, y, box.right, y + 1) if which == "bottom" else db.Box(box.left, y - 1, box.right, y)
    edge = region & db.Region(inside)
    outside = db.Box(box.left, y - 1, box.right, y) if which == "bottom" else db.Box(box.left, y, box.right, y + 1)
    if edge.is_empty() or not (region & db.Region(outside)).is_empty():
        raise AssertionError(f"{gds.name}: no {which} edge of {layer} at y={edge_um}")
    spans = [(p.bbox().left, p.bbox().right) for p in edge.each()]
    grow = (which == "bottom") == (d < 0)        # bottom moved down or top moved up: the shape grows
    lo, hi = (y + d, y) if d < 0 else (y, y + d)
    strips = db.Region([db.Box(a, lo, b, hi) for a, b in spans])
    region = region + strips if grow else region - strips
    shapes.clear()
    shapes.insert(region.merged())
    return save(layout, out / gds.name)


def nwell_bottom_raised(gds: Path, out: Path) -> Path:
    """nwell bottom edge one grid step above ROW.nwell_bottom (the band opens)."""
    return move_edge(gds, out, "nwell", ROW.nwell_bottom, "bottom", GRID_UM)


def nwell_bottom_lowered(gds: Path, out: Path) -> Path:
    """nwell bottom edge one grid step below ROW.nwell_bottom (nwell in the p-well half)."""
    return move_edge(gds, out, "nwell", ROW.nwell_bottom, "bottom", -GRID_UM)


def nsdm_top_raised(gds: Path, out: Path) -> Path:
    """nsdm top edge one grid step above ROW.nsdm_top (toward the psdm)."""
    return move_edge(gds, out, "nsdm", ROW.nsdm_top, "top", GRID_UM)


def nsdm_top_lowered(gds: Path, out: Path) -> Path:
    """nsdm top edge one grid step below ROW.nsdm_top (receding: away from the psdm)."""
    return move_edge(gds, out, "nsdm", ROW.nsdm_top, "top", -GRID_UM)


def psdm_bottom_raised(gds: Path, out: Path) -> Path:
    """psdm bottom edge one grid step above ROW.psdm_bottom (receding: away from the nsdm)."""
    return move_edge(gds, out, "psdm", ROW.psdm_bottom, "bottom", GRID_UM)


def psdm_bottom_lowered(gds: Path, out: Path) -> Path:
    """psdm bottom edge one grid step below ROW.psdm_bottom (toward the nsdm)."""
    return move_edge(gds, out, "psdm", ROW.psdm_bottom, "bottom", -GRID_UM)


DAMAGES: dict[str, tuple] = {
    "nwell_bottom_raised": (nwell_bottom_raised, "nwell_band_open"),
    "nwell_bottom_lowered": (nwell_bottom_lowered, "nwell_below_row"),
    "nsdm_top_raised": (nsdm_top_raised, "implant_edge_off"),
    "nsdm_top_lowered": (nsdm_top_lowered, None),
    "psdm_bottom_raised": (psdm_bottom_raised, None),
    "psdm_bottom_lowered": (psdm_bottom_lowered, "implant_edge_off"),
}
