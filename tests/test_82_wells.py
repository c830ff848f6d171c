"""Wells and implants (kontaktlint.checks.wells): the nwell band is whole where a neighbour meets it
and runs through the cell, no nsdm/psdm crosses a side edge beyond its band in the unithd row (a
receding implant is judged only by the diffusion near it), p+ diffusion sits in the nwell by diff.8,
and in a placed block the rows' nwell runs on and every joint's implants follow the edge rules,
naming the master at fault. Synthetic one-cell cases just past and at each limit (numbers from
tech), our built cells (clean), damaged copies of inv_2, two-row blocks of our cells (with the kit's
dfxtp_1 and synthetic cells), and the kit as a report."""
from __future__ import annotations


import klayout.db as db
import pytest

import cells
from kontaktlint import layout_nets, tech
from kontaktlint.checks import wells
from tests.cases import damage_wells

ROW = tech.ROW
R = tech.RULES
G = tech.GRID_UM
um = tech.um
INV = "kontakt_sc__inv_2"
W = round(3 * ROW.site_width, 3)          # synthetic cells: three sites wide


# --------------------------------------------------------------------------------------------
# Synthetic cells
# --------------------------------------------------------------------------------------------
def write_case(path, name, shapes):
    """A one-cell GDS: shapes = [(layer key, (x1, y1, x2, y2) in um)]."""
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell(name)
    for key, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*tech.LAYERS[key])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    layout.write(str(path))
    return path


def nwell_box(width=W):
    return ("nwell", (-ROW.nwell_over_side, ROW.nwell_bottom, width + ROW.nwell_over_side,
                      ROW.height + ROW.nwell_over_top))


def logic_cell(width=W, nwell=True):
    """A cell drawn to the row: areaid.sc, the nwell band and the logic implant bands."""
    shapes = [("areaid_sc", (0, 0, width, ROW.height)),
              ("nsdm", (0, ROW.nsdm_bottom, width, ROW.nsdm_top)),
              ("psdm", (0, ROW.psdm_bottom, width, ROW.psdm_top))]
    return shapes + ([nwell_box(width)] if nwell else [])


def tap_cell(width=W):
    """A cell drawn with the tap's implant profile (cells/tap/kontakt_sc__tap_1.py) and a tap stripe."""
    band = ROW.rail_implant_band
    return [("areaid_sc", (0, 0, width, ROW.height)), nwell_box(width),
            ("nsdm", (0, -band, width, band)),
            ("psdm", (0, ROW.tap_psdm_bottom, width, ROW.tap_psdm_top)),
            ("nsdm", (0, ROW.tap_nsdm_bottom, width, ROW.tap_nsdm_top)),
            ("psdm", (0, ROW.tap_nsdm_top, width, round(ROW.height + band, 3))),
            ("tap", (0.14, 1.525, 0.32, 2.4))]


def replace(shapes, key, box):
    """shapes with every shape on `key` replaced by the one `box`."""
    out = [s for s in shapes if s[0] != key]
    return out + [(key, box)]


def run(run_dir, name, shapes, kind="logic"):
    path = write_case(run_dir(f"wells_{name}") / f"{name}.gds", name, shapes)
    return wells.check(layout_nets.extract(layout_nets.read(path), name), kind)


def kinds(findings):
    return sorted(f.kind for f in findings)


