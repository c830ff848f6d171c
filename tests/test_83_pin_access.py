"""Pin access (kontaktlint.checks.pin_access): a signal pin reachable on fewer than two track points
is found, one grid step more room passes; our cells are clean; the damaged inv_2 is caught; the kit
is covered and every kind that fires on it has a verdict."""
from __future__ import annotations

import klayout.db as db
import pytest

import cells
from kontaktlint import layout_nets, tech
from kontaktlint.checks import pin_access
from tests.cases import damage_pin_access

REPO_CELLS = tuple(cells.CELLS)
INV = "kontakt_sc__inv_2"
R = tech.RULES
ROW = tech.ROW
G = tech.GRID_UM
um = tech.um

WIDTH = 2 * ROW.site_width                      # a two-site cell: x tracks 0.23 and 0.69
X0 = tech.track_x(0)                            # 0.23
Y1, Y2 = tech.track_y(1), tech.track_y(2)       # 0.51, 0.85
HM = R.mcon_size / 2                            # 0.085
HV = R.via_size / 2                             # 0.075


def write_case(path, name, shapes, labels=()):
    """A one-cell GDS with the unithd box (areaid.sc) and both met1 rails (labelled VGND, VPWR),
    plus shapes = [(layer key, (x1, y1, x2, y2) in um)] and labels = [(key, text, x, y)]."""
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell(name)
    half_rail = ROW.rail_width / 2
    base = [("areaid_sc", (0, 0, WIDTH, ROW.height)),
            ("met1", (0, -half_rail, WIDTH, half_rail)),
            ("met1", (0, ROW.height - half_rail, WIDTH, ROW.height + half_rail))]
    for key, (x1, y1, x2, y2) in base + list(shapes):
        cell.shapes(layout.layer(*tech.LAYERS[key])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    rails = [("met1_label", "VGND", X0, 0.0), ("met1_label", "VPWR", X0, ROW.height)]
    for key, text, x, y in rails + list(labels):
        cell.shapes(layout.layer(*tech.LAYERS[key])).insert(db.Text(text, um(x), um(y)))
    layout.write(str(path))
    return path


def nets_of(path, name):
    return layout_nets.extract(layout_nets.read(path), name)


def summary(findings):
    return [(f.kind, f.node, f.layer, f.count) for f in findings]


def li1_strip(top=Y2 + HM):
    """An li1 strip exactly one mcon wide on track x = 0.23, from the mcon at y = 0.51 up to `top`
    (default: just holding the mcon at y = 0.85), labelled A."""
    return [("li1", (X0 - HM, Y1 - HM, X0 + HM, top))], [("li1_label", "A", X0, Y1)]


# --------------------------------------------------------------------------------------------
# li1 pin: two points pass, one grid step shorter leaves one
# --------------------------------------------------------------------------------------------
def test_li1_strip_with_two_points_passes(run_dir):
    out = run_dir("pa_li1_two")
    shapes, labels = li1_strip()
    nets = nets_of(write_case(out / "two.gds", "two", shapes, labels), "two")
    # (0.23, 0.51): the pad fits only long in x (0.395..0.625 in y, 0.155 from VGND's met1 at 0.24;
    # long in y it would come to 0.365, 0.125 away): either orientation may be used
    assert pin_access.access_points(nets) == {"A": [(X0, Y1), (X0, Y2)]}
    assert pin_access.check(nets) == []


def test_li1_strip_one_step_shorter_fails(run_dir):
    out = run_dir("pa_li1_short")
    shapes, labels = li1_strip(top=Y2 + HM - G)
    nets = nets_of(write_case(out / "short.gds", "short", shapes, labels), "short")
    assert pin_access.access_points(nets) == {"A": [(X0, Y1)]}
    got = pin_access.check(nets)
    assert summary(got) == [("pin_access_short", "A", "li1", 1)], got
    assert "(0.230, 0.510)" in got[0].detail


# --------------------------------------------------------------------------------------------
# met1 pin: the same with a via
# --------------------------------------------------------------------------------------------
def met1_strip(top=Y2 + HV):
    return [("met1", (X0 - HV, Y1 - HV, X0 + HV, top))], [("met1_label", "A", X0, Y1)]


def test_met1_strip_with_two_points_passes(run_dir):
    out = run_dir("pa_met1_two")
    shapes, labels = met1_strip()
    nets = nets_of(write_case(out / "two.gds", "two", shapes, labels), "two")
    # at y = 0.51 the via pad short in y reaches down to 0.51 - 0.075 - 0.055 = 0.38: exactly 0.14
    # from VGND's met1 (0.24), which is allowed; long in y (0.35) it would not be
    assert pin_access.access_points(nets) == {"A": [(X0, Y1), (X0, Y2)]}
    assert pin_access.check(nets) == []


def test_met1_strip_one_step_shorter_fails(run_dir):
    out = run_dir("pa_met1_short")
    shapes, labels = met1_strip(top=Y2 + HV - G)
    nets = nets_of(write_case(out / "short.gds", "short", shapes, labels), "short")
    got = pin_access.check(nets)
    assert summary(got) == [("pin_access_short", "A", "met1", 1)], got
    assert pin_access.access_points(nets) == {"A": [(X0, Y1)]}


@pytest.mark.parametrize("step, reachable", [(0, 2), (-1, 1)])
def test_other_met1_beside_a_via(run_dir, step, reachable):
    """A met1 pin: another net's met1 0.14 right of the via pad at (0.23, 0.85) (pad long in y,
    right edge 0.23 + 0.075 + 0.055 = 0.36) passes; one grid step nearer, both pad orientations are
    too close and the point is lost."""
    out = run_dir(f"pa_via_block_{step}")
    left = X0 + HV + R.met1_via_enc + R.met1_space + step * G         # 0.50 (passes), 0.495 (fails)
    shapes, labels = met1_strip()
    shapes.append(("met1", (left, 0.8, left + 0.3, 1.2)))
    nets = nets_of(write_case(out / "v.gds", "v", shapes, labels), "v")
    assert len(pin_access.access_points(nets)["A"]) == reachable
    got = pin_access.check(nets)
    if reachable >= pin_access.MIN_ACCESS_POINTS:
        assert got == []
    else:
        assert summary(got) == [("pin_access_short", "A", "met1", 1)], got
        assert pin_access.access_points(nets)["A"] == [(X0, Y1)]


# --------------------------------------------------------------------------------------------
# another net's met1 and mcon next to a point
# --------------------------------------------------------------------------------------------
def pad_top(y):
    """Top of the met1 pad of the via the router stacks on an li1 pin's mcon at y, short side up
    (0.055 enclosure): it reaches past the mcon's own pad (0.03), so it is the pad that binds."""
    assert R.via_size / 2 + R.met1_via_enc > HM + R.met1_mcon_enc
    return y + HV + R.met1_via_enc


@pytest.mark.parametrize("step, reachable", [(0, 2), (-1, 1)])
def test_other_met1_above_a_point(run_dir, step, reachable):
    """Another net's met1 0.14 above the via pad on the mcon at y = 0.85 passes; one grid step nearer,
    the point is lost (the mcon's own pad, 0.015 lower, would still fit: the way up to met2 is
    what is lost)."""
    out = run_dir(f"pa_block_{step}")
    bottom = pad_top(Y2) + R.met1_space + step * G           # 1.120 (passes), 1.115 (fails)
    shapes, labels = li1_strip()
    shapes.append(("met1", (0.05, bottom, 0.8, bottom + 0.3)))
    nets = nets_of(write_case(out / "b.gds", "b", shapes, labels), "b")
    assert len(pin_access.access_points(nets)["A"]) == reachable
    got = pin_access.check(nets)
    if reachable >= pin_access.MIN_ACCESS_POINTS:
        assert got == []
    else:
        assert summary(got) == [("pin_access_short", "A", "li1", 1)], got
        assert pin_access.access_points(nets)["A"] == [(X0, Y1)]


@pytest.mark.parametrize("step, reachable", [(0, 2), (-1, 1)])
def test_other_met1_off_a_pad_corner_is_measured_euclidean(run_dir, step, reachable):
    """Another net's met1 off the upper right corner of the via pads at (0.23, 0.85). Pad long in y:
    corner (0.36, 1.01); long in x: (0.39, 0.98). The met1's corner at (0.475, 1.095) is
    (0.115, 0.085) from the first and (0.085, 0.115) from the second: sqrt(0.02045) = 0.143 >= 0.14,
    clear (a square-cornered test, 0.115 < 0.14, would wrongly block it). One grid step nearer in x
    and y, (0.11, 0.08) and (0.08, 0.11): 0.136 < 0.14 for both pads, blocked."""
    out = run_dir(f"pa_corner_{step}")
    long_y = (X0 + HV + R.met1_via_enc, Y2 + HV + R.met1_via_enc_dir)        # (0.36, 1.01)
    x = round(long_y[0] + 0.115 + step * G, 3)
    y = round(long_y[1] + 0.085 + step * G, 3)
    shapes, labels = li1_strip()
    shapes.append(("met1", (x, y, x + 0.3, y + 0.3)))
    nets = nets_of(write_case(out / "c.gds", "c", shapes, labels), "c")
    assert len(pin_access.access_points(nets)["A"]) == reachable
    assert len(pin_access.check(nets)) == (0 if reachable >= pin_access.MIN_ACCESS_POINTS else 1)


@pytest.mark.parametrize("step, reachable", [(0, 2), (-1, 1)])
def test_other_mcon_above_a_point(run_dir, step, reachable):
    """ct.2: another net's mcon (on its own li1, no met1 over it) 0.19 above the mcon at y = 0.85
    passes; one grid step nearer, the point is lost."""
    out = run_dir(f"pa_mcon_{step}")
    bottom = Y2 + HM + R.mcon_space + step * G                # 1.125 (passes), 1.120 (fails)
    box = (X0 - HM, bottom, X0 + HM, bottom + R.mcon_size)
    shapes, labels = li1_strip()
    shapes += [("li1", box), ("mcon", box)]
    nets = nets_of(write_case(out / "m.gds", "m", shapes, labels), "m")
    assert len(pin_access.access_points(nets)["A"]) == reachable
    kinds = [f.kind for f in pin_access.check(nets)]
    assert kinds == ([] if reachable >= pin_access.MIN_ACCESS_POINTS else ["pin_access_short"])


def test_own_met1_does_not_block(run_dir):
    """A met1 pin's via pad merges with its own met1: a second piece of the pin's met1 next to the
    via does not block it (the same piece, from another net, would)."""
    out = run_dir("pa_own")
    shapes, labels = met1_strip()
    near = ("met1", (X0 + HV + 0.05, Y1 - HV, X0 + HV + 0.25, Y2 + HV))       # 0.05 right of the strip
    bridge = ("met1", (X0 - HV, Y2 + HV, X0 + HV + 0.25, Y2 + HV + R.met1_width))
    own = nets_of(write_case(out / "own.gds", "own", shapes + [near, bridge], labels), "own")
    assert pin_access.access_points(own)["A"] == [(X0, Y1), (X0, Y2)]
    other = nets_of(write_case(out / "other.gds", "other", shapes + [near], labels), "other")
    assert pin_access.access_points(other)["A"] == []


# --------------------------------------------------------------------------------------------
# our cells, the damaged copy, the kit
# --------------------------------------------------------------------------------------------
def test_our_cells_have_no_findings(built):
    layout = layout_nets.read(built / "kontakt_sc.gds")
    judged = 0
    for name in REPO_CELLS:
        nets = layout_nets.extract(layout, name)
        got = pin_access.check(nets, cells.kind(name))
        assert got == [], "\n".join(f.line() for f in got)
        judged += len(nets.signal_pins())
    assert judged > 0, "no signal pin was judged at all"


def test_inv_2_access_points(built):
    """inv_2 (1.38 um, x tracks 0.23, 0.69, 1.15; y tracks 0.17 .. 2.55 by 0.34), by hand:
    A is a met1 pin: its bridge is x 0.115..1.265, y 1.045..1.285; a via (0.15) at y = 1.19 spans
    1.115..1.265, inside, on all three x tracks (0.155..0.305, 0.615..0.765, 1.075..1.225), and its
    pad (at most 1.03..1.35 in y) stays far from the rails (met1 to 0.24 and from 2.48).
    Y is an li1 pin on x = 0.69: its li1 is 0.525..0.855 wide over the drains (y 0.26..0.905 and
    1.475..2.46) and 0.605..0.775 between them; the mcon (0.605..0.775) fits at y = 0.51, 0.85,
    1.19, 1.53, 1.87, 2.21 (not at 0.17: starts 0.085 < 0.26; not at 2.55: ends 2.635 > 2.46).
    Its pad, at least 0.115 above and below the point, must keep 0.14 from A's bridge: y = 0.85
    (top 0.965, 0.08 below 1.045), 1.19 (over it) and 1.53 (bottom 1.415, 0.13 above 1.285) are
    blocked; 0.51 keeps 0.155 from VGND's met1 (0.24) with the pad short in y, 2.21 keeps 0.155
    from VPWR's (2.48)."""
    layout = layout_nets.read(built / f"{INV}.gds")
    nets = layout_nets.extract(layout, INV)
    points = pin_access.access_points(nets)
    assert points["A"] == [(0.23, 1.19), (0.69, 1.19), (1.15, 1.19)]
    assert points["Y"] == [(0.69, 0.51), (0.69, 1.87), (0.69, 2.21)]
    layers = {name: pin_access.pin_layer(node) for name, node in nets.signal_pins()}
    assert layers == {"A": "met1", "Y": "li1"}


def test_damaged_inv_2_caught(built, run_dir):
    run = run_dir("pa_damage")
    bad = damage_pin_access.y_pin_one_access_point(built / f"{INV}.gds", run)
    nets = layout_nets.extract(layout_nets.read(bad), INV)
    got = pin_access.check(nets, cells.kind(INV))
    assert summary(got) == [("pin_access_short", "Y", "li1", 1)], got
    assert pin_access.access_points(nets)["Y"] == [(0.69, 0.51)]
    intact = layout_nets.extract(layout_nets.read(built / f"{INV}.gds"), INV)
    assert pin_access.check(intact, cells.kind(INV)) == []


def test_kit_run_covers_every_cell(kit, kit_cells):
    layout = layout_nets.read(kit["kit_gds"])
    checked, findings = pin_access.check_layout(layout)
    assert checked == kit_cells > 400
    # the kit is reported, not required clean; every finding is a known kind with a verdict, names a
    # real cell and lists exactly the points it counts
    assert {f.kind for f in findings} <= set(pin_access.KINDS)
    assert {f.kind for f in findings} <= set(pin_access.KIT_VERDICT)
    for f in findings:
        assert layout.cell(f.cell) is not None
        assert f.count is not None and 0 <= f.count < pin_access.MIN_ACCESS_POINTS
        assert f.detail.count("(") == f.count, f.line()


def test_every_kind_has_a_meaning():
    assert set(pin_access.KINDS) == {"pin_access_short"}
    assert all(pin_access.KINDS.values())
