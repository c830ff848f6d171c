"""Abutment: two cells placed edge to edge meet cleanly at their shared edge.

Two placed cells (each a kontaktlint.layout_nets.CellNets and a placement: a db.Trans of the unithd
orientations R0, MX, MY, R180 and a displacement) whose cell boxes share an edge: side by side in a
row (a vertical edge), or one row above the other, the upper flipped, sharing a rail (a horizontal
edge). Everything is judged near that edge; every number comes from tech.RULES / tech.ROW:

  rail_mismatch  side by side: the rails (met1 of a node touching both side edges of its cell)
                 cross the shared edge over different y-intervals on the two sides: a rail that
                 steps, narrows or stops at the edge.
  band_step      side by side: the nwell (or hvtp) crosses the shared edge over different
                 y-intervals on its two sides: the wells meet with a step or a gap (e.g. two nwell
                 bottoms one grid step apart). These bands are the row's: every cell draws them
                 alike (tech.ROW), so any step is a finding. The implants are not held to this:
                 taps swap them near the rails by design, so for nsdm/psdm only their rules bind
                 (too_close, too_narrow below).
  too_close      merged, a layer breaks its spacing rule near the shared edge where neither cell
                 alone does: a shape of one cell closer to the other's than its rule, or a gap
                 between two bands (a notch counts: space inside one merged polygon).
  too_narrow     merged, a layer breaks its width rule near the shared edge where neither cell
                 alone does (a sliver where two shapes overlap by less than the width).

Layers and their (width, space) rules, in um:
    nwell  (nwell.1 0.84, nwell.2a 1.27)      hvtp (hvtp.1 0.38, hvtp.2 0.38)
    nsdm   (nsd.1 0.38, nsd.2 0.38)            psdm (psd.1 0.38, psd.2 0.38)
    diff and tap (difftap.1 0.15, difftap.3 0.27), poly (poly.1a 0.15, poly.2 0.21),
    licon (licon.1 0.17, licon.2 0.17), npc (npc.1 0.27, npc.2 0.27), li1 (li.1 0.17, li.3 0.17),
    mcon (ct.1 0.17, ct.2 0.19), met1 (met1.1 0.14, met1.2 0.14).
"Near the shared edge": within the layer's spacing rule of it (a marker must touch that strip), the
merged layer clipped to a window wider by the spacing and the width rule, so that no marker of a
clip edge reaches the strip; a layer that only one of the two cells draws in the window is
skipped. A marker already present in one cell alone is that cell's own DRC business, not the
abutment's, and is left out (markers are compared as edge pairs, each cell's own checked in the
same window). Shapes of the two cells that overlap across the edge merge, as the mask merges them;
a short made that way between two nets is LVS's to find.

Configurations (configurations(), check_both_ways()): `right` beside `left` in each orientation
pair of SIDE_BY_SIDE (R0/MY on either side), in an R0 row and in a flipped (MX) row, and on the
flipped row above (sharing VPWR) and below (sharing VGND). A library's report pairs each cell with
itself (check_self); a placed block pairs every two cells side by side in its rows (check_block),
each pair of masters in the same relative placement judged once. The Magic and KLayout decks run
on arrays of abutting cells as well (tests/cases/arrays.py); this check says which edge and rule.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from kontaktlint import layout_nets, tech
from kontaktlint.checks import Finding

CHECK = "abutment"
R = tech.RULES

KINDS = {
    "rail_mismatch": "the rails cross the shared edge over different y-intervals on its two sides",
    "band_step": "side by side, the nwell or hvtp crosses the shared edge over different y-intervals on its two sides",
    "too_close": "a layer of the pair breaks its spacing rule at the shared edge (a gap, a notch, shapes too near)",
    "too_narrow": "a layer of the pair breaks its width rule at the shared edge (a sliver)",
}

BANDS = ("nwell", "hvtp")       # the row's bands: every cell draws them alike
# layer -> (drawn layer keys merged into it, width rule, space rule), um
LAYER_RULES: dict[str, tuple[tuple[str, ...], float, float]] = {
    "nwell": (("nwell",), R.nwell_width, R.nwell_space),
    "hvtp": (("hvtp",), R.hvtp_width, R.hvtp_space),
    "nsdm": (("nsdm",), R.implant_width, R.implant_space),
    "psdm": (("psdm",), R.implant_width, R.implant_space),
    "difftap": (("diff", "tap"), R.difftap_width, R.difftap_space),
    "poly": (("poly",), R.poly_width, R.poly_space),
    "licon": (("licon",), R.licon_size, R.licon_space),
    "npc": (("npc",), R.npc_width, R.npc_space),
    "li1": (("li1", "li1_pin"), R.li_width, R.li_space),
    "mcon": (("mcon",), R.mcon_size, R.mcon_space),
    "met1": (("met1", "met1_pin"), R.met1_width, R.met1_space),
}

ORIENTATIONS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


@dataclass(frozen=True)
class Placed:
    """A cell placed in a pair: its nets and the transformation from cell to pair coordinates."""

    nets: layout_nets.CellNets
    trans: db.Trans
    name: str = ""           # instance name in a block, else ""

    def box(self) -> db.Box:
        return self.nets.bbox.transformed(self.trans)

    def layer(self, key: str) -> db.Region:
        cache = self.nets.__dict__.setdefault("_abutment_layers", {})   # merged once per cell
        if key not in cache:
            keys = LAYER_RULES[key][0] if key in LAYER_RULES else (key,)
            out = db.Region()
            for k in keys:
                out += self.nets.drawn.get(k, db.Region())
            cache[key] = out.merged()
        return cache[key].transformed(self.trans)


def place(nets: layout_nets.CellNets, orientation: str = "R0", x_um: float = 0.0, y_um: float = 0.0,
          name: str = "") -> Placed:
    """`nets` in one of the unithd orientations with its cell box's lower-left at (x_um, y_um)."""
    rot = db.Trans(ORIENTATIONS[orientation], db.Vector(0, 0))
    box = nets.bbox.transformed(rot)
    return Placed(nets, db.Trans(ORIENTATIONS[orientation],
                                 db.Vector(tech.um(x_um) - box.left, tech.um(y_um) - box.bottom)), name)