# --------------------------------------------------------------------------------------------
# The row's profiles: read from tech.ROW, and what the row's cells draw
# --------------------------------------------------------------------------------------------
def test_profiles_are_what_the_row_cells_draw(built, kit):
    """Both side edges of our tap and the kit's tapvpwrvgnd_1 draw the tap profile; the kit's inv_1,
    fill_1, nand2_1 and our inv_2 draw the logic profile."""
    ours = layout_nets.read(built / "kontakt_sc.gds")
    theirs = layout_nets.read(kit["kit_gds"])
    lib = tech.KIT_LIBRARY
    cases = [(ours, "kontakt_sc__tap_1", "tap"), (ours, INV, "logic"),
             (theirs, f"{lib}__tapvpwrvgnd_1", "tap"), (theirs, f"{lib}__inv_1", "logic"),
             (theirs, f"{lib}__fill_1", "logic"), (theirs, f"{lib}__nand2_1", "logic")]
    for layout, name, kind in cases:
        g = wells.geometry_of(layout_nets.extract(layout, name))
        assert g.kind == kind, name                                   # inferred (kind=None)
        want = wells.row_profile(kind)
        for layer in wells.IMPLANTS:
            for side in wells.SIDES:
                assert g.edge(side, layer) == want[layer], (name, layer, side, g.edge(side, layer))
    logic = wells.row_profile("logic")
    assert logic["nsdm"] == ((um(ROW.nsdm_bottom), um(ROW.nsdm_top)),)
    assert logic["psdm"] == ((um(ROW.psdm_bottom), um(ROW.psdm_top)),)


# --------------------------------------------------------------------------------------------
# Cell rules: each fires just past its limit, and its twin at the limit stays clean
# --------------------------------------------------------------------------------------------
def test_no_nwell(run_dir):
    assert kinds(run(run_dir, "no_nwell", logic_cell(nwell=False))) == ["no_nwell"]
    assert run(run_dir, "with_nwell", logic_cell()) == []


def test_nwell_below_row(run_dir):
    low = replace(logic_cell(), "nwell", (-ROW.nwell_over_side, ROW.nwell_bottom - G, W + ROW.nwell_over_side,
                                          ROW.height + ROW.nwell_over_top))
    got = run(run_dir, "nwell_low", low)
    assert kinds(got) == ["nwell_below_row"], [f.line() for f in got]
    assert got[0].y == pytest.approx(ROW.nwell_bottom - G)
    # an nwell below the row beyond the cell's reach (x >= W + over_side) is not the cell's; one grid
    # step inside that reach it is
    edge = round(W + ROW.nwell_over_side, 3)
    clear = logic_cell() + [("nwell", (edge, 0.2, edge + 1.0, 1.0))]
    assert run(run_dir, "nwell_beside", clear) == []
    close = logic_cell() + [("nwell", (edge - G, 0.2, edge + 1.0, 1.0))]
    assert kinds(run(run_dir, "nwell_beside_in", close)) == ["nwell_below_row"]


NWELL_TOP = round(ROW.height + ROW.nwell_over_top, 3)
SIDE = ROW.nwell_over_side


@pytest.mark.parametrize("name, box, zones", [
    ("bottom_raised", (-SIDE, ROW.nwell_bottom + G, W + SIDE, NWELL_TOP), 2),     # at both side zones
    ("top_lowered", (-SIDE, ROW.nwell_bottom, W + SIDE, NWELL_TOP - G), 2),
    ("right_short", (-SIDE, ROW.nwell_bottom, W + SIDE - G, NWELL_TOP), 1),
    ("left_short", (-SIDE + G, ROW.nwell_bottom, W + SIDE, NWELL_TOP), 1),
])
def test_nwell_band_open(run_dir, name, box, zones):
    got = run(run_dir, f"open_{name}", replace(logic_cell(), "nwell", box))
    assert kinds(got) == ["nwell_band_open"] * zones, [f.line() for f in got]
    assert all("side zone" in f.detail for f in got)


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_nwell_inner_notch(run_dir, edge):
    """The nwell band notched over an inner stretch (as the kit's flip-flops raise its bottom) that
    keeps both side zones whole: clean; the notch one grid step into either side zone: found there."""
    depth = 0.05
    keep = [s for s in logic_cell() if s[0] != "nwell"]

    def notched(x1, x2):
        if edge == "bottom":
            return keep + [("nwell", (-SIDE, ROW.nwell_bottom + depth, W + SIDE, NWELL_TOP)),
                           ("nwell", (-SIDE, ROW.nwell_bottom, x1, NWELL_TOP)),
                           ("nwell", (x2, ROW.nwell_bottom, W + SIDE, NWELL_TOP))]
        return keep + [("nwell", (-SIDE, ROW.nwell_bottom, W + SIDE, NWELL_TOP - depth)),
                       ("nwell", (-SIDE, ROW.nwell_bottom, x1, NWELL_TOP)),
                       ("nwell", (x2, ROW.nwell_bottom, W + SIDE, NWELL_TOP))]

    assert run(run_dir, f"notch_{edge}", notched(SIDE, round(W - SIDE, 3))) == []
    left = run(run_dir, f"notch_{edge}_left", notched(SIDE - G, round(W - SIDE, 3)))
    assert kinds(left) == ["nwell_band_open"], [f.line() for f in left]
    assert f"x {SIDE - G:.3f}..{SIDE:.3f}" in left[0].detail
    right = run(run_dir, f"notch_{edge}_right", notched(SIDE, round(W - SIDE + G, 3)))
    assert kinds(right) == ["nwell_band_open"], [f.line() for f in right]
    assert f"x {W - SIDE:.3f}..{W - SIDE + G:.3f}" in right[0].detail


