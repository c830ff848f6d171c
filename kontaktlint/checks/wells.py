"""Wells and implants: the n-well and the n+/p+ implant bands run on from cell to cell along a row.

A unithd row (tech.ROW, every number read from there; lengths below in um, judged exactly in dbu)
draws, in the frame of a cell of width W with its VGND rail at y = 0:

    nwell  [-nwell_over_side, W + nwell_over_side] x [nwell_bottom, height + nwell_over_top]
           (-0.19 .. W + 0.19 by 1.305 .. 2.91)
    logic profile (logic, tie, fill, decap, diode cells): nsdm [nsdm_bottom, nsdm_top]
           (-0.19 .. 1.015), psdm [psdm_bottom, psdm_top] (1.355 .. 2.91)
    tap profile: nsdm [-rail_implant_band, +rail_implant_band] and [tap_nsdm_bottom, tap_nsdm_top]
           (-0.19 .. 0.19 and 1.395 .. 2.53), psdm [tap_psdm_bottom, tap_psdm_top] and
           [tap_nsdm_top, height + rail_implant_band] (0.19 .. 0.975 and 2.53 .. 2.91)

row_profile() states the two profiles, from tech.ROW alone. Each profile is a set of bands, one
per implant: the y-intervals where the row draws that implant at a cell's side edge. The row's
values keep every pair of facing band ends of one implant RULES.implant_space (nsd.2/psd.2, 0.38)
apart across a joint: logic nsdm top 1.015 to tap nsdm bottom 1.395, tap psdm top 0.975 to logic
psdm bottom 1.355. A cell of n rows (height n x 2.72; the kit's double-height level shifters)
stacks its rows from its bottom edge, row 0 as drawn above and every odd row flipped about the
rail it shares with the row below (MX), as a placer stacks rows.

Cell rules (check(nets, kind)), the cell's frame taken from its box (areaid.sc, else prBoundary):

1.  no_nwell             the cell draws no nwell (64/20). The other nwell rules are then not judged.
2.  nwell_below_row      nwell drawn in a row's p-well half: in the cell's x range widened by
                         nwell_over_side on each side, below nwell_bottom in the row's own frame, down
                         to the mirror image of the band (y in (-nwell_bottom, nwell_bottom) around
                         every VGND rail line), i.e. the nwell bottom edge lowered. One finding per
                         piece, at its lowest point.
3.  nwell_band_open      the nwell band where a neighbour's nwell meets it, and the band's run
                         through the cell. Two forms, per band of the cell's rows (a two-row cell
                         has one band, 1.305 .. 4.135):
                         (a) side zones: x within nwell_over_side (0.19) of each side edge, inside
                             and outside ([-0.19, 0.19] and [W - 0.19, W + 0.19]), over the band's
                             y extent: every part no nwell covers is a finding (bottom edge raised or
                             top edge lowered at a side, the nwell short of a side edge or of its
                             0.19 overhang), one per uncovered piece, with its extent;
                         (b) run: the nwell inside the band must join the two side zones, i.e. one
                             piece of (nwell AND band) overlaps both side zones (a well that spans
                             edge to edge at some y). Else one finding for the band, naming the
                             pieces' x extents (a slit through the band, an island).
                         An inner notch (the nwell bottom raised or the top lowered away from both
                         side zones, as the kit's dlclkp/sdfr*/sedfx* flip-flops draw it at least
                         0.99 from either side edge) that keeps (a) and (b) is not a finding: the
                         neighbours' nwell meets the band whole at both edges and the row's well
                         runs through. The notch's own width (nwell.2a) is the cell's DRC matter.
4.  pdiff_outside_nwell  p+ diffusion (diff AND psdm, the transistors' diffusion, not the tap) not
                         enclosed by nwell by RULES.nwell_pdiff_enc (0.18, diff.8): the p+ diffusion
                         grown by 0.18 (square corners) is not inside the nwell. One finding per
                         p+ diffusion piece.
5.  implant_edge_off     at a side edge (x = 0 or x = W) the y-intervals where nsdm (and, on its
                         own, psdm) reach that edge from inside the cell (a 1 dbu strip along the
                         edge, y within one row height of the box) are compared with that
                         implant's bands in the row's profile for the cell's kind. A finding when
                         the implant crosses the edge where the profile does not draw it: it
                         reaches beyond its band, at either end of the band: toward or into the
                         opposite implant's band, into the gap between the bands, or past the
                         band's outer end. What that meets across the joint: an end pushed toward
                         the other implant (nsdm above 1.015, psdm below 1.355; a tap's nsdm below
                         1.395 or psdm above 0.975) comes within nsd.2/psd.2 (RULES.implant_space
                         0.38) of a neighbour's band of the same implant, the row's values being
                         exactly 0.38 apart; an end past the rail band (nsdm below -0.19, psdm above
                         2.91) reaches into the next row, where a flipped tap draws the other
                         implant from that line; an implant over the other's band is the join a tap
                         makes, which the row draws only for a tap (a logic cell's tap column is
                         such a case: KIT_VERDICT). One finding per layer and side, at the lowest
                         excess point; the detail names the excess stretches, the expected and the
                         found intervals.
                         An implant that recedes (covers less of its band at the edge than the
                         row: an end pulled back, the band short of the edge, a gap in it) is NOT
                         judged at the edge, because it breaks no rule with a neighbour drawn to
                         the row: the neighbour's implant fills the step beyond the edge, the
                         merged implant only gains a step whose widths and spaces inside the cell
                         are the cell's own DRC, and a receded end lies farther from the opposite
                         implant than the row's. The one thing that could lean on the implant
                         across the receded stretch is a diffusion or tap closer to it than the
                         implant enclosure nsd.5a/psd.5a; the kit's and our cells put none there,
                         and rule 6 checks that instead of assuming it.
6.  diff_near_receded_implant  diffusion or tap (65/20 or 65/44, either type) within
                         RULES.implant_diff_enc (0.125, nsd.5a/psd.5a) of a stretch of a side edge
                         where the cell's own nsdm (or psdm) recedes from its band in the row's
                         profile: the diff/tap overlaps the box [edge - 0.125, edge + 0.125] x
                         [stretch bottom - 0.125, stretch top + 0.125] (square distance; exactly
                         0.125 away is clean). Its implant enclosure there rests on what lies
                         across the edge, which the cell does not draw. One finding per layer and
                         side, count = diff/tap pieces, at the nearest one.

The kind: `kind` is our registry KIND (cells.kind(cell)): "tap" takes the tap profile, every other
kind the logic profile. kind=None (a kit cell): a cell with tap (65/44) shapes and no gate (poly AND
diff) is a tap, any other cell a logic cell.

Block rules (check_rows(layout, top)), over a placed or routed block: every instance (at any depth
below `top`) of a cell that draws areaid.sc in its own shapes is placed at its box transformed;
instances are grouped into rows by placed y band (a multi-row cell joins every row it spans), and
ordered by x in each row.

7.  row_nwell_gap         the merged nwell of a row's instances does not cover the row's nwell band
                          (the band of its cells, transformed as placed: R0 rows reach up from
                          nwell_bottom, MX rows down) from the row's first cell's left edge to its
                          last cell's right edge. One finding per uncovered piece, naming the
                          instances over it (or that no cell stands there). Not mended with rule 3:
                          a cell's inner notch (the kit's dlclkp/sdfr*/sedfx*) or isolated island
                          (lpflow_lsbuf_*isowell*) placed in a row is still a row_nwell_gap here.
8.  row_implant_mismatch  two instances abut (placed boxes touching, one's right edge on the other's
                          left edge); at the shared edge, per implant, the intervals each draws
                          (within the row's y band widened by rail_implant_band) follow the edge
                          rules above: a finding where one side's implant reaches beyond its own
                          band in the row's profile for its kind (rule 5), or where a diffusion or
                          tap of either cell lies within implant_diff_enc of the joint along a
                          stretch where either side's implant recedes from its band (rule 6, with
                          the two cells' recessions together: across the joint neither fills).
                          Two different profiles meeting (a tap beside a logic cell), and a side
                          that recedes with no diffusion near, are the row's designed join. One
                          finding per joint and layer; Finding.node names the master(s) at fault
                          (whose edge reaches beyond its band, or whose diffusion lies at the
                          joint), comma-separated, so a caller can tell its own masters' findings
                          from the kit's. Kinds inferred as for a kit cell.

KIT_VERDICT: for each kind that fires on the kit's cells, whether the kit's layout is at fault or the
check lacks a rule (judged by placing a neighbour drawn to the row beside each flagged edge).
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from kontaktlint import layout_nets, tech
from kontaktlint.checks import Finding, over_cells

CHECK = "wells"
ROW = tech.ROW
R = tech.RULES
IMPLANTS = ("nsdm", "psdm")
SIDES = ("left", "right")

KINDS: dict[str, str] = {
    "no_nwell": "the cell draws no nwell at all",
    "nwell_below_row": "nwell drawn below ROW.nwell_bottom (in the row's p-well half) within the cell's "
                       "x range widened by nwell_over_side: the nwell bottom edge lowered",
    "nwell_band_open": "the row's nwell band not covered within nwell_over_side of a side edge (inside "
                       "or outside), or no nwell piece in the band joining the two side zones",
    "pdiff_outside_nwell": "p+ diffusion (diff AND psdm) not enclosed by nwell by RULES.nwell_pdiff_enc (diff.8)",
    "implant_edge_off": "at a side edge nsdm (or psdm) crosses the edge where the row's profile for the "
                        "cell's kind does not draw it (beyond its band: toward the opposite implant, "
                        "into the gap, past the band's end)",
    "diff_near_receded_implant": "diffusion or tap within RULES.implant_diff_enc (nsd.5a/psd.5a) of a "
                                 "side-edge stretch where the cell's own nsdm (or psdm) recedes from its band",
    "row_nwell_gap": "in a placed row, part of the row's nwell band between its first and last cell "
                     "not covered by the merged nwell of its instances",
    "row_implant_mismatch": "at a joint of two abutting instances one side's nsdm (or psdm) reaches beyond "
                            "its row band, or a diffusion/tap lies within implant_diff_enc of a stretch "
                            "where either side's implant recedes; node = the master(s) at fault",
}

Intervals = tuple[tuple[int, int], ...]


# --------------------------------------------------------------------------------------------
# The row, from tech.ROW
# --------------------------------------------------------------------------------------------
def _merge(intervals) -> Intervals:
    """Sorted, with overlapping or touching intervals joined (as a merged region joins them)."""
    out: list[list[int]] = []
    for a, b in sorted(intervals):
        if out and a <= out[-1][1]:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return tuple((a, b) for a, b in out)


def _subtract(a: Intervals, b: Intervals) -> Intervals:
    """The parts of the merged intervals `a` that the merged intervals `b` do not cover (of positive
    length)."""
    out: list[tuple[int, int]] = []
    for lo, hi in a:
        at = lo
        for c, d in b:
            if d <= at or c >= hi:
                continue
            if c > at:
                out.append((at, c))
            at = max(at, d)
            if at >= hi:
                break
        if at < hi:
            out.append((at, hi))
    return tuple(out)


def _row_y(k: int, y: int) -> int:
    """Local y of row k (0 at the cell's bottom) as a cell of several rows places it: even rows as
    drawn, odd rows flipped about the rail they share with the row below."""
    h = tech.um(ROW.height)
    return k * h + y if k % 2 == 0 else (k + 1) * h - y


def _stack(intervals: list[tuple[float, float]], rows: int) -> Intervals:
    got = []
    for k in range(rows):
        for a, b in intervals:
            ya, yb = _row_y(k, tech.um(a)), _row_y(k, tech.um(b))
            got.append((min(ya, yb), max(ya, yb)))
    return _merge(got)


def row_profile(kind: str, rows: int = 1) -> dict[str, Intervals]:
    """The nsdm and psdm y-intervals (dbu, cell frame) the row draws at a side edge of a cell of
    `kind` ("tap": the tap profile; any other kind: the logic profile) that is `rows` rows tall."""
    band = ROW.rail_implant_band
    if kind == "tap":
        nsdm = [(-band, band), (ROW.tap_nsdm_bottom, ROW.tap_nsdm_top)]
        psdm = [(ROW.tap_psdm_bottom, ROW.tap_psdm_top), (ROW.tap_nsdm_top, ROW.height + band)]
    else:
        nsdm = [(ROW.nsdm_bottom, ROW.nsdm_top)]
        psdm = [(ROW.psdm_bottom, ROW.psdm_top)]
    return {"nsdm": _stack(nsdm, rows), "psdm": _stack(psdm, rows)}


def nwell_bands(rows: int = 1) -> Intervals:
    """The y-intervals (dbu, cell frame) of the rows' nwell bands, merged."""
    return _stack([(ROW.nwell_bottom, ROW.height + ROW.nwell_over_top)], rows)


def pwell_zones(rows: int = 1) -> Intervals:
    """Where no nwell may be drawn (dbu, cell frame): (-nwell_bottom, nwell_bottom) around every VGND
    rail line of the cell's rows (y = 0, 2 x height, ...)."""
    h, nb = tech.um(ROW.height), tech.um(ROW.nwell_bottom)
    return tuple((g - nb, g + nb) for g in range(0, (rows + 1) * h, 2 * h) if g <= rows * h)


def row_count(box: db.Box) -> int:
    return max(1, round(box.height() / tech.um(ROW.height)))


# --------------------------------------------------------------------------------------------
# One cell's geometry (from CellNets, or read from a layout for a block)
# --------------------------------------------------------------------------------------------
@dataclass
class Geometry:
    name: str
    box: db.Box
    nwell: db.Region
    nsdm: db.Region
    psdm: db.Region
    pdiff: db.Region
    difftap: db.Region                               # diff OR tap, merged (rule 6)
    kind: str                                        # "tap" or "logic" (the profile it must draw)
    rows: int = 1
    _edges: dict[tuple[str, str], Intervals] = field(default_factory=dict)
    _near: dict[str, db.Region] = field(default_factory=dict)

    def x_of(self, side: str) -> int:
        return self.box.left if side == "left" else self.box.right

    def edge(self, side: str, layer: str) -> Intervals:
        """y-intervals (dbu, cell frame) where `layer` reaches the side edge from inside the cell."""
        key = (side, layer)
        if key not in self._edges:
            region = self.nsdm if layer == "nsdm" else self.psdm
            x = self.box.left if side == "left" else self.box.right - 1
            span = tech.um(ROW.height)
            strip = db.Region(db.Box(x, self.box.bottom - span, x + 1, self.box.top + span))
            got = (region & strip).merged()
            self._edges[key] = _merge((p.bbox().bottom, p.bbox().top) for p in got.each())
        return self._edges[key]

    def near(self, side: str) -> db.Region:
        """The diffusion and tap less than RULES.implant_diff_enc from the side edge's line (x), the
        only shapes whose implant enclosure may reach across that edge."""
        if side not in self._near:
            x, enc, span = self.x_of(side), tech.um(R.implant_diff_enc), tech.um(ROW.height)
            zone = db.Box(x - enc, self.box.bottom - span, x + enc, self.box.top + span)
            self._near[side] = self.difftap & db.Region(zone) if not self.difftap.is_empty() else db.Region()
        return self._near[side]


def infer_kind(tap: db.Region, gate: db.Region) -> str:
    """A kit cell's profile: "tap" when it draws tap (65/44) shapes and no gate (poly AND diff)."""
    return "tap" if not tap.is_empty() and gate.is_empty() else "logic"


def profile_kind(kind: str | None, tap: db.Region, gate: db.Region) -> str:
    if kind is None:
        return infer_kind(tap, gate)
    return "tap" if kind == "tap" else "logic"


def geometry_of(nets: layout_nets.CellNets, kind: str | None = None) -> Geometry:
    pkind = profile_kind(kind, nets.drawn["tap"], nets.layers["gate"])
    return Geometry(nets.cell, nets.bbox, nets.drawn["nwell"].merged(), nets.drawn["nsdm"].merged(),
                    nets.layers["psdm"], nets.layers["diff"] & nets.layers["psdm"],
                    (nets.layers["diff"] + nets.drawn["tap"]).merged(), pkind, row_count(nets.bbox))


def _region(layout: db.Layout, cell: db.Cell, key: str) -> db.Region:
    index = layout.find_layer(*tech.LAYERS[key])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def geometry_from_layout(layout: db.Layout, cell: db.Cell) -> Geometry:
    """The same geometry read straight from a layout (for a block's cells), kind inferred."""
    diff = _region(layout, cell, "diff").merged()
    poly = _region(layout, cell, "poly")
    psdm = _region(layout, cell, "psdm").merged()
    tap = _region(layout, cell, "tap")
    box = layout_nets.cell_bbox(layout, cell)
    return Geometry(cell.name, box, _region(layout, cell, "nwell").merged(),
                    _region(layout, cell, "nsdm").merged(), psdm, diff & psdm, (diff + tap).merged(),
                    infer_kind(tap, diff & poly), row_count(box))


# --------------------------------------------------------------------------------------------
# Cell rules
# --------------------------------------------------------------------------------------------
def _um(v: int, dbu: float) -> float:
    return round(v * dbu, 4)


def _fmt(intervals: Intervals, dbu: float, origin: int = 0) -> str:
    if not intervals:
        return "none"
    return ", ".join(f"[{_um(a - origin, dbu):.3f}, {_um(b - origin, dbu):.3f}]" for a, b in intervals)


def _shift(intervals: Intervals, dy: int) -> Intervals:
    return tuple((a + dy, b + dy) for a, b in intervals)


def _band_findings(g: Geometry, dbu: float, finding) -> list[Finding]:
    """Rule 3: per band of the cell's rows, the side zones covered and the band run edge to edge."""
    out: list[Finding] = []
    box = g.box
    x0, y0 = box.left, box.bottom
    side = tech.um(ROW.nwell_over_side)
    for a, b in nwell_bands(g.rows):
        lo, hi = y0 + a, y0 + b
        left = db.Region(db.Box(x0 - side, lo, x0 + side, hi))
        right = db.Region(db.Box(box.right - side, lo, box.right + side, hi))
        for piece in ((left + right) - g.nwell).merged().each():
            pb = piece.bbox()
            out.append(finding("nwell_band_open", "nwell", pb.center().x, pb.center().y,
                               f"no nwell over x {_um(pb.left - x0, dbu):.3f}..{_um(pb.right - x0, dbu):.3f}, "
                               f"y {_um(pb.bottom - y0, dbu):.3f}..{_um(pb.top - y0, dbu):.3f}: the side zone "
                               f"(within {ROW.nwell_over_side:.3f} of the edge) of the row's band "
                               f"[{_um(a, dbu):.3f}, {_um(b, dbu):.3f}] is open"))
        inside = (g.nwell & db.Region(db.Box(x0 - side, lo, box.right + side, hi))).merged()
        pieces = [db.Region(p) for p in inside.each()]
        if any(not (p & left).is_empty() and not (p & right).is_empty() for p in pieces):
            continue
        spans = ", ".join(f"{_um(p.bbox().left - x0, dbu):.3f}..{_um(p.bbox().right - x0, dbu):.3f}"
                          for p in sorted(pieces, key=lambda r: r.bbox().left)) or "none"
        out.append(finding("nwell_band_open", "nwell", box.center().x, (lo + hi) // 2,
                           f"no nwell piece runs through the row's band [{_um(a, dbu):.3f}, {_um(b, dbu):.3f}] "
                           f"from the left side zone to the right one; nwell pieces in the band span x {spans}"))
    return out


def check_geometry(g: Geometry, dbu: float) -> list[Finding]:
    out: list[Finding] = []
    box = g.box
    x0, y0 = box.left, box.bottom
    side = tech.um(ROW.nwell_over_side)

    def finding(kind: str, layer: str, x: int, y: int, detail: str, count: int | None = None) -> Finding:
        return Finding(CHECK, kind, g.name, "", layer, _um(x, dbu), _um(y, dbu), count, detail)

    if g.nwell.is_empty():
        out.append(finding("no_nwell", "nwell", box.center().x, box.center().y,
                           "no nwell drawn; the row's band is "
                           f"{_fmt(_shift(nwell_bands(g.rows), y0), dbu, y0)}"))
    else:
        zones = db.Region([db.Box(x0 - side, y0 + a, box.right + side, y0 + b) for a, b in pwell_zones(g.rows)])
        for piece in (g.nwell & zones).merged().each():
            pb = piece.bbox()
            out.append(finding("nwell_below_row", "nwell", pb.center().x, pb.bottom,
                               f"nwell over x {_um(pb.left - x0, dbu):.3f}..{_um(pb.right - x0, dbu):.3f}, "
                               f"y {_um(pb.bottom - y0, dbu):.3f}..{_um(pb.top - y0, dbu):.3f} lies in the "
                               f"row's p-well half (nwell starts at {ROW.nwell_bottom:.3f})"))
        out += _band_findings(g, dbu, finding)

    if not g.pdiff.is_empty():
        enc = tech.um(R.nwell_pdiff_enc)
        if not (g.pdiff.sized(enc) - g.nwell).is_empty():        # fast path: one test, pieces only if bad
            for piece in g.pdiff.merged().each():
                one = db.Region(piece)
                if (one.sized(enc) - g.nwell).is_empty():
                    continue
                pb = piece.bbox()
                if not (one - g.nwell).is_empty():
                    how = "partly or wholly outside the nwell"
                else:
                    pairs = g.nwell.enclosing_check(one, enc)
                    low = min((p.distance() for p in pairs.each()), default=None)
                    how = f"enclosed by {_um(low, dbu):.3f}" if low is not None else "enclosed by less"
                out.append(finding("pdiff_outside_nwell", "diff", pb.center().x, pb.center().y,
                                   f"p+ diffusion x {_um(pb.left - x0, dbu):.3f}..{_um(pb.right - x0, dbu):.3f}, "
                                   f"y {_um(pb.bottom - y0, dbu):.3f}..{_um(pb.top - y0, dbu):.3f}: {how} "
                                   f"(nwell enclosure {R.nwell_pdiff_enc:.3f}, diff.8)"))

    expected = row_profile(g.kind, g.rows)
    ienc = tech.um(R.implant_diff_enc)
    for layer in IMPLANTS:
        want = _shift(expected[layer], y0)
        other = _shift(expected["psdm" if layer == "nsdm" else "nsdm"], y0)
        for s in SIDES:
            got = g.edge(s, layer)
            x = g.x_of(s)
            where = f"{layer} at the {s} edge (x={_um(x - x0, dbu):.3f})"
            beyond = _subtract(got, want)
            if beyond:
                into = _subtract(beyond, _subtract(beyond, other))
                rest = _subtract(beyond, into)
                what = "; ".join(([f"into the row's {'psdm' if layer == 'nsdm' else 'nsdm'} {_fmt(into, dbu, y0)}"]
                                  if into else []) +
                                 ([f"where the row draws no implant {_fmt(rest, dbu, y0)}"] if rest else []))
                out.append(finding("implant_edge_off", layer, x, beyond[0][0],
                                   f"{where} reaches beyond its band over {_fmt(beyond, dbu, y0)} ({what}); "
                                   f"{g.kind} profile: expected {_fmt(want, dbu, y0)}, found {_fmt(got, dbu, y0)}"))
            receded = _subtract(want, got)
            if receded and not g.near(s).is_empty():
                zones = db.Region([db.Box(x - ienc, lo - ienc, x + ienc, hi + ienc) for lo, hi in receded])
                hits = [p for p in g.near(s).each() if not (db.Region(p) & zones).is_empty()]
                if hits:
                    pieces = [p.bbox() for p in g.difftap.interacting(db.Region(hits)).each()]
                    near = min(pieces, key=lambda pb: abs((pb.left if s == "left" else pb.right) - x))
                    gap = near.left - x if s == "left" else x - near.right
                    out.append(finding("diff_near_receded_implant", layer, x, near.center().y,
                                       f"{where} recedes from its band over {_fmt(receded, dbu, y0)} ({g.kind} "
                                       f"profile {_fmt(want, dbu, y0)}, found {_fmt(got, dbu, y0)}); diff/tap "
                                       f"x {_um(near.left - x0, dbu):.3f}..{_um(near.right - x0, dbu):.3f}, "
                                       f"y {_um(near.bottom - y0, dbu):.3f}..{_um(near.top - y0, dbu):.3f} lies "
                                       f"{_um(gap, dbu):.3f} from the edge, within {R.implant_diff_enc:.3f} "
                                       f"(nsd.5a/psd.5a) of that stretch", len(pieces)))
    return out


def check(nets: layout_nets.CellNets, kind: str | None = None) -> list[Finding]:
    """Rules 1-6 on one cell. kind: our registry KIND; None infers it (tap shapes, no gate -> tap)."""
    return check_geometry(geometry_of(nets, kind), nets.dbu)


def check_layout(layout: db.Layout, cells: list[str] | None = None,
                 kinds: dict[str, str] | None = None) -> tuple[int, list[Finding]]:
    """check() over `cells` (default: every cell with areaid.sc); kinds: {cell: KIND}, else inferred."""
    return over_cells(check, layout, cells, kinds or {})

# --------------------------------------------------------------------------------------------
# Block rules
# --------------------------------------------------------------------------------------------
@dataclass
class Placed:
    geom: Geometry
    trans: db.ICplxTrans
    box: db.Box                      # placed box (top-cell dbu)

    def label(self, dbu: float) -> str:
        return f"{self.geom.name}@({_um(self.box.left, dbu):.3f}, {_um(self.box.bottom, dbu):.3f})"

    def local_side(self, side: str) -> str:
        """The local side edge that lands on the placed box's `side`."""
        at = self.trans * db.Point(self.geom.box.left, self.geom.box.center().y)
        mirrored = at.x != self.box.left
        return side if not mirrored else ("right" if side == "left" else "left")

    def ys(self, intervals: Intervals) -> Intervals:
        """Local y-intervals as placed."""
        out = []
        for a, b in intervals:
            ya = (self.trans * db.Point(self.geom.box.left, a)).y
            yb = (self.trans * db.Point(self.geom.box.left, b)).y
            out.append((min(ya, yb), max(ya, yb)))
        return _merge(out)

    def drawn(self, side: str, layer: str) -> Intervals:
        return self.ys(self.geom.edge(self.local_side(side), layer))

    def near(self, side: str) -> db.Region:
        """The diffusion and tap near the placed box's `side` (Geometry.near), as placed."""
        return self.geom.near(self.local_side(side)).transformed(self.trans)

    def expected(self, layer: str) -> Intervals:
        return self.ys(_shift(row_profile(self.geom.kind, self.geom.rows)[layer], self.geom.box.bottom))

    def band(self, row: tuple[int, int]) -> tuple[int, int] | None:
        """The nwell band (placed y) of the local row that lands on the placed row `row`."""
        g = self.geom
        h = tech.um(ROW.height)
        for k in range(g.rows):
            lo, hi = self.ys(((g.box.bottom + k * h, g.box.bottom + (k + 1) * h),))[0]
            if (lo, hi) == row:
                a, b = _row_y(k, tech.um(ROW.nwell_bottom)), _row_y(k, tech.um(ROW.height + ROW.nwell_over_top))
                local = ((g.box.bottom + min(a, b), g.box.bottom + max(a, b)),)
                return self.ys(local)[0]
        return None


def placements(layout: db.Layout, top: db.Cell) -> list[Placed]:
    """Every standard cell placed below `top` (layout_nets.placed_cells), with its wells' geometry."""
    geoms: dict[str, Geometry] = {}
    out: list[Placed] = []
    for p in layout_nets.placed_cells(layout, top.name):
        if p.cell not in geoms:
            geoms[p.cell] = geometry_from_layout(layout, layout.cell(p.cell))
        g = geoms[p.cell]
        out.append(Placed(g, p.trans, g.box.transformed(p.trans)))
    return out


def group_rows(placed: list[Placed]) -> dict[tuple[int, int], list[Placed]]:
    return layout_nets.rows(placed, tech.um(ROW.height))


def _clip(intervals: Intervals, lo: int, hi: int) -> Intervals:
    return tuple((max(a, lo), min(b, hi)) for a, b in intervals if min(b, hi) > max(a, lo))


def _joint(a: Placed, b: Placed, row: tuple[int, int], where: str, dbu: float, finding) -> list[Finding]:
    """Rule 8 at the joint of `a` (left) and `b` (right): per implant, a finding naming the masters
    at fault, or none."""
    out: list[Finding] = []
    x = a.box.right
    reach, enc = tech.um(ROW.rail_implant_band), tech.um(R.implant_diff_enc)
    lo, hi = row[0] - reach, row[1] + reach
    sides = ((a, "right"), (b, "left"))
    for layer in IMPLANTS:
        faults: list[str] = []
        ys: list[int] = []
        why: list[str] = []
        told: list[str] = []
        receded: list[tuple[int, int]] = []
        for p, side in sides:
            drawn = _clip(p.drawn(side, layer), lo, hi)
            band = _clip(p.expected(layer), lo, hi)
            told.append(f"{p.label(dbu)} ({p.geom.kind}) {_fmt(drawn, dbu)} (row: {_fmt(band, dbu)})")
            beyond = _subtract(drawn, band)
            if beyond:
                faults.append(p.geom.name)
                ys.append(beyond[0][0])
                why.append(f"{p.label(dbu)} reaches beyond its band over {_fmt(beyond, dbu)}")
            receded += _subtract(band, drawn)
        if receded:
            stretch = _merge(receded)
            zones = db.Region([db.Box(x - enc, c - enc, x + enc, d + enc) for c, d in stretch])
            for p, side in sides:
                near = p.near(side)
                if near.is_empty():
                    continue
                hits = near & zones
                if not hits.is_empty():
                    faults.append(p.geom.name)
                    hb = hits.bbox()
                    ys.append(hb.bottom)
                    why.append(f"diff/tap of {p.label(dbu)} (y {_um(hb.bottom, dbu):.3f}..{_um(hb.top, dbu):.3f}) "
                               f"lies within {R.implant_diff_enc:.3f} (nsd.5a/psd.5a) of the joint where the "
                               f"{layer} recedes over {_fmt(stretch, dbu)}")
        if not faults:
            continue
        out.append(finding("row_implant_mismatch", layer, x, min(ys),
                           f"{where}, x={_um(x, dbu):.3f}: {layer} of {told[0]} against {told[1]}: "
                           + "; ".join(why), ", ".join(dict.fromkeys(faults))))
    return out


def check_rows(layout: db.Layout, top: str | None = None) -> list[Finding]:
    """Rules 7 and 8 over a placed/routed block: `top` (default: the layout's only top cell)."""
    cell = layout_nets.top_cell(layout, top)
    top = cell.name
    dbu = layout.dbu
    out: list[Finding] = []

    def finding(kind: str, layer: str, x: int, y: int, detail: str, node: str = "") -> Finding:
        return Finding(CHECK, kind, top, node, layer, _um(x, dbu), _um(y, dbu), None, detail)

    for number, (row, members) in enumerate(group_rows(placements(layout, cell)).items()):
        where = f"row {number} (y {_um(row[0], dbu):.3f}..{_um(row[1], dbu):.3f})"
        bands = Counter(b for b in (p.band(row) for p in members) if b is not None)
        if bands:
            lo, hi = bands.most_common(1)[0][0]
            left = min(p.box.left for p in members)
            right = max(p.box.right for p in members)
            nwell = db.Region()
            for p in members:
                nwell.insert(p.geom.nwell.transformed(p.trans))
            for piece in (db.Region(db.Box(left, lo, right, hi)) - nwell.merged()).merged().each():
                pb = piece.bbox()
                over = [p.label(dbu) for p in members if p.box.left < pb.right and p.box.right > pb.left]
                who = ", ".join(over) if over else "no cell placed there"
                out.append(finding("row_nwell_gap", "nwell", pb.center().x, pb.center().y,
                                   f"{where}: no nwell over x {_um(pb.left, dbu):.3f}..{_um(pb.right, dbu):.3f}, "
                                   f"y {_um(pb.bottom, dbu):.3f}..{_um(pb.top, dbu):.3f} of the band "
                                   f"{_um(lo, dbu):.3f}..{_um(hi, dbu):.3f}; under: {who}"))
        for a, b in zip(members, members[1:]):
            if a.box.right == b.box.left:
                out += _joint(a, b, row, where, dbu, finding)
    return out


# --------------------------------------------------------------------------------------------
# The kit, judged (each kind that fires on sky130_fd_sc_hd: the kit's fault, or a rule not known here)
# --------------------------------------------------------------------------------------------
KIT_VERDICT: dict[str, str] = {
    "implant_edge_off":
        "All 24 on the 6 two-row isolated-well level shifters with taps (lpflow_lsbuf_*isowell_tap_*): each "
        "side column is a tap column drawing the tap profile, while the cell, having gates, is judged by "
        "the logic profile. Not a fault of the kit: placed between inv_1 and tapvpwrvgnd_1 they break no "
        "implant width, space or enclosure rule. A rule the check lacks (a profile per side column and row "
        "half), not mended: it needs a kind per column, which no cell of ours has yet. (Mended already: "
        "114 edges of 87 cells whose psdm recedes at a side edge, e.g. dfxtp_1 1.685, decap_4 1.485, are "
        "no longer findings; a receding edge is judged by diff_near_receded_implant, which none trips.)",
    "nwell_band_open":
        "All 10 on the 7 two-row isolated-well level shifters. 7: the band's nwell is split into three "
        "pieces (an island 1.27 um from either, nwell.2a): the cells' purpose, but a true statement about "
        "the row (two wells, each to be tapped), kept for the placer. 3 (the _4 cells): the nwell passes "
        "the right edge by 0.045 um, not 0.19; a neighbour drawn to the row closes it, so not a fault at "
        "any abutment. (Mended already: the flip-flops' inner notches, 13 findings, keep both side zones "
        "and the run and are no longer findings.)",
}