def side_by_side(left: layout_nets.CellNets, right: layout_nets.CellNets, left_o: str = "R0",
                 right_o: str = "R0", flipped_row: bool = False) -> tuple[Placed, Placed]:
    """`left` then `right` in one row; a flipped row (FS) mirrors both about the row's middle."""
    mx = {"R0": "MX", "MX": "R0", "MY": "R180", "R180": "MY"}
    if flipped_row:
        left_o, right_o = mx[left_o], mx[right_o]
    a = place(left, left_o)
    width = (a.box().right - a.box().left) * left.dbu
    return a, place(right, right_o, width, 0.0)


def stacked(lower: layout_nets.CellNets, upper: layout_nets.CellNets, x_offset_um: float = 0.0,
            share: str = "VPWR") -> tuple[Placed, Placed]:
    """`lower` in an R0 row, `upper` in the flipped row above (sharing VPWR) or below (VGND)."""
    a = place(lower, "R0")
    height = (a.box().top - a.box().bottom) * lower.dbu
    return a, place(upper, "MX", x_offset_um, height if share == "VPWR" else -height)


def _shared_edge(a: db.Box, b: db.Box) -> db.Edge | None:
    """The segment two touching boxes share (None when they only meet at a corner or not at all)."""
    if a.right == b.left or b.right == a.left:
        x = a.right if a.right == b.left else a.left
        y0, y1 = max(a.bottom, b.bottom), min(a.top, b.top)
        return db.Edge(x, y0, x, y1) if y1 > y0 else None
    if a.top == b.bottom or b.top == a.bottom:
        y = a.top if a.top == b.bottom else a.bottom
        x0, x1 = max(a.left, b.left), min(a.right, b.right)
        return db.Edge(x0, y, x1, y) if x1 > x0 else None
    return None


def _strip(edge: db.Edge, d: int) -> db.Box:
    return db.Box(min(edge.p1.x, edge.p2.x) - d, min(edge.p1.y, edge.p2.y) - d,
                  max(edge.p1.x, edge.p2.x) + d, max(edge.p1.y, edge.p2.y) + d)