def test_nwell_slit(run_dir):
    """The nwell drawn in two pieces one grid step apart inside the cell (both side zones whole): the
    band does not run through; closed, clean. An island between two pieces, the same."""
    cut = ("nwell", (1.0, ROW.nwell_bottom, 1.0 + G, NWELL_TOP))
    shapes = [s for s in logic_cell() if s[0] != "nwell"]
    left = ("nwell", (-SIDE, ROW.nwell_bottom, 1.0, NWELL_TOP))
    right = ("nwell", (1.0 + G, ROW.nwell_bottom, W + SIDE, NWELL_TOP))
    got = run(run_dir, "slit", shapes + [left, right])
    assert kinds(got) == ["nwell_band_open"] and "runs through" in got[0].detail, [f.line() for f in got]
    assert "x -0.190..1.000, 1.005..1.570" in got[0].detail
    assert run(run_dir, "no_slit", shapes + [left, right, cut]) == []
    island = [("nwell", (-SIDE, ROW.nwell_bottom, 0.3, NWELL_TOP)), ("nwell", (0.6, ROW.nwell_bottom, 0.8, NWELL_TOP)),
              ("nwell", (1.1, ROW.nwell_bottom, W + SIDE, NWELL_TOP))]
    got = run(run_dir, "island", shapes + island)
    assert kinds(got) == ["nwell_band_open"] and "0.600..0.800" in got[0].detail, [f.line() for f in got]


def test_pdiff_outside_nwell(run_dir):
    """p+ diffusion 0.18 um inside the nwell bottom edge passes; one grid step closer it is found."""
    y0 = round(ROW.nwell_bottom + R.nwell_pdiff_enc, 3)
    ok = logic_cell() + [("diff", (1.0, y0, 1.5, y0 + 0.5))]
    assert run(run_dir, "pdiff_ok", ok) == []
    bad = logic_cell() + [("diff", (1.0, y0 - G, 1.5, y0 + 0.5))]
    got = run(run_dir, "pdiff_close", bad)
    assert kinds(got) == ["pdiff_outside_nwell"] and "0.175" in got[0].detail, [f.line() for f in got]
    # n+ diffusion (in nsdm, below the nwell) is not p+ diffusion
    ndiff = logic_cell() + [("diff", (1.0, 0.3, 1.5, 0.8))]
    assert run(run_dir, "ndiff", ndiff) == []


