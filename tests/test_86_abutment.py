"""Abutment (kontaktlint.checks.abutment): every ordered pair of our cells side by side in R0 and MX
(and mirrored, MY/R180) and stacked on a flipped row sharing a rail, and each of our cells beside the
kit's neighbours, meet cleanly; each kind fires one grid step past its limit and stays quiet at it.
The same pairs go through Magic and the KLayout deck as arrays (tests/cases/arrays.py, test_20/21)."""
from __future__ import annotations

from itertools import product

import klayout.db as db
import pytest

import cells
from kontaktlint import layout_nets, tech
from kontaktlint.checks import abutment
from tests.cases import damage
from tests.cases.arrays import INV, KIT_NEIGHBOURS

R = tech.RULES
ROW = tech.ROW
um = tech.um
STEP = tech.GRID_UM
SIDE = (("R0", "R0"), ("MY", "R0"), ("R0", "MY"), ("MY", "MY"))


def case_nets(path, name, shapes, width=0.92):
    """A one-cell GDS with the row's frame (boundary, areaid, met1 rails labelled VGND/VPWR) plus
    `shapes` = [(layer key, (x1, y1, x2, y2) um)], extracted."""
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell(name)
    half = ROW.rail_width / 2
    frame = [("prboundary", (0, 0, width, ROW.height)), ("areaid_sc", (0, 0, width, ROW.height)),
             ("met1", (0, -half, width, half)), ("met1", (0, ROW.height - half, width, ROW.height + half))]
    for key, (x1, y1, x2, y2) in frame + list(shapes):
        cell.shapes(layout.layer(*tech.LAYERS[key])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    for text, y in (("VGND", 0.0), ("VPWR", ROW.height)):
        cell.shapes(layout.layer(*tech.LAYERS["met1_label"])).insert(db.Text(text, um(ROW.track_x0), um(y)))
    layout.write(str(path))
    return layout_nets.extract(layout_nets.read(path), name)


def kinds(left, right, **kw):
    return sorted({(f.kind, f.layer) for f in abutment.check_pair(*abutment.side_by_side(left, right, **kw))})


def nwell(bottom, w=0.92):
    return ("nwell", (-ROW.nwell_over_side, bottom, w + ROW.nwell_over_side, ROW.height + ROW.nwell_over_top))


def test_nwell_bands_one_grid_step_apart_is_a_step(run_dir):
    out = run_dir("abut_nwell")
    a = case_nets(out / "a.gds", "a", [nwell(ROW.nwell_bottom)])
    b = case_nets(out / "b.gds", "b", [nwell(ROW.nwell_bottom + STEP)])
    assert kinds(a, a) == []
    assert kinds(a, b) == [("band_step", "nwell")]
    assert kinds(b, a, flipped_row=True) == [("band_step", "nwell")]


def test_rail_one_grid_step_narrower_is_a_mismatch(run_dir):
    out = run_dir("abut_rail")
    a = case_nets(out / "a.gds", "a", [])
    half = ROW.rail_width / 2
    b = case_nets(out / "b.gds", "b", [])
    narrow = layout_nets.read(out / "b.gds")
    top = narrow.cell("b")
    met1 = top.shapes(narrow.layer(*tech.LAYERS["met1"]))
    for shape in list(met1.each()):
        if shape.box.bottom < 0:
            shape.box = db.Box(0, um(-half), um(0.92), um(half - STEP))
    narrow.write(str(out / "b_narrow.gds"))
    b_narrow = layout_nets.extract(layout_nets.read(out / "b_narrow.gds"), "b")
    assert kinds(a, b) == []
    assert kinds(a, b_narrow) == [("rail_mismatch", "met1")]


@pytest.mark.parametrize("key,space", [("diff", R.difftap_space), ("poly", R.poly_space), ("li1", R.li_space),
                                       ("met1", R.met1_space), ("nsdm", R.implant_space)])
def test_shapes_across_the_edge_at_and_below_their_spacing(run_dir, key, space):
    """Each cell draws a 0.4 um square whose edge stands space/2 from the shared edge (rounded so
    the two add to exactly the rule): clean; one grid step nearer on one side: too_close."""
    out = run_dir(f"abut_space_{key}")
    w = 0.92
    gap_l = round(round(space / 2 / STEP) * STEP, 3)
    gap_r = round(space - gap_l, 3)
    y = (1.5, 1.9) if key != "nsdm" else (0.2, 0.6)
    layer_key = "diff" if key == "diff" else key
    a = case_nets(out / "a.gds", "a", [(layer_key, (w - gap_l - 0.4, y[0], w - gap_l, y[1]))], w)
    b = case_nets(out / "b.gds", "b", [(layer_key, (gap_r, y[0], gap_r + 0.4, y[1]))], w)
    b_near = case_nets(out / "bn.gds", "bn", [(layer_key, (gap_r - STEP, y[0], gap_r - STEP + 0.4, y[1]))], w)
    layer = {"diff": "difftap"}.get(key, key)
    assert kinds(a, b) == []
    assert kinds(a, b_near) == [("too_close", layer)]


def test_li1_neck_across_the_edge_narrower_than_its_width(run_dir):
    """li1 touching the shared edge from both sides, overlapping along it by the width rule: clean;
    one grid step less: a neck too_narrow."""
    out = run_dir("abut_neck")
    w = 0.92
    a = case_nets(out / "a.gds", "a", [("li1", (w - 0.3, 1.0, w, 1.3))], w)
    b = case_nets(out / "b.gds", "b", [("li1", (0.0, 1.3 - R.li_width, 0.3, 1.3 - R.li_width + 0.3))], w)
    b_thin = case_nets(out / "bt.gds", "bt", [("li1", (0.0, 1.3 - R.li_width + STEP, 0.3,
                                                       1.3 - R.li_width + STEP + 0.3))], w)
    assert kinds(a, b) == []
    assert ("too_narrow", "li1") in kinds(a, b_thin)


def _pairs(nets):
    n = 0
    found = []
    for a, b in product(nets, nets):
        for lo, ro in SIDE:
            for flipped in (False, True):
                found += abutment.check_pair(*abutment.side_by_side(nets[a], nets[b], lo, ro, flipped))
                n += 1
        for share in ("VPWR", "VGND"):
            found += abutment.check_pair(*abutment.stacked(nets[a], nets[b], 0.0, share))
            n += 1
    return n, found


def test_our_cells_in_every_pair_meet_cleanly(built):
    layout = layout_nets.read(built / "kontakt_sc.gds")
    nets = {c: layout_nets.extract(layout, c) for c in cells.CELLS}
    n, found = _pairs(nets)
    assert n == len(nets) ** 2 * (len(SIDE) * 2 + 2)
    assert found == [], "\n".join(f.line() for f in found)


def test_our_cells_beside_the_kits_meet_cleanly(built, kit):
    ours = layout_nets.read(built / "kontakt_sc.gds")
    theirs = layout_nets.read(kit["kit_gds"])
    assert "sky130_fd_sc_hd__dfxtp_1" in KIT_NEIGHBOURS
    found = []
    for mine, neighbour in product(cells.CELLS, KIT_NEIGHBOURS):
        a, b = layout_nets.extract(ours, mine), layout_nets.extract(theirs, neighbour)
        for left, right in ((a, b), (b, a)):
            for lo, ro in SIDE:
                for flipped in (False, True):
                    found += abutment.check_pair(*abutment.side_by_side(left, right, lo, ro, flipped))
            for share in ("VPWR", "VGND"):
                found += abutment.check_pair(*abutment.stacked(left, right, 0.0, share))
    assert found == [], "\n".join(f.line() for f in found)


@pytest.mark.parametrize("dy", [STEP, -STEP])
def test_damaged_nwell_one_grid_step_off_its_neighbours_is_caught(built, run_dir, dy):
    """The damage: inv_2 beside a copy of itself whose nwell bottom is one grid step higher (lower)."""
    out = run_dir(f"abut_damage_{'up' if dy > 0 else 'down'}")
    bad = damage.nwell_bottom_moved(built / f"{INV}.gds", out, dy, name="inv_2_damaged")
    intact = layout_nets.extract(layout_nets.read(built / f"{INV}.gds"), INV)
    moved = layout_nets.extract(layout_nets.read(bad), "inv_2_damaged")
    assert kinds(intact, moved) == [("band_step", "nwell")]
    assert kinds(moved, intact, left_o="MY") == [("band_step", "nwell")]
    assert kinds(intact, intact) == []
