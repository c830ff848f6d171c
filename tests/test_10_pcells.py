"""Level 1: PCells (contact arrays, FET, tap, rail) and the row facts of the built cells."""
from pathlib import Path

import klayout.db as db
import pytest

from cells import CELLS, module
from cells.build import build_all, build_cell
from kontaktlint.tech import LAYERS, ROW, RULES, track_x, track_y, yield_space
from pcells.geometry import Box, cut_array, fet_geometry, tap_geometry
from pcells.library import place


def _spacing_ok(cuts, space):
    for a in cuts:
        for b in cuts:
            if a is b:
                continue
            dx = max(b.x0 - a.x1, a.x0 - b.x1)
            dy = max(b.y0 - a.y1, a.y0 - b.y1)
            if dx < space - 1e-9 and dy < space - 1e-9:
                return False
    return True


def test_licon_array_fills_at_yield_spacing():
    region = Box(0, 0, 0.6, 0.985)
    cuts = cut_array(region, RULES.licon_size, yield_space(RULES.licon_space), 0.04, 0.06)
    assert len(cuts) == 2 * 3       # 2 columns in 0.6 um, 3 rows in 0.985 um
    assert _spacing_ok(cuts, yield_space(RULES.licon_space))
    for c in cuts:
        assert c.width == RULES.licon_size and c.height == RULES.licon_size
        assert c.x0 >= 0.04 - 1e-9 and c.y0 >= 0.06 - 1e-9 and c.x1 <= 0.56 + 1e-9 and c.y1 <= 0.925 + 1e-9


def test_cut_array_too_small_gives_none():
    assert cut_array(Box(0, 0, 0.2, 0.2), 0.17, 0.175, 0.04, 0.06) == []


@pytest.mark.parametrize("w,fingers,rows", [(0.64, 2, 2), (0.985, 2, 3), (0.42, 1, 1), (1.0, 4, 3)])
def test_fet_geometry(w, fingers, rows):
    g = fet_geometry(w, 0.15, fingers)
    assert len(g.gates) == fingers and len(g.sd_regions) == fingers + 1
    for cuts, region in zip(g.licons, g.sd_regions):
        assert len(cuts) == rows
        assert _spacing_ok(cuts, yield_space(RULES.licon_space))
        for c in cuts:
            assert c.y0 >= RULES.diff_licon_enc_dir - 1e-9 and w - c.y1 >= RULES.diff_licon_enc_dir - 1e-9
    for gate in g.gates:   # licon to gate at the yield spacing, end caps past the diffusion
        assert gate.y0 <= -RULES.poly_endcap and gate.y1 >= w + RULES.poly_endcap
        for cuts in g.licons:
            for c in cuts:
                assert c.x1 <= gate.x0 - yield_space(RULES.licon_gate_space) + 1e-9 or \
                    c.x0 >= gate.x1 + yield_space(RULES.licon_gate_space) - 1e-9
    assert g.gates[0].x0 - g.diff.x0 >= RULES.diff_past_gate - 1e-9


def test_fet_geometry_rejects_bad_input():
    with pytest.raises(ValueError):
        fet_geometry(0.1, 0.15, 2)
    with pytest.raises(ValueError):
        fet_geometry(0.64, 0.15, 0)


@pytest.mark.parametrize("gate_space,end_enc,ok", [
    (None, None, True),                                              # the yield spacings
    (RULES.licon_gate_space, RULES.diff_licon_enc, True),            # at the rule (a tight frame)
    (RULES.licon_gate_space - 0.005, RULES.diff_licon_enc, False),   # one grid step under it
    (RULES.licon_gate_space, RULES.diff_licon_enc - 0.005, False),
    (RULES.licon_gate_space + 0.0025, RULES.diff_licon_enc, False),  # off the grid
])
def test_fet_geometry_tight_frame(gate_space, end_enc, ok):
    if not ok:
        with pytest.raises(ValueError):
            fet_geometry(0.64, 0.15, 2, gate_space=gate_space, end_enc=end_enc)
        return
    g = fet_geometry(0.64, 0.15, 2, gate_space=gate_space, end_enc=end_enc)
    want_gs = yield_space(RULES.licon_gate_space) if gate_space is None else gate_space
    want_ee = yield_space(RULES.diff_licon_enc) if end_enc is None else end_enc
    assert round(g.gates[0].x0 - g.sd_regions[0].x1, 3) == want_gs
    assert round(g.sd_regions[0].x0 - g.diff.x0, 3) == want_ee
    assert g.gates[0].x0 - g.diff.x0 >= RULES.diff_past_gate - 1e-9
    assert fet_geometry(0.64, 0.15, 2) == fet_geometry(0.64, 0.15, 2, gate_space=None, end_enc=None)