@pytest.mark.parametrize("layer, box, sides, y", [
    ("nsdm", (0, ROW.nsdm_bottom, W, ROW.nsdm_top + G), ["left", "right"], ROW.nsdm_top),     # toward the psdm
    ("psdm", (0, ROW.psdm_bottom - G, W, ROW.psdm_top), ["left", "right"], ROW.psdm_bottom - G),  # toward the nsdm
    ("nsdm", (0, ROW.nsdm_bottom - G, W, ROW.nsdm_top), ["left", "right"], ROW.nsdm_bottom - G),  # past the outer end
    ("psdm", (0, ROW.psdm_bottom, W, ROW.psdm_top + G), ["left", "right"], ROW.psdm_top),
    ("nsdm", (0, ROW.nsdm_bottom, 0.5, ROW.nsdm_top + G), ["left"], ROW.nsdm_top),           # at one edge only
    ("psdm", (0.5, ROW.psdm_bottom - G, W, ROW.psdm_top), ["right"], ROW.psdm_bottom - G),
])
def test_implant_edge_off(run_dir, layer, box, sides, y):
    """An implant crossing a side edge one grid step beyond its band (either end): found there, at
    the excess stretch's bottom."""
    shapes = replace(logic_cell(), layer, box)
    if box[0] > 0 or box[2] < W:          # the rest of the band, drawn to the row
        band = (ROW.nsdm_bottom, ROW.nsdm_top) if layer == "nsdm" else (ROW.psdm_bottom, ROW.psdm_top)
        shapes.append((layer, (box[2], band[0], W, band[1]) if box[0] == 0 else (0, band[0], box[0], band[1])))
    got = run(run_dir, f"edge_{layer}", shapes)
    assert kinds(got) == ["implant_edge_off"] * len(sides), [f.line() for f in got]
    assert sorted(f.detail.split(" edge")[0].split(" at the ")[1] for f in got) == sides
    assert all(f.layer == layer and "beyond its band" in f.detail for f in got)
    assert all(f.y == pytest.approx(y) for f in got), [f.y for f in got]


@pytest.mark.parametrize("layer, box", [
    ("nsdm", (0, ROW.nsdm_bottom, W, ROW.nsdm_top)),                      # the row's own edge
    ("psdm", (0, ROW.psdm_bottom, W, ROW.psdm_top)),
    ("nsdm", (0, ROW.nsdm_bottom, W, ROW.nsdm_top - G)),                  # receding one grid step
    ("psdm", (0, ROW.psdm_bottom + G, W, ROW.psdm_top)),
    ("nsdm", (0, ROW.nsdm_bottom + G, W, ROW.nsdm_top)),
    ("psdm", (0, ROW.psdm_bottom, W, ROW.psdm_top - G)),
    ("psdm", (0, ROW.psdm_bottom, W - G, ROW.psdm_top)),                  # short of the right edge
    ("nsdm", (G, ROW.nsdm_bottom, W, ROW.nsdm_top)),                      # short of the left edge
    ("psdm", (0, 2.53, W, ROW.psdm_top)),                                 # pulled up far (the kit's conb_1)
])
def test_receding_implant_is_not_an_edge_finding(run_dir, layer, box):
    """An implant at the row's edge, or covering less of its band (the neighbour drawn to the row
    fills the step), with no diffusion near: clean."""
    assert run(run_dir, f"recede_{layer}", replace(logic_cell(), layer, box)) == []


