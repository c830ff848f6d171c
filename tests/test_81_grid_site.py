"""Grid and site (kontaktlint.checks.grid_site): each cell rule fires on a hand-written one-cell GDS
and stays quiet on its twin one grid step inside; damaged copies of our built inv_2 are caught with
the kind named; our built cells are clean; the kit is covered and every kind firing on it has a
verdict; the block rule catches one instance moved one grid step in x, one in y, one flipped
against its row and one turned, in a two-row block of our built cells, and passes the intact one."""
from __future__ import annotations

from collections import Counter

import klayout.db as db
import pytest

import cells
from kontaktlint import layout_nets, tech
from kontaktlint.checks import grid_site
from tests.cases import damage_grid_site as dmg

um = tech.um
ROW = tech.ROW
STEP = tech.GRID_UM
INV = "kontakt_sc__inv_2"
PIN_W = tech.RULES.li_width                 # li1 pin shape: one li1 width wide, two track pitches tall


def write_cell(path, name, *, box=(0.0, 0.0, 2 * ROW.site_width, ROW.height), prboundary=True, areaid=True,
               areaid_boxes=None, prboundary_boxes=None, pin=(tech.track_x(1), tech.track_y(3)),
               extra=(), rail_label_x=tech.track_x(0)):
    """A one-cell GDS shaped like a standard cell: prBoundary and areaid.sc on `box` (um), met1 rails
    VGND / VPWR on its bottom and top edges, edge to edge, labelled; one li1 pin A labelled at `pin`;
    `extra` = [(layer key, (x1, y1, x2, y2))] more boxes."""
    x1, y1, x2, y2 = box
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell(name)

    def put(key, b):
        cell.shapes(layout.layer(*tech.LAYERS[key])).insert(db.Box(um(b[0]), um(b[1]), um(b[2]), um(b[3])))

    def text(key, t, x, y):
        cell.shapes(layout.layer(*tech.LAYERS[key])).insert(db.Text(t, um(x), um(y)))

    if prboundary:
        for b in prboundary_boxes or [box]:
            put("prboundary", b)
    if areaid:
        for b in areaid_boxes or [box]:
            put("areaid_sc", b)
    half = ROW.rail_width / 2
    for rail, y in (("VGND", y1), ("VPWR", y2)):
        put("met1", (x1, y - half, x2, y + half))
        text("met1_label", rail, x1 + rail_label_x, y)
    px, py = pin
    put("li1", (px - PIN_W / 2, py - ROW.track_pitch_y, px + PIN_W / 2, py + ROW.track_pitch_y))
    text("li1_label", "A", px, py)
    for key, b in extra:
        put(key, b)
    layout.write(str(path))
    return path


def kinds_of(path, name):
    layout = layout_nets.read(path)
    found = grid_site.check(layout_nets.extract(layout, name))
    assert all(f.check == grid_site.CHECK and f.cell == name and f.kind in grid_site.KINDS for f in found)
    return sorted(f.kind for f in found), found


