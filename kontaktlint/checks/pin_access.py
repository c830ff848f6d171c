"""Pin access: every signal pin must be reachable by the router on at least two track points.

Rule (check "pin_access"), for every signal pin of a cell (CellNets.signal_pins(): a label on li1
or met1 whose node is not a rail), all numbers from tech.RULES and tech.ROW:

1.  The pin's layer is its node's top layer: met1 when the node has met1, else li1. This is what
    Magic's `lef write -toplayer` writes as the LEF PORT (held to the GDS by the lef_vs_gds check):
    our inv_2's A is a met1 pin (two poly licons joined by a met1 bridge over Y), its Y is li1.
2.  Track points: (tech.track_x(i), tech.track_y(j)) for every i, j with the point inside the cell
    box (CellNets.bbox, boundary included), i.e. x = 0.23 + 0.46 i, y = 0.17 + 0.34 j in the cell's
    own coordinates.
3.  An li1 pin is reachable at a track point when the router can drop an mcon there:
      ct.4     the mcon (RULES.mcon_size = 0.17 square, centred on the point) lies inside the
               node's li1 (li1 enclosure RULES.li_mcon_enc = 0);
      ct.2     the mcon keeps RULES.mcon_space = 0.19 from every mcon of every other node;
      met1.2   its met1 pad (the mcon grown by RULES.met1_mcon_enc = 0.03 on all sides (met1.4) and
               by RULES.met1_mcon_enc_dir = 0.06 on two opposite sides (met1.5); left/right or
               bottom/top, either orientation may be used) keeps RULES.met1_space = 0.14 from the met1
               of every other node, the rails included. The pad may touch or overlap its own node's
               met1 (none, for an li1 pin: a node with met1 is a met1 pin).
    What "keeps its rules to every other net's li1" adds: nothing new. The mcon lies inside the
    node's own li1 and no li1 is drawn, so every li1 spacing (li.3) and width (li.1) stays that of
    the cell as drawn, which DRC signs off; an mcon cannot overlap another net's li1 either (two
    nodes' merged li1 never touch, or they would be one node). No separate li1 test is needed, and
    none is made. Likewise ct.2 never binds when the other node's mcon is enclosed by its met1 per
    met1.4 (pad and other met1 >= 0.14 apart, each at least 0.03 past its mcon on every side: the
    mcons are >= 0.20 apart); it is judged anyway, for mcons without met1 above them.
4.  A met1 pin is reachable at a track point when the router can drop a via (met1-met2) there:
      via.4a   the via (RULES.via_size = 0.15 square, centred on the point) lies inside the node's
               met1 (no margin: the router draws the via's own met1 pad, so the pad need not lie
               inside the pin);
      met1.2   that pad (the via grown by RULES.met1_via_enc = 0.055 on all sides (via.4a) and
               RULES.met1_via_enc_dir = 0.085 on two opposite sides (via.5a), either orientation)
               keeps RULES.met1_space = 0.14 from the met1 of every other node (rails included; it
               merges with its own node's met1).
5.  pin_access_short: a signal pin reachable on fewer than MIN_ACCESS_POINTS = 2 track points (count =
    the points reachable, detail lists them). One track point is no choice for the router: a
    neighbouring pin or route on it leaves the pin unreachable.

Geometry: exact in database units (1 nm), with klayout.db Regions. A track point is integer nm, so
are the cut and pad boxes around it (one box a point, kept apart: merged_semantics off). The cut
test is Region.inside (the box covered by the conductor, boundary included: a strip exactly one cut
wide holds it). A spacing s is measured Euclidean, as the KLayout deck does (m1.2, ct.2:
space(..., euclidian)) and as Magic's corner check behaves (tried on two met1 boxes corner to
corner: 0.13 x 0.065 apart (0.145) passes, 0.13 x 0.04 (0.136) fails; 0.098 x 0.098 (0.1386)
passes too, so Magic is no stricter): a box is too close when,
grown by s in x alone or in y alone (the two-orientation sizing of contact_count), it overlaps the
other node's shape with area (touching at exactly s is fine); when only the box grown by s in both
(square corners) overlaps, the other shape lies off a corner and the distance is computed exactly
from the box to each edge of the other shape there (any edge angle; clipping edges lie at >= s).

The registry KIND is not needed: every cell is judged the same way; fills, decaps and taps have no
signal pin (their labels are on rails), tie outputs and the diode's DIODE pin are signal pins.
Not judged: neighbouring cells (the check sees one cell), the met1 area rule (met1.6: the router
extends a pad that is too small), met2 above the via, and notches between a via pad and its own
node's met1. Off-track access (a router may also try half tracks or a shape's centre) is not
counted. A bulk or power pin on met1 that does not span the cell (the kit's VPB of its taps, KAPWR)
is no rail to CellNets.signal_pins() and is judged as a signal pin.
"""
from __future__ import annotations