@pytest.mark.parametrize("what", ["ndiff", "tap", "pdiff_pulled_up"])
def test_diff_near_receded_implant(run_dir, what):
    """Diffusion (or tap) exactly RULES.implant_diff_enc from a receding stretch of a side edge:
    clean; one grid step closer: found, and only where the implant recedes."""
    enc = R.implant_diff_enc
    top = round(ROW.nsdm_top - G, 3)                       # nsdm top receded one grid step
    if what == "pdiff_pulled_up":                          # psdm from 1.685 at the left edge (kit dfxtp_1)
        base = [s for s in logic_cell() if s[0] != "psdm"] + [("psdm", (0, 1.685, 0.5, ROW.psdm_top)),
                                                               ("psdm", (0.5, ROW.psdm_bottom, W, ROW.psdm_top))]
        y1, y2, key = 1.6, 2.2, "diff"
    else:
        base = replace(logic_cell(), "nsdm", (0, ROW.nsdm_bottom, W, top))
        y1, y2, key = 0.3, round(top - enc + G, 3), what if what == "tap" else "diff"   # 0.120 below it

    def at(x):
        return base + [(key, (x, y1, round(x + 0.4, 3), y2))]

    assert run(run_dir, f"near_{what}_ok", at(enc)) == []
    got = run(run_dir, f"near_{what}_in", at(round(enc - G, 3)))
    assert kinds(got) == ["diff_near_receded_implant"] and got[0].count == 1, [f.line() for f in got]
    assert got[0].layer == ("psdm" if what == "pdiff_pulled_up" else "nsdm") and got[0].x == 0
    assert f"{enc - G:.3f} from the edge" in got[0].detail
    # at the row's own edge (nothing receded) the same diffusion is not this check's business; and
    # one grid step closer in x but exactly implant_diff_enc below the receded stretch: clean
    if what != "pdiff_pulled_up":
        below = base + [(key, (enc - G, y1, enc - G + 0.4, round(top - enc, 3)))]
        assert run(run_dir, f"near_{what}_below", below) == []
        assert run(run_dir, f"near_{what}_row", logic_cell() + [(key, (enc - G, y1, enc - G + 0.4, y2))]) == []
    # at the far (right) side edge, beside the same receded band: found there
    right = run(run_dir, f"near_{what}_right", at(round(W - enc + G - 0.4, 3)))
    if what == "pdiff_pulled_up":
        assert right == []                                 # the right edge draws the row's psdm
    else:
        assert kinds(right) == ["diff_near_receded_implant"] and right[0].x == pytest.approx(W)


def test_implant_band_inside_the_cell_is_not_an_edge(run_dir):
    """An implant notch away from both side edges leaves the profile at the edges as the row's."""
    shapes = [s for s in logic_cell() if s[0] != "psdm"]
    shapes += [("psdm", (0, ROW.psdm_bottom, 0.5, ROW.psdm_top)), ("psdm", (0.5, 1.6, 1.0, ROW.psdm_top)),
               ("psdm", (1.0, ROW.psdm_bottom, W, ROW.psdm_top))]
    assert run(run_dir, "inner_step", shapes) == []


def test_tap_profile_and_kind_inference(run_dir):
    """The tap profile: clean as kind "tap" and when inferred (tap shapes, no gate); wrong for a logic
    cell; a gate in the same cell makes the inferred kind logic."""
    tap = tap_cell()
    assert run(run_dir, "tap_kind", tap, "tap") == []
    assert run(run_dir, "tap_inferred", tap, None) == []
    got = run(run_dir, "tap_as_logic", tap, "logic")
    assert kinds(got) == ["implant_edge_off"] * 4
    gate = tap + [("diff", (0.6, 1.6, 0.9, 2.2)), ("poly", (0.7, 1.47, 0.85, 2.33))]
    assert kinds(run(run_dir, "tap_with_gate", gate, None)) == ["implant_edge_off"] * 4
    assert run(run_dir, "logic_as_tap", logic_cell(), "tap") != []
    # the tap's nsdm over the n tap one grid step into the psdm above it, or into the gap below it:
    # found at both edges; one grid step short (receding): clean
    rest = [s for s in tap if s != ("nsdm", (0, ROW.tap_nsdm_bottom, W, ROW.tap_nsdm_top))]
    for name, box, n in (("up", (0, ROW.tap_nsdm_bottom, W, ROW.tap_nsdm_top + G), 2),
                         ("down", (0, ROW.tap_nsdm_bottom - G, W, ROW.tap_nsdm_top), 2),
                         ("short", (0, ROW.tap_nsdm_bottom, W, ROW.tap_nsdm_top - G), 0)):
        got = run(run_dir, f"tap_moved_{name}", rest + [("nsdm", box)], "tap")
        assert kinds(got) == ["implant_edge_off"] * n, (name, [f.line() for f in got])