W2 = 2 * ROW.site_width
H = ROW.height
# name -> (write_cell keyword arguments past the limit, the same one grid step inside, expected kinds)
CASES = {
    "no_prboundary": ({"prboundary": False}, {}, ["no_prboundary"]),
    "no_areaid": ({"areaid": False}, {}, ["no_areaid"]),
    # the kit's outline (236/0) stands for prBoundary: with it and no prBoundary the cell is clean;
    # one grid step narrower than areaid.sc, a mismatch
    "outline_for_prboundary": ({"prboundary": False, "extra": [("outline", (0, 0, W2 - STEP, H))]},
                               {"prboundary": False, "extra": [("outline", (0, 0, W2, H))]},
                               ["boundary_mismatch", "width_not_sites"]),
    "boundary_mismatch": ({"areaid_boxes": [(0, 0, W2 - STEP, H)]},
                          {"areaid_boxes": [(0, 0, ROW.site_width, H), (ROW.site_width, 0, W2, H)]},
                          ["boundary_mismatch"]),
    # a notch one grid step deep in the right edge of prBoundary; the twin: two boxes making the rectangle
    "boundary_not_rectangle": ({"prboundary_boxes": [(0, 0, W2, H / 2), (0, H / 2, W2 - STEP, H),
                                                     (0, H - STEP, W2, H)]},
                               {"prboundary_boxes": [(0, 0, W2, H / 2), (0, H / 2, W2, H)]}, ["boundary_mismatch"]),
    "origin_off_x": ({"box": (STEP, 0, W2 + STEP, H)}, {}, ["origin_off"]),
    "origin_off_y": ({"box": (0, -STEP, W2, H - STEP)}, {}, ["origin_off"]),
    "width_wider": ({"box": (0, 0, W2 + STEP, H)}, {}, ["width_not_sites"]),
    "width_narrower": ({"box": (0, 0, W2 - STEP, H)}, {}, ["width_not_sites"]),
    "height_taller": ({"box": (0, 0, W2, H + STEP)}, {}, ["height_off"]),
    "height_shorter": ({"box": (0, 0, W2, H - STEP)}, {}, ["height_off"]),
    "height_two_rows_taller": ({"box": (0, 0, W2, 2 * H + STEP)}, {"box": (0, 0, W2, 2 * H)}, ["height_off"]),
    "off_grid_polygon": ({"extra": [("poly", (0.3 + tech.DBU_UM, 0.3, 0.45, 1.0))]},
                         {"extra": [("poly", (0.3, 0.3, 0.45, 1.0))]}, ["off_grid_vertex"]),
    "off_grid_label": ({"rail_label_x": tech.track_x(0) + tech.DBU_UM}, {}, ["off_grid_vertex"]),
    "pin_off_track_x": ({"pin": (tech.track_x(1) + STEP, tech.track_y(3))}, {}, ["pin_off_track"]),
    "pin_off_track_y": ({"pin": (tech.track_x(1), tech.track_y(3) - STEP)}, {}, ["pin_off_track"]),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_rule_fires_and_twin_is_clean(run_dir, case):
    past, inside, expect = CASES[case]
    out = run_dir(f"grid_{case}")
    got, found = kinds_of(write_cell(out / "past.gds", case, **past), case)
    assert got == expect, "\n".join(f.line() for f in found)
    got, found = kinds_of(write_cell(out / "inside.gds", case, **inside), case)
    assert got == [], "\n".join(f.line() for f in found)


def test_finding_details(run_dir):
    """Off-grid vertices are counted per layer (four corners of a box one nm off in x and y), the
    pin finding names the pin and the axis that misses, and both boundaries missing gives both kinds
    and nothing about the box."""
    out = run_dir("grid_details")
    odd = round(0.3 + tech.DBU_UM, 6)
    box = (odd, odd, 0.6 + tech.DBU_UM, 1.0 + tech.DBU_UM)
    _, found = kinds_of(write_cell(out / "v.gds", "v", extra=[("poly", box)]), "v")
    assert [(f.kind, f.layer, f.count, f.x, f.y) for f in found] == [("off_grid_vertex", "poly", 4, odd, odd)]
    _, found = kinds_of(write_cell(out / "p.gds", "p", pin=(tech.track_x(2) - STEP, tech.track_y(1))), "p")
    assert [(f.kind, f.node, f.layer, f.count) for f in found] == [("pin_off_track", "A", "li1", 1)]
    assert "off x" in found[0].detail and "off y" not in found[0].detail
    got, _ = kinds_of(write_cell(out / "n.gds", "n", prboundary=False, areaid=False), "n")
    assert got == ["no_areaid", "no_prboundary"]


def test_our_cells_are_clean(built):
    layout = layout_nets.read(built / "kontakt_sc.gds")
    names = layout_nets.standard_cells(layout)
    assert sorted(names) == sorted(cells.CELLS)
    pins = 0
    for name in names:
        nets = layout_nets.extract(layout, name)
        pins += len(nets.signal_pins())
        got = grid_site.check(nets, cells.module(name).KIND)
        assert got == [], "\n".join(f.line() for f in got)
    assert pins > 0, "no signal pin judged on our cells"


def _damaged_kinds(path):
    layout = layout_nets.read(path)
    return Counter(f.kind for f in grid_site.check(layout_nets.extract(layout, INV)))


def test_intact_inv_2_is_clean(built):
    assert _damaged_kinds(built / f"{INV}.gds") == Counter()


@pytest.mark.parametrize("damage, kind", [
    ("shifted_off_site", "origin_off"),
    ("areaid_removed", "no_areaid"),
    ("prboundary_removed", "no_prboundary"),
    ("one_step_wider", "width_not_sites"),
    ("one_step_narrower", "width_not_sites"),
])
def test_damaged_inv_2_is_caught(built, run_dir, damage, kind):
    bad = getattr(dmg, damage)(built / f"{INV}.gds", run_dir(f"grid_damage_{damage}"))
    got = _damaged_kinds(bad)
    assert got[kind] >= 1, got
    if damage == "shifted_off_site":
        # every label moved 0.005 um off its track in x: both signal pins are off track
        assert got["pin_off_track"] == 2, got
        assert got["off_grid_vertex"] == 0, got


def test_kit_is_covered_and_every_firing_kind_has_a_verdict(kit, kit_cells):
    layout = layout_nets.read(kit["kit_gds"])
    checked, findings = grid_site.check_layout(layout)
    assert checked == kit_cells > 400
    fired = {f.kind for f in findings}
    assert all(layout.cell(f.cell) is not None for f in findings)
    assert fired <= set(grid_site.KIT_VERDICT), f"no verdict for {fired - set(grid_site.KIT_VERDICT)}"
    assert set(grid_site.KIT_VERDICT) <= set(grid_site.KINDS)
    # no_prboundary names exactly the cells with neither prBoundary nor the kit's outline, counted here
    index = layout.find_layer(*tech.LAYERS["areaid_sc"])
    boxes = [layout.find_layer(*tech.LAYERS[k]) for k in ("prboundary", "outline")]
    without = {c.name for c in layout.each_cell() if not c.bbox_per_layer(index).empty()
               and all(b is None or c.bbox_per_layer(b).empty() for b in boxes)}
    assert {f.cell for f in findings if f.kind == "no_prboundary"} == without
    assert 0 < len(without) < 20          # the kit's fill, tap and probe cells: most cells have the outline


# --------------------------------------------------------------------------------------------
# Block placement
# --------------------------------------------------------------------------------------------
def test_block_intact_is_clean(built, run_dir):
    gds, placed = dmg.write_block(built / "kontakt_sc.gds", run_dir("grid_block_clean"))
    layout = layout_nets.read(gds)
    seen = layout_nets.placed_cells(layout, dmg.BLOCK_TOP)
    assert len(seen) == len(placed) == 2 * len(dmg.ROW_CELLS)
    # the walk reaches row 1 inside its group cell, with instance names from the GDS properties
    assert sum(dmg.ROW1_GROUP in p.path for p in seen) == len(dmg.ROW_CELLS)
    assert all("'r" in p.path for p in seen)
    got = grid_site.check_placement(layout, dmg.BLOCK_TOP)
    assert got == [], "\n".join(f.line() for f in got)
    assert grid_site.check_placement(layout) == []          # the only top cell is found


@pytest.mark.parametrize("damage, kind", [
    ("x_step", "inst_off_site"),
    ("y_step", "inst_off_row"),
    ("row_flip", "inst_row_flip"),
    ("rotated", "inst_bad_orientation"),
])
def test_block_damage_is_caught(built, run_dir, damage, kind):
    gds, placed = dmg.write_block(built / "kontakt_sc.gds", run_dir(f"grid_block_{damage}"), damage)
    got = grid_site.check_placement(layout_nets.read(gds), dmg.BLOCK_TOP)
    assert [f.kind for f in got] == [kind], "\n".join(f.line() for f in got)
    row = 0 if damage in ("x_step", "rotated") else 1
    target = next(p for p in placed if p["row"] == row and p["name"].endswith(f"_{dmg.DAMAGED}"))
    f = got[0]
    assert (f.cell, f.x, f.y) == (target["cell"], target["x"], target["y"]), f.line()
    assert repr(target["name"]) in f.detail, f.detail
