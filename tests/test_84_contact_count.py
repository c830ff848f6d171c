"""Redundant-contact count (kontaktlint.checks.contact_count): it finds a lone contact where two fit,
stays quiet where only one fits, passes our cells, and covers the whole kit."""
from __future__ import annotations

import subprocess
import sys

import klayout.db as db
import pytest

import cells
from kontaktlint import layout_nets, tech
from kontaktlint.checks import contact_count

REPO_CELLS = tuple(cells.CELLS)
R = tech.RULES
um = tech.um


def write_case(path, name, shapes, labels=()):
    """A one-cell GDS: shapes = [(layer key, (x1, y1, x2, y2) in um)], labels = [(key, text, x, y)]."""
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell(name)
    for key, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*tech.LAYERS[key])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    for key, text, x, y in labels:
        cell.shapes(layout.layer(*tech.LAYERS[key])).insert(db.Text(text, um(x), um(y)))
    layout.write(str(path))
    return path


def findings_of(path, name):
    layout = layout_nets.read(path)
    return contact_count.check(layout_nets.extract(layout, name))


def licon(x, y):
    """A licon with its lower left corner at (x, y)."""
    return ("licon", (x, y, x + R.licon_size, y + R.licon_size))


def diff_case(width, contacts):
    """Diff `width` x 0.25 um under a wide li1, labelled Y, with licons at the given lower-left x."""
    height = R.licon_size + 2 * R.diff_licon_enc          # 0.25: only the 0.04 enclosure fits in y
    shapes = [("diff", (0, 0, width, height)), ("li1", (-0.5, -0.5, width + 0.5, height + 0.5))]
    shapes += [licon(x, R.diff_licon_enc) for x in contacts]
    return shapes, [("li1_label", "Y", width / 2, height / 2)]


def test_one_licon_where_two_fit_is_found(run_dir):
    out = run_dir("cc_diff_one")
    two_wide = 2 * R.licon_size + R.licon_space + 2 * R.diff_licon_enc_dir     # exactly two in x: 0.63
    shapes, labels = diff_case(two_wide, [R.diff_licon_enc_dir])
    got = findings_of(write_case(out / "one.gds", "one", shapes, labels), "one")
    assert [(f.kind, f.node, f.count) for f in got] == [("single_licon_diff", "Y", 1)], got


def test_two_licons_give_no_finding(run_dir):
    out = run_dir("cc_diff_two")
    two_wide = 2 * R.licon_size + R.licon_space + 2 * R.diff_licon_enc_dir
    x0 = R.diff_licon_enc_dir
    shapes, labels = diff_case(two_wide, [x0, x0 + R.licon_size + R.licon_space])
    assert findings_of(write_case(out / "two.gds", "two", shapes, labels), "two") == []


def test_one_licon_where_only_one_fits_gives_no_finding(run_dir):
    out = run_dir("cc_diff_narrow")
    # one grid step narrower than two contacts need: the check must judge the fit exactly
    narrow = 2 * R.licon_size + R.licon_space + 2 * R.diff_licon_enc_dir - tech.GRID_UM
    shapes, labels = diff_case(narrow, [R.diff_licon_enc_dir])
    assert findings_of(write_case(out / "narrow.gds", "narrow", shapes, labels), "narrow") == []


def test_gate_splits_diff_into_landing_shapes(run_dir):
    """A gate across a wide diff: each source/drain piece holds one licon where two fit -> two findings."""
    out = run_dir("cc_gate")
    piece = 2 * R.licon_size + R.licon_space + R.diff_licon_enc_dir + R.licon_gate_space
    gate_x = piece
    width = 2 * piece + R.poly_width
    h = R.licon_size + 2 * R.diff_licon_enc
    shapes = [("diff", (0, 0, width, h)),
              ("poly", (gate_x, -R.poly_endcap, gate_x + R.poly_width, h + R.poly_endcap)),
              ("li1", (-0.5, -0.5, gate_x - R.licon_gate_space, h + 0.5)),
              ("li1", (gate_x + R.poly_width + R.licon_gate_space, -0.5, width + 0.5, h + 0.5)),
              licon(R.diff_licon_enc_dir, R.diff_licon_enc),
              licon(width - R.diff_licon_enc_dir - R.licon_size, R.diff_licon_enc)]
    got = findings_of(write_case(out / "gate.gds", "gate", shapes), "gate")
    assert sorted(f.kind for f in got) == ["single_licon_diff", "single_licon_diff"], got
    assert len({f.node for f in got}) == 2