def _pairs(ep: db.EdgePairs) -> set[tuple]:
    out = set()
    for pair in ep.each():
        e1, e2 = pair.first, pair.second
        key = tuple(sorted(((e1.p1.x, e1.p1.y, e1.p2.x, e1.p2.y), (e2.p1.x, e2.p1.y, e2.p2.x, e2.p2.y))))
        out.add(key)
    return out


def _intervals(region: db.Region, edge: db.Edge, side: int) -> list[tuple[int, int]]:
    """The y-intervals along the line of a vertical `edge` (extended by the row's nwell overhang)
    where `region` touches it from one side (-1: from the left, +1: from the right, 0: crossing)."""
    x = edge.p1.x
    ext = tech.um(tech.ROW.nwell_over_top) + 1
    y0, y1 = min(edge.p1.y, edge.p2.y) - ext, max(edge.p1.y, edge.p2.y) + ext
    box = {-1: db.Box(x - 1, y0, x, y1), 1: db.Box(x, y0, x + 1, y1), 0: db.Box(x - 1, y0, x + 1, y1)}[side]
    return sorted((p.bbox().bottom, p.bbox().top) for p in (region & db.Region(box)).merged().each())


def _fmt(intervals: list[tuple[int, int]], dbu: float) -> str:
    return ", ".join(f"{y0 * dbu:.3f}..{y1 * dbu:.3f}" for y0, y1 in intervals) or "none"


def _rails(p: Placed) -> db.Region:
    out = db.Region()
    for node in p.nets.nodes:
        if p.nets.is_rail(node):
            out += node.shapes["met1"]
    return out.merged().transformed(p.trans)


def check_pair(a: Placed, b: Placed, label: str = "") -> list[Finding]:
    """The abutment findings of two placed cells whose boxes share an edge (coordinates: the pair's)."""
    dbu = a.nets.dbu
    edge = _shared_edge(a.box(), b.box())
    name = label or f"{a.nets.cell}|{b.nets.cell}"
    if edge is None:
        return [Finding(CHECK, "not_abutting", name, "", "", a.box().right * dbu, a.box().bottom * dbu,
                        None, "the cell boxes share no edge")]
    findings: list[Finding] = []

    def add(kind: str, layer: str, x: int, y: int, detail: str) -> None:
        findings.append(Finding(CHECK, kind, name, "", layer, x * dbu, y * dbu, None, detail))

    vertical = edge.dx() == 0
    if vertical:
        left, right = (a, b) if a.box().left < b.box().left else (b, a)
        got_l = _intervals(_rails(left), edge, -1)
        got_r = _intervals(_rails(right), edge, +1)
        if got_l != got_r:
            add("rail_mismatch", "met1", edge.p1.x, min(edge.p1.y, edge.p2.y),
                f"rails at the shared edge: left {_fmt(got_l, dbu)}, right {_fmt(got_r, dbu)}")
        for key in BANDS:          # both cells' bands overhang the edge: compare each on the line
            got_l, got_r = _intervals(left.layer(key), edge, 0), _intervals(right.layer(key), edge, 0)
            if got_l != got_r:
                add("band_step", key, edge.p1.x, min(edge.p1.y, edge.p2.y),
                    f"{key} at the shared edge: left {_fmt(got_l, dbu)}, right {_fmt(got_r, dbu)}")

    for key, (_, width_um, space_um) in LAYER_RULES.items():
        width, space = tech.um(width_um), tech.um(space_um)
        near = _strip(edge, space)                 # a marker must touch this strip
        window = _strip(edge, 2 * space + width + 1)   # clip edges: no marker of theirs reaches `near`
        la = a.layer(key) & db.Region(window)
        lb = b.layer(key) & db.Region(window)
        if la.is_empty() or lb.is_empty():
            continue                               # one cell alone: nothing the abutment made
        both = (la + lb).merged()
        near_r = db.Region(near)
        for kind, run in (("too_close", lambda r: r.space_check(space)),
                          ("too_narrow", lambda r: r.width_check(width))):
            markers = run(both)
            if markers.is_empty():
                continue
            own = _pairs(run(la)) | _pairs(run(lb))
            for pair in markers.each():
                poly = pair.polygon(0)
                key_pair = next(iter(_pairs(db.EdgePairs([pair]))))
                if key_pair in own or not near_r.interacting(db.Region(poly.bbox().enlarged(1))).count():
                    continue
                c = poly.bbox().center()
                add(kind, key, c.x, c.y, f"{kind.replace('_', ' ')} on {key}: "
                    f"{pair.distance() * dbu:.3f} um < {(space if kind == 'too_close' else width) * dbu:.3f}")
    return findings