def test_two_row_cell(run_dir):
    """A cell two rows tall is judged as two rows stacked (the upper one flipped about VPWR): drawn
    so it is clean; its nwell one grid step into the upper row's p-well half is found."""
    h2 = round(2 * ROW.height, 3)
    top_nsdm = round(h2 - ROW.nsdm_top, 3)
    shapes = [("areaid_sc", (0, 0, W, h2)),
              ("nsdm", (0, ROW.nsdm_bottom, W, ROW.nsdm_top)), ("nsdm", (0, top_nsdm, W, h2 - ROW.nsdm_bottom)),
              ("psdm", (0, ROW.psdm_bottom, W, round(h2 - ROW.psdm_bottom, 3))),
              ("nwell", (-ROW.nwell_over_side, ROW.nwell_bottom, W + ROW.nwell_over_side, round(h2 - ROW.nwell_bottom, 3)))]
    assert run(run_dir, "two_rows", shapes) == []
    high = replace(shapes, "nwell", (-ROW.nwell_over_side, ROW.nwell_bottom, W + ROW.nwell_over_side,
                                     round(h2 - ROW.nwell_bottom + G, 3)))
    assert kinds(run(run_dir, "two_rows_high", high)) == ["nwell_below_row"]


# --------------------------------------------------------------------------------------------
# Our cells and damaged copies of inv_2
# --------------------------------------------------------------------------------------------
def test_our_cells_are_clean(built):
    layout = layout_nets.read(built / "kontakt_sc.gds")
    for name in cells.CELLS:
        nets = layout_nets.extract(layout, name)
        assert not nets.drawn["nwell"].is_empty() and not nets.drawn["nsdm"].is_empty(), name
        for kind in (cells.kind(name), None):          # registry kind, and as inferred for a kit cell
            got = wells.check(nets, kind)
            assert got == [], "\n".join(f.line() for f in got)


@pytest.mark.parametrize("damage", sorted(damage_wells.DAMAGES))
def test_damaged_inv_2(built, run_dir, damage):
    """Each damaged copy of inv_2 (one edge moved one grid step) is caught by its kind, or, for an
    implant edge receding from its band with no diffusion within implant_diff_enc, stays clean;
    the intact cell (every edge at the row's value) is clean."""
    make, kind = damage_wells.DAMAGES[damage]
    path = make(built / f"{INV}.gds", run_dir(f"wells_damage_{damage}"))
    layout = layout_nets.read(path)
    got = wells.check(layout_nets.extract(layout, INV), cells.kind(INV))
    if kind is None:
        assert got == [], [f.line() for f in got]
    else:
        assert got and {f.kind for f in got} == {kind}, [f.line() for f in got]
    intact = layout_nets.read(built / f"{INV}.gds")
    assert wells.check(layout_nets.extract(intact, INV), cells.kind(INV)) == []


# --------------------------------------------------------------------------------------------
# Rows of a placed block
# --------------------------------------------------------------------------------------------
ROW0 = ("kontakt_sc__tap_1", INV, "kontakt_sc__fill_1", "kontakt_sc__decap_4", "kontakt_sc__tiehi_1")
ROW1 = ("kontakt_sc__tielo_1", INV, "kontakt_sc__tap_1", "kontakt_sc__fill_1", "kontakt_sc__decap_4")


def _import(layout: db.Layout, path, name: str) -> str:
    """Copy the top cell of GDS `path` into `layout` as `name`."""
    other = db.Layout()
    other.read(str(path))
    layout.create_cell(name).copy_tree(other.top_cell())
    return name