def test_one_mcon_where_two_fit_is_found(run_dir):
    out = run_dir("cc_mcon")
    length = 2 * R.mcon_size + R.mcon_space                # li1 exactly two mcons long
    shapes = [("li1", (0, 0, length, R.mcon_size)),
              ("met1", (-0.2, -0.2, length + 0.2, R.mcon_size + 0.2)),
              ("mcon", (0, 0, R.mcon_size, R.mcon_size))]
    got = findings_of(write_case(out / "mcon.gds", "mcon", shapes), "mcon")
    assert [(f.kind, f.layer) for f in got] == [("single_mcon_li1", "li1")], got
    shapes[0] = ("li1", (0, 0, length - tech.GRID_UM, R.mcon_size))
    assert findings_of(write_case(out / "mcon_short.gds", "mcon", shapes), "mcon") == []


def test_our_cells_have_no_findings(built):
    layout = layout_nets.read(built / "kontakt_sc.gds")
    for name in REPO_CELLS:
        nets = layout_nets.extract(layout, name)
        landing = any(not n.shapes[k].is_empty() for n in nets.nodes for k in ("sd", "tap", "poly")
                      if k in n.shapes)
        contacts = any(n.shapes.get("licon") for n in nets.nodes)
        # a cell with diffusion, tap or poly has contacts to count (no empty pass); a filler has none
        assert contacts == landing, f"{name}: {'no contacts found at all' if landing else 'contacts but nothing under them'}"
        got = contact_count.check(nets)
        assert got == [], "\n".join(f.line() for f in got)


def test_cli_exit_code(built, run_dir):
    """The normal CLI exits 0 on our clean cells and nonzero on a cell with a finding."""
    out = run_dir("cc_cli")
    ok = subprocess.run([sys.executable, "-m", "kontaktlint", "--gds", str(built / "kontakt_sc.gds"), "--no-xor"],
                        capture_output=True, text=True)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    shapes, labels = diff_case(1.0, [R.diff_licon_enc_dir])
    bad = write_case(out / "bad.gds", "bad", shapes, labels)
    res = subprocess.run([sys.executable, "-m", "kontaktlint", "--gds", str(bad), "--cells", "bad", "--no-xor"],
                         capture_output=True, text=True)
    assert res.returncode != 0 and "single_licon_diff" in res.stdout, res.stdout + res.stderr


def test_kit_run_covers_every_cell(kit, kit_cells):
    layout = layout_nets.read(kit["kit_gds"])
    checked, findings = contact_count.check_layout(layout)
    assert checked == kit_cells > 400
    # the kit is reported, not required clean; every finding names a real cell and a single contact
    assert all(f.count == 1 and layout.cell(f.cell) is not None for f in findings)


def test_poly_and_tap_landings(run_dir):
    """Poly: one licon where two fit is found, but not when a diff 0.18 um from the second spot
    (licon.14 asks 0.19) takes the room. Tap: one licon where two fit is found."""
    out = run_dir("cc_poly_tap")
    w = 2 * R.licon_size + R.licon_space + 2 * R.poly_licon_enc_dir       # 0.67
    h = R.licon_size + 2 * R.poly_licon_enc                               # 0.27
    base = [("poly", (0, 0, w, h)), ("li1", (-0.5, -0.5, w + 0.5, h + 0.5)),
            licon(R.poly_licon_enc_dir, R.poly_licon_enc)]
    got = findings_of(write_case(out / "poly.gds", "poly", base), "poly")
    assert [f.kind for f in got] == ["single_licon_poly"], got
    gap = R.polycont_diff_space - R.poly_licon_enc_dir - tech.GRID_UM     # 0.105: diff 0.185 from the spot
    near_diff = base + [("diff", (w + gap, 0, w + gap + 0.5, h))]
    assert findings_of(write_case(out / "poly_diff.gds", "poly", near_diff), "poly") == []

    tw = 2 * R.licon_size + R.licon_space + 2 * R.tap_licon_enc_dir        # 0.75
    th = R.licon_size + 2 * R.diff_licon_enc
    tap = [("tap", (0, 0, tw, th)), ("li1", (-0.5, -0.5, tw + 0.5, th + 0.5)),
           licon(R.tap_licon_enc_dir, R.diff_licon_enc)]
    got = findings_of(write_case(out / "tap.gds", "tap", tap), "tap")
    assert [f.kind for f in got] == ["single_licon_tap"], got
    tap[0] = ("tap", (0, 0, tw - tech.GRID_UM, th))
    assert findings_of(write_case(out / "tap_short.gds", "tap", tap), "tap") == []