import math

import klayout.db as db

from kontaktlint import layout_nets, tech
from kontaktlint.checks import Finding, over_cells

CHECK = "pin_access"
MIN_ACCESS_POINTS = 2
KINDS: dict[str, str] = {
    "pin_access_short": f"a signal pin reachable on fewer than {MIN_ACCESS_POINTS} track points "
                        "(an mcon on an li1 pin, a via on a met1 pin, with its met1 pad clear of "
                        "other nets); count = points reachable",
}

# For each kind that fires on the kit's 446 cells: a real fault of the kit's layout, or a rule the
# check does not know yet.
KIT_VERDICT: dict[str, str] = {
    "pin_access_short": "not a fault of the kit's layout, and not mended: two access points on the "
                        "0.46 x 0.34 track grid is our library's rule (its pins are drawn for it); the "
                        "kit draws its pins for off-track access (OpenROAD's pin access also tries half "
                        "tracks and shape centres), and every short pin holds a cut with a clear pad "
                        "off the grid. 538 of 542 have no room for the cut on two grid points (a211o_2 "
                        "B1: li1 x 2.62..3.07 misses x = 2.99 by 0.005); 2 (sdfbbn_1 D, sdfrtn_1 SCE) "
                        "take an mcon on a second point but no via above it; 5 met1 ones are bulk/power "
                        "pins (VPB of the taps, KAPWR) whose met1 does not run edge to edge, so the "
                        "check takes them for signal pins: that is the check's gap (the LEF's USE is "
                        "not read), left in the report",
}

R = tech.RULES


def _half(size_um: float) -> int:
    return tech.um(size_um / 2)


def _indices(lo: int, hi: int, at) -> range:
    """Every index k with lo <= um(at(k)) <= hi (dbu); `at` is tech.track_x or tech.track_y."""
    x0 = tech.um(at(0))
    pitch = tech.um(at(1)) - x0
    first = math.ceil((lo - x0) / pitch)
    last = math.floor((hi - x0) / pitch)
    return range(first, last + 1)


def pin_layer(node: layout_nets.Node) -> str:
    """The pin's LEF layer: the node's top layer (met1 if it has met1, else li1)."""
    met1 = node.shapes.get("met1")
    return "met1" if met1 is not None and not met1.is_empty() else "li1"


def _boxes(points: list[tuple[int, int]], ex: int, ey: int) -> db.Region:
    """One box per point, half extents ex, ey, kept apart (no merging) so each maps back to its point."""
    region = db.Region([db.Box(x - ex, y - ey, x + ex, y + ey) for x, y in points])
    region.merged_semantics = False
    return region


def _centres(region: db.Region) -> set[tuple[int, int]]:
    out = set()
    for poly in region.each():
        c = poly.bbox().center()
        out.add((c.x, c.y))
    return out


def _box_gap2(box: db.Box, edge: db.Edge) -> float:
    """Squared Euclidean distance between a box and a segment (0 when they meet)."""
    def point_box(x: float, y: float) -> float:
        dx = max(box.left - x, 0, x - box.right)
        dy = max(box.bottom - y, 0, y - box.top)
        return dx * dx + dy * dy

    def point_seg(x: float, y: float) -> float:
        ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        vx, vy = bx - ax, by - ay
        length2 = vx * vx + vy * vy
        t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((x - ax) * vx + (y - ay) * vy) / length2))
        px, py = ax + t * vx - x, ay + t * vy - y
        return px * px + py * py

    if box.contains(edge.p1) or box.contains(edge.p2) or any(
            edge.crossed_by(db.Edge(a, b)) for a, b in (
                (box.p1, db.Point(box.right, box.bottom)), (db.Point(box.right, box.bottom), box.p2),
                (box.p2, db.Point(box.left, box.top)), (db.Point(box.left, box.top), box.p1))):
        return 0.0
    return min([point_box(edge.p1.x, edge.p1.y), point_box(edge.p2.x, edge.p2.y)]
               + [point_seg(c.x, c.y) for c in (box.p1, box.p2, db.Point(box.left, box.top),
                                                db.Point(box.right, box.bottom))])


def _keeps(points: list[tuple[int, int]], ex: int, ey: int, space: int,
           other: db.Region) -> set[tuple[int, int]]:
    """The points whose box (half extents ex, ey) keeps a Euclidean distance of at least `space`
    from `other` (touching at exactly `space` is fine)."""
    if not points:
        return set()
    # within `space` straight across (x or y): too close
    near = _centres(_boxes(points, ex + space, ey).overlapping(other))
    near |= _centres(_boxes(points, ex, ey + space).overlapping(other))
    rest = [p for p in points if p not in near]
    if not rest:
        return set()
    # nothing within `space` even with square corners: clear
    clear = _centres(_boxes(rest, ex + space, ey + space).not_overlapping(other))
    # the rest has other metal only off a corner: measure exactly
    limit2 = space * space
    for x, y in rest:
        if (x, y) in clear:
            continue
        box = db.Box(x - ex, y - ey, x + ex, y + ey)
        pieces = other & db.Region(box.enlarged(space, space))
        if all(_box_gap2(box, e) >= limit2 for e in pieces.edges().each()):
            clear.add((x, y))
    return clear