def block(built, rows=(ROW0, ROW1), extra=None, gap_um=0.0):
    """Two rows of our cells edge to edge: row 0 R0 on y = 0, row 1 MX sharing the VPWR rail. `extra`
    adds GDS files as cells {name: path}; `gap_um` leaves that much room after each row's 2nd cell."""
    layout = db.Layout()
    layout.read(str(built / "kontakt_sc.gds"))
    for name, path in (extra or {}).items():
        _import(layout, path, name)
    top = layout.create_cell("block")
    h = um(ROW.height)
    for r, names in enumerate(rows):
        x = 0
        for i, name in enumerate(names):
            cell = layout.cell(name)
            width = layout_nets.cell_bbox(layout, cell).width()
            t = db.Trans(0, False, x, 0) if r % 2 == 0 else db.Trans(db.Trans.M0, x, (r + 1) * h)
            top.insert(db.CellInstArray(cell.cell_index(), t))
            x += width + (um(gap_um) if i == 1 else 0)
    return layout


def test_block_rows_clean(built):
    layout = block(built)
    placed = wells.placements(layout, layout.cell("block"))
    rows = wells.group_rows(placed)
    assert len(placed) == len(ROW0) + len(ROW1) and len(rows) == 2
    assert wells.check_rows(layout, "block") == []


@pytest.mark.parametrize("row", [0, 1])
def test_block_nwell_raised_in_one_row(built, run_dir, row):
    raised = damage_wells.nwell_bottom_raised(built / f"{INV}.gds", run_dir(f"wells_block_raised_{row}"))
    rows = [list(ROW0), list(ROW1)]
    rows[row][1] = "inv_raised"
    layout = block(built, rows, {"inv_raised": raised})
    got = wells.check_rows(layout, "block")
    assert kinds(got) == ["row_nwell_gap"], [f.line() for f in got]
    h = ROW.height
    edge = ROW.nwell_bottom if row == 0 else 2 * h - ROW.nwell_bottom - G      # the band's lost strip
    assert edge <= got[0].y <= edge + G and "inv_raised" in got[0].detail
    assert f"y {edge:.3f}..{edge + G:.3f}" in got[0].detail


def test_block_gap_between_cells(built):
    """Room between two cells: 2 x nwell_over_side is still covered by the cells' own overhang;
    one grid step more is a gap in each row."""
    assert wells.check_rows(block(built, gap_um=2 * ROW.nwell_over_side), "block") == []
    got = wells.check_rows(block(built, gap_um=2 * ROW.nwell_over_side + G), "block")
    assert kinds(got) == ["row_nwell_gap"] * 2 and all("no cell placed" in f.detail for f in got)


def test_block_implant_mismatch(built, run_dir, kit):
    """Our inverter's nsdm pushed one grid step toward the psdm: found at both its joints, naming it."""
    moved = damage_wells.nsdm_top_raised(built / f"{INV}.gds", run_dir("wells_block_nsdm"))
    layout = block(built, [ROW0, (ROW1[0], "inv_nsdm") + ROW1[2:]], {"inv_nsdm": moved})
    got = wells.check_rows(layout, "block")
    assert kinds(got) == ["row_implant_mismatch"] * 2 and {f.layer for f in got} == {"nsdm"}, \
        [f.line() for f in got]
    assert {f.node for f in got} == {"inv_nsdm"}
    # receding one grid step (nsdm top down), nothing near the joints: clean
    low = damage_wells.nsdm_top_lowered(built / f"{INV}.gds", run_dir("wells_block_nsdm_low"))
    assert wells.check_rows(block(built, [ROW0, (ROW1[0], "inv_low") + ROW1[2:]], {"inv_low": low}), "block") == []


def _kit_cell(kit, run_dir, name: str):
    kit_layout = db.Layout()
    kit_layout.read(str(kit["kit_gds"]))
    path = run_dir(f"wells_block_{name}") / f"{name}.gds"
    kit_layout.cell(f"{tech.KIT_LIBRARY}__{name}").write(str(path))
    return path