def rail_case(width_sites, mcon_tracks, li1=True, off_track=()):
    """A cell `width_sites` wide: met1 rails (VGND, VPWR) with li1 under them edge to edge and mcons on
    the VGND rail's site tracks listed in `mcon_tracks` (and at x = off_track), VPWR's full."""
    w = round(width_sites * tech.ROW.site_width, 3)
    half_m, half_l, half_c = tech.ROW.rail_width / 2, tech.ROW.li_rail_width / 2, R.mcon_size / 2
    h = tech.ROW.height
    shapes = [("areaid_sc", (0, 0, w, h)), ("met1", (0, -half_m, w, half_m)), ("met1", (0, h - half_m, w, h + half_m))]
    if li1:
        shapes += [("li1", (0, -half_l, w, half_l)), ("li1", (0, h - half_l, w, h + half_l))]
    for i in range(width_sites):
        x = tech.track_x(i)
        shapes.append(("mcon", (x - half_c, h - half_c, x + half_c, h + half_c)))
        if i in mcon_tracks:
            shapes.append(("mcon", (x - half_c, -half_c, x + half_c, half_c)))
    for x in off_track:
        shapes.append(("mcon", (x - half_c, -half_c, x + half_c, half_c)))
    return shapes, [("met1_label", "VGND", 0.23, 0.0), ("met1_label", "VPWR", 0.23, h)]


def test_rail_mcons_one_a_site_on_its_track():
    """How many fit: one a site (tech.rail_mcon_tracks), for every width a cell may have."""
    for sites in range(1, 17):
        w = round(sites * tech.ROW.site_width, 3)
        assert tech.rail_mcons_fit(w) == sites
        assert tech.rail_mcon_tracks(w) == [tech.track_x(i) for i in range(sites)]


@pytest.mark.parametrize("sites", [1, 3, 4])
def test_rail_row_full_passes_one_short_fails(run_dir, sites):
    out = run_dir(f"cc_rail_{sites}")
    shapes, labels = rail_case(sites, range(sites))
    assert findings_of(write_case(out / "full.gds", "full", shapes, labels), "full") == []
    shapes, labels = rail_case(sites, range(1, sites))
    got = findings_of(write_case(out / "short.gds", "short", shapes, labels), "short")
    assert [(f.kind, f.node, f.count) for f in got] == [("rail_mcon_missing", "VGND", sites - 1)], got
    assert got[0].detail == f"{sites - 1} of the {sites} rail mcons that fit"


def test_rail_without_li1_has_no_row(run_dir):
    """A met1-only rail (a filler's) holds no mcon and is not judged."""
    out = run_dir("cc_rail_no_li1")
    shapes, labels = rail_case(2, [], li1=False)
    shapes = [s for s in shapes if s[0] != "mcon"]
    assert findings_of(write_case(out / "bare.gds", "bare", shapes, labels), "bare") == []


def test_rail_mcon_one_grid_step_off_its_track(run_dir):
    """An mcon one grid step off the site track: rail_mcon_off_track (and its track counts as empty)."""
    out = run_dir("cc_rail_off")
    shapes, labels = rail_case(2, [1], off_track=[tech.track_x(0) + tech.GRID_UM])
    got = findings_of(write_case(out / "off.gds", "off", shapes, labels), "off")
    assert sorted(f.kind for f in got) == ["rail_mcon_missing", "rail_mcon_off_track"], got


@pytest.mark.parametrize("rail", ["VPWR", "VGND"])
def test_damaged_copy_one_rail_mcon_removed(built, run_dir, rail):
    from tests.cases import damage
    out = run_dir(f"cc_rail_damage_{rail}")
    for cell in ("kontakt_sc__inv_2", "kontakt_sc__decap_4"):
        bad = damage.one_rail_mcon_removed(built / f"{cell}.gds", out, rail)
        got = contact_count.check(layout_nets.extract(layout_nets.read(bad), cell))
        assert [(f.kind, f.node) for f in got] == [("rail_mcon_missing", rail)], got