def _clear(points: list[tuple[int, int]], half: int, enc: int, enc_dir: int, space: int,
           other: db.Region) -> list[tuple[int, int]]:
    """The points whose pad (cut of half size `half`, grown by enc, and enc_dir on two opposite
    sides, either orientation) keeps `space` from `other`."""
    if not points or other.is_empty():
        return points
    short, long = half + enc, half + enc_dir
    ok = _keeps(points, long, short, space, other)
    if long != short:
        ok |= _keeps(points, short, long, space, other)
    return [p for p in points if p in ok]


def reachable(nets: layout_nets.CellNets, node: layout_nets.Node) -> tuple[str, list[tuple[int, int]]]:
    """(pin layer, the track points in dbu where the pin of `node` is reachable), sorted by x, y."""
    layer = pin_layer(node)
    conductor = node.shapes.get(layer, db.Region())
    if conductor.is_empty():
        return layer, []
    if layer == "li1":
        half = _half(R.mcon_size)
    else:
        half = _half(R.via_size)
    box = conductor.bbox() & nets.bbox
    if box.empty():
        return layer, []
    xs = [tech.um(tech.track_x(i)) for i in _indices(max(box.left + half, nets.bbox.left),
                                                      min(box.right - half, nets.bbox.right), tech.track_x)]
    ys = [tech.um(tech.track_y(j)) for j in _indices(max(box.bottom + half, nets.bbox.bottom),
                                                      min(box.top - half, nets.bbox.top), tech.track_y)]
    points = [(x, y) for x in xs for y in ys]
    if not points:
        return layer, []
    points = sorted(_centres(_boxes(points, half, half).inside(conductor)))

    own_met1 = node.shapes.get("met1")
    other_met1 = nets.layers["met1"] if own_met1 is None else nets.layers["met1"] - own_met1
    if layer == "li1":
        own_mcon = node.shapes.get("mcon")
        other_mcon = nets.layers["mcon"] if own_mcon is None else nets.layers["mcon"] - own_mcon
        points = _clear(points, half, 0, 0, tech.um(R.mcon_space), other_mcon)
        points = _clear(points, half, tech.um(R.met1_mcon_enc), tech.um(R.met1_mcon_enc_dir),
                        tech.um(R.met1_space), other_met1)
        # the way up: a via on the mcon's pad, its own pad clear of other nets' met1 (rule 3, via1)
        points = _clear(points, _half(R.via_size), tech.um(R.met1_via_enc), tech.um(R.met1_via_enc_dir),
                        tech.um(R.met1_space), other_met1)
    else:
        points = _clear(points, half, tech.um(R.met1_via_enc), tech.um(R.met1_via_enc_dir),
                        tech.um(R.met1_space), other_met1)
    return layer, points


def access_points(nets: layout_nets.CellNets) -> dict[str, list[tuple[float, float]]]:
    """For every signal pin: the track points (x, y in um) where the router reaches it."""
    out = {}
    for name, node in nets.signal_pins():
        _, points = reachable(nets, node)
        out[name] = [(round(x * nets.dbu, 3), round(y * nets.dbu, 3)) for x, y in points]
    return out


def check(nets: layout_nets.CellNets, kind: str | None = None) -> list[Finding]:
    """pin_access_short for every signal pin of the cell reachable on fewer than MIN_ACCESS_POINTS
    track points. `kind` (the registry KIND, None for a kit cell) is not needed (see the docstring)."""
    findings: list[Finding] = []
    for name, node in nets.signal_pins():
        layer, points = reachable(nets, node)
        if len(points) >= MIN_ACCESS_POINTS:
            continue
        at = next(((lb.x, lb.y) for lb in nets.labels
                   if lb.text == name and lb.layer in ("li1_label", "met1_label")), (0, 0))
        listed = ", ".join(f"({x * nets.dbu:.3f}, {y * nets.dbu:.3f})" for x, y in points) or "none"
        findings.append(Finding(
            CHECK, "pin_access_short", nets.cell, name, layer, at[0] * nets.dbu, at[1] * nets.dbu,
            len(points), f"{layer} pin reachable at {len(points)} track points, "
                         f"{MIN_ACCESS_POINTS} needed: {listed}"))
    return findings


def check_layout(layout: db.Layout, cells: list[str] | None = None) -> tuple[int, list[Finding]]:
    """check() over `cells` (default: every cell with areaid.sc): (cells checked, findings)."""
    return over_cells(check, layout, cells)