def test_block_kit_dff_beside_our_cells(built, run_dir, kit):
    """The kit's dfxtp_1 draws its psdm from 1.685 at its left edge (receding, nothing near): beside
    our inverter, clean. Our inverter's psdm pushed one grid step toward the nsdm beside it: found,
    naming our master only."""
    dff = _kit_cell(kit, run_dir, "dfxtp_1")
    assert wells.check_rows(block(built, [(INV, "dff"), ROW1], {"dff": dff}), "block") == []
    low = damage_wells.psdm_bottom_lowered(built / f"{INV}.gds", run_dir("wells_block_psdm_low"))
    layout = block(built, [("inv_psdm", "dff"), ROW1], {"dff": dff, "inv_psdm": low})
    got = wells.check_rows(layout, "block")
    assert kinds(got) == ["row_implant_mismatch"] and got[0].layer == "psdm", [f.line() for f in got]
    assert got[0].node == "inv_psdm" and got[0].x == pytest.approx(1.38)
    assert got[0].y == pytest.approx(ROW.psdm_bottom - G)


@pytest.mark.parametrize("own", [False, True])
def test_block_diff_at_a_receding_joint(built, run_dir, own):
    """At a joint where one side's psdm recedes (from 1.5 at its edge), a p diffusion of either cell
    exactly implant_diff_enc from the joint: clean; one grid step closer: found, naming the master
    whose diffusion it is (the cell beside the receding one, or the receding cell itself)."""
    enc = R.implant_diff_enc
    recede = [s for s in logic_cell() if s[0] != "psdm"] + [("psdm", (0, ROW.psdm_bottom, W - 0.5, ROW.psdm_top)),
                                                             ("psdm", (W - 0.5, 1.5, W, ROW.psdm_top))]
    y1, y2 = 1.49, 2.2

    def layout_for(d):
        if own:          # the receding cell's own diffusion, d from its right edge
            x = [("diff", (round(W - d - 0.3, 3), y1, round(W - d, 3), y2))]
            shapes = {"rcd": recede + x, "nbr": logic_cell()}
        else:            # the neighbour's diffusion, d from its left edge
            shapes = {"rcd": recede, "nbr": logic_cell() + [("diff", (d, y1, round(d + 0.3, 3), y2))]}
        extra = {n: write_case(run_dir(f"wells_joint_{n}_{own}_{d}") / f"{n}.gds", n, sh) for n, sh in shapes.items()}
        return block(built, [(INV, "rcd", "nbr"), ROW1], extra)

    assert wells.check_rows(layout_for(enc), "block") == []
    got = wells.check_rows(layout_for(round(enc - G, 3)), "block")
    assert kinds(got) == ["row_implant_mismatch"] and got[0].layer == "psdm", [f.line() for f in got]
    assert got[0].node == ("rcd" if own else "nbr") and "recedes over [1.355, 1.500]" in got[0].detail


# --------------------------------------------------------------------------------------------
# The kit, as a report
# --------------------------------------------------------------------------------------------
def test_kit_report(kit):
    layout = layout_nets.read(kit["kit_gds"])
    names = layout_nets.standard_cells(layout)
    nets = [layout_nets.extract(layout, n) for n in names]
    findings = [f for n in nets for f in wells.check(n)]
    assert len(names) > 400
    assert all(f.kind in wells.KINDS and layout.cell(f.cell) is not None for f in findings)
    fired = {f.kind for f in findings}
    assert fired <= set(wells.KIT_VERDICT), fired - set(wells.KIT_VERDICT)   # every kind judged
    taps = [n.cell for n in nets if wells.geometry_of(n).kind == "tap"]
    assert f"{tech.KIT_LIBRARY}__tapvpwrvgnd_1" in taps