KINDS["not_abutting"] = "the two cells given as a pair share no edge (a usage error of the caller)"


# every configuration a pair of cells is judged in (check_both_ways)
SIDE_BY_SIDE = (("R0", "R0"), ("MY", "R0"), ("R0", "MY"), ("MY", "MY"))
SHARED_RAILS = ("VPWR", "VGND")


def configurations(left: layout_nets.CellNets, right: layout_nets.CellNets):
    """(label, placed, placed) for `left` then `right`: side by side in each orientation pair of
    SIDE_BY_SIDE, in an R0 row and in a flipped (MX) row; and `right` on the flipped row above
    `left` (sharing VPWR) and below it (sharing VGND), left edges aligned."""
    for left_o, right_o in SIDE_BY_SIDE:
        for flipped in (False, True):
            row = "FS row" if flipped else "N row"
            yield (f"{left.cell} {left_o} | {right.cell} {right_o}, {row}",
                   *side_by_side(left, right, left_o, right_o, flipped))
    for share in SHARED_RAILS:
        yield f"{left.cell} R0 / {right.cell} MX, sharing {share}", *stacked(left, right, 0.0, share)


def check_both_ways(left: layout_nets.CellNets, right: layout_nets.CellNets) -> tuple[int, list[Finding]]:
    """Every configuration of `left` then `right`: (configurations judged, findings)."""
    n, found = 0, []
    for label, a, b in configurations(left, right):
        found += check_pair(a, b, label)
        n += 1
    return n, found


SELF = (("R0", "R0"), ("MY", "R0"), ("R0", "MY"))


def check_self(nets: layout_nets.CellNets) -> tuple[int, list[Finding]]:
    """A cell beside (and above, below) a copy of itself, for a library's report: its right edge
    meets its left edge, each edge meets itself mirrored (SELF: MY | MY is R0 | R0 mirrored, and a
    flipped row mirrors the whole pair, so neither adds an edge), its rails meet the flipped row's."""
    n, found = 0, []
    for left_o, right_o in SELF:
        found += check_pair(*side_by_side(nets, nets, left_o, right_o), f"{nets.cell} {left_o} | {right_o}")
        n += 1
    for share in SHARED_RAILS:
        found += check_pair(*stacked(nets, nets, 0.0, share), f"{nets.cell} R0 / MX, sharing {share}")
        n += 1
    return n, found


def check_block(layout: db.Layout, top: str | None = None) -> tuple[int, list[Finding]]:
    """Every pair of standard cells side by side in the rows of a placed block (boxes touching along
    a vertical edge); the same masters in the same relative placement are judged once. Returns
    (pairs, findings), the findings at the first such pair, in block coordinates."""
    placed = layout_nets.placed_cells(layout, top)
    nets: dict[str, layout_nets.CellNets] = {}
    seen: dict[tuple, list[Finding]] = {}
    pairs, found = 0, []
    for row in layout_nets.rows(placed, tech.um(tech.ROW.height)).values():
        for a, b in zip(row, row[1:]):
            (na, ta, ba), (nb, tb, bb) = ((p.cell, p.trans.s_trans(), p.box) for p in (a, b))
            if ba.right != bb.left or ba.bottom != bb.bottom or ba.top != bb.top:
                continue
            pairs += 1
            rel = (na, ta.rot, ta.is_mirror(), nb, tb.rot, tb.is_mirror(), ta.disp.y - tb.disp.y,
                   (tb.disp.x - ta.disp.x) - (bb.left - ba.left))
            if rel in seen:
                continue
            for name in (na, nb):
                if name not in nets:
                    nets[name] = layout_nets.extract(layout, name)
            got = check_pair(Placed(nets[na], ta), Placed(nets[nb], tb), f"{na} | {nb} at x={bb.left * layout.dbu:.3f}")
            seen[rel] = got
            found += got
    return pairs, found