def test_moscap_geometry():
    """The decap's MOS capacitor: two pad licons at the yield spacing, the neck overlapping the gate."""
    from pcells.geometry import moscap_geometry
    g = moscap_geometry(0.64, 1.01, 0.8, 1.485, yield_space(RULES.polycont_diff_space), True)
    assert len(g.pad_licons) == 2 and _spacing_ok(list(g.pad_licons), yield_space(RULES.licon_space))
    assert min(c.y0 for c in g.pad_licons) - 0.64 == pytest.approx(yield_space(RULES.polycont_diff_space))
    gate = g.fet.gates[0]
    assert g.neck.x0 >= gate.x0 and g.neck.x1 <= gate.x1 and g.neck.width >= RULES.poly_width
    with pytest.raises(ValueError):                  # a pad that holds one licon only
        moscap_geometry(0.64, 1.01, 0.8, 1.2, 0.195, True)


def test_tap_geometry_licon_enclosure():
    g = tap_geometry(0.18, 0.875)
    assert len(g.licons) == 2
    for c in g.licons:
        assert c.y0 - g.tap.y0 >= RULES.tap_licon_enc_dir - 1e-9 and g.tap.y1 - c.y1 >= RULES.tap_licon_enc_dir - 1e-9


def test_pcells_place_through_the_library():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    place(top, "fet", {"w": 0.64, "l": 0.15, "fingers": 2}, 0, 0)
    place(top, "rail", {"sites": 3}, 0, 0)
    place(top, "well_tap", {"width": 0.18, "length": 0.875}, 2, 0)
    place(top, "licon_array", {"width": 0.6, "height": 0.985}, 3, 0)      # 2 x 3
    place(top, "mcon_array", {"width": 1.0, "height": 0.17}, 0, 2)        # 3 at 0.19 + 0.005
    licons = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["licon"]))).count()
    mcons = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["mcon"]))).count()
    assert licons == 3 * 2 + 2 + 6 and mcons == 3 + 3


# ---------------------------------------------------------------- the built cells' row facts
def _region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[name])))


def _dbox(region):
    return region.bbox().to_dtype(0.001)


@pytest.fixture(scope="module", params=list(CELLS))
def cell(request):
    layout = build_cell(request.param)
    request.node.layout = layout        # keep the layout alive with the cell
    yield layout.top_cell()


def test_row_geometry(cell):
    area = _dbox(_region(cell, "areaid_sc"))
    assert area.bottom == 0 and area.top == ROW.height and area.left == 0
    sites = area.width() / ROW.site_width
    assert abs(sites - round(sites)) < 1e-9
    assert _dbox(_region(cell, "prboundary")) == area
    met1 = _region(cell, "met1")
    for y in (0.0, ROW.height):
        rail = db.DBox(0, y - ROW.rail_width / 2, area.width(), y + ROW.rail_width / 2)
        assert (db.Region(rail.to_itype(0.001)) - met1).is_empty(), f"met1 rail at y={y}"
    nwell = _dbox(_region(cell, "nwell"))
    assert (nwell.bottom, nwell.top) == (ROW.nwell_bottom, ROW.height + ROW.nwell_over_top)
    assert nwell.left == -ROW.nwell_over_side and round(nwell.right, 3) == round(area.width() + ROW.nwell_over_side, 3)


def test_li1_pins_on_track_grid(cell):
    layout = cell.layout()
    labels = [s.text for s in cell.shapes(layout.layer(*LAYERS["li1_label"])).each() if s.is_text()]
    grid_x = {track_x(i) for i in range(16)}
    grid_y = {track_y(j) for j in range(8)}
    li1 = _region(cell, "li1")
    for t in labels:
        x, y = round(t.x * 0.001, 3), round(t.y * 0.001, 3)
        assert x in grid_x and y in grid_y, f"{t.string} at ({x}, {y})"
        assert li1.interacting(db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))).count() == 1
    pins = _region(cell, "li1_pin")
    for p in pins.each():
        c = p.bbox().center()
        assert (round(c.x * 0.001, 3), round(c.y * 0.001, 3)) in {(round(t.x * 0.001, 3), round(t.y * 0.001, 3)) for t in labels}


def test_yield_style_contacts_inv_2():
    layout = build_cell("kontakt_sc__inv_2")
    cell = layout.top_cell()
    poly_licons = _region(cell, "licon") & _region(cell, "poly")
    diff_licons = _region(cell, "licon") & _region(cell, "diff")
    assert poly_licons.count() == 2                       # A
    assert diff_licons.count() == 3 * 2 + 3 * 3           # n columns x 2, p columns x 3


def test_build_is_deterministic(tmp_path):
    a = build_all(tmp_path / "a")
    b = build_all(tmp_path / "b")
    for name in a:
        assert Path(a[name]).read_bytes() == Path(b[name]).read_bytes(), name
