"""Grid and site: a standard cell fits the unithd site, everything is on the manufacturing grid, and
its signal pins stand on the track grid; in a placed block, every cell stands on the site grid.

Cell rules (check "grid_site", `check(nets)`), judged on CellNets alone, in database units (exact
integers; every length from kontaktlint.tech: the site tech.ROW, the grid tech.GRID_UM, the tracks
tech.track_x / tech.track_y):

    no_prboundary       the cell has no prBoundary shape (tech.LAYERS["prboundary"]), nor the
                        outline the kit draws instead (tech.LAYERS["outline"], 236/0): either
                        stands for the cell box below (the kit report found every kit cell drawn
                        with the outline and none with prBoundary: mended, a rule it lacked).
    no_areaid           the cell has no areaid.standardc shape (tech.LAYERS["areaid_sc"]).
    boundary_mismatch   both exist, but they are not each one rectangle (after merging the shapes
                        of the layer) equal to the other.
    origin_off          the cell box (the prBoundary bbox, else the areaid.sc bbox) does not have
                        its lower-left corner at (0, 0).
    width_not_sites     the cell box width is not a whole multiple of ROW.site_width (0.46 um).
    height_off          the cell box height is not a whole number of rows of ROW.height (2.72 um;
                        the kit's double-height level shifters are 5.44: mended, a rule it lacked).
    off_grid_vertex     a vertex of a drawn polygon (every layer of nets.drawn, as drawn: not
                        merged, so a vertex hidden under another shape still counts) or a label
                        position is not on the GRID_UM (0.005 um) grid. One finding per layer (a
                        label purpose key for labels), with the number of off-grid vertices and
                        the lowest-left one as location.
    pin_off_track       a signal pin (nets.signal_pins(): a label on li1 or met1 whose node is not
                        a rail) has a label that does not stand on a track point
                        x = tech.track_x(i), y = tech.track_y(j) for integers i, j, in the cell's
                        own coordinates (not relative to its box: a cell shifted off the origin
                        has its pins off track too). One finding per pin name: location of its
                        first off-track label, count = its off-track labels, detail = the axes
                        that miss and the offsets to the nearest track.

How "pins centred on the track grid" is read: the pin's label, which is where the router is told
the pin is (Magic writes the LEF port from the pin shape under the label and the router aims at the
track crossings), must sit on a track crossing in both x and y. The pin shape around it is not
judged here (the LEF check compares pin shapes). A label counts as the pin's position; a pin with
several labels must have every one on a crossing.

`kind` (the registry KIND of our cells, None for a kit cell) is not needed: every rule holds for
every kind of cell (a fill, decap or tap has no signal pin, so pin_off_track cannot fire on it).
When neither prBoundary nor areaid.sc exists, only no_prboundary, no_areaid, off_grid_vertex and
pin_off_track are judged (there is no box to judge origin, width and height on).

Block rule (`check_placement(layout, top)`), over a placed or routed block GDS: every instance at
any depth under `top` of a cell carrying areaid.sc among its own shapes (a standard cell; the walk
does not descend into it, and descends into any other cell holding one below) is placed by its
full transformation from `top`. Its placed box is its own areaid.sc bbox, transformed.

    inst_bad_orientation  the transformation is not one of R0, MX (DEF FS), MY (DEF FN), R180
                          (DEF S), or has a magnification: such an instance is not judged further.
    inst_off_site         the placed box's left edge modulo ROW.site_width is not the residue
                          that most instances share (the core's site origin in x).
    inst_off_row          the placed box's bottom edge modulo ROW.height is not the residue that
                          most instances share (the core's row origin in y).
    inst_row_flip         the instance's vertical flip (MX and R180 flip, R0 and MY do not) does
                          not agree with its row's. Rows alternate N / FS as a placer lays them
                          out (each rail shared by two rows), so a row's flip is its index parity
                          (row index = bottom edge over ROW.height) combined with one phase for
                          the whole block, the phase taken from the majority of the instances. An
                          instance off its row is not judged for flip.
Every block finding names the instance's cell in `cell`, the placed box's lower-left corner in
x/y (um, top coordinates), and in `detail` the instance path (parent cell names and instance
indices from the top, with the instance's name property where the GDS carries one).
"""
from __future__ import annotations

from collections import Counter
from collections.abc import Callable

import klayout.db as db

from kontaktlint import layout_nets, tech
from kontaktlint.checks import Finding, over_cells

CHECK = "grid_site"
KINDS: dict[str, str] = {
    "no_prboundary": "the cell has no prBoundary shape",
    "no_areaid": "the cell has no areaid.standardc shape",
    "boundary_mismatch": "prBoundary and areaid.sc are not each one rectangle equal to the other",
    "origin_off": "the cell box's lower-left corner is not at (0, 0)",
    "width_not_sites": "the cell box width is not a whole number of unithd sites",
    "height_off": "the cell box height is not a whole number of rows",
    "off_grid_vertex": "a polygon vertex or a label position is off the manufacturing grid",
    "pin_off_track": "a signal pin's label does not stand on a track crossing",
    "inst_off_site": "a placed standard cell's left edge is off the core's site grid",
    "inst_off_row": "a placed standard cell's bottom edge is off the core's row grid",
    "inst_row_flip": "a placed standard cell is flipped against its row",
    "inst_bad_orientation": "a placed standard cell has an orientation other than R0, MX, MY, R180",
}
# The kit (sky130_fd_sc_hd, 446 cells with areaid.sc) as this check sees it, one line a kind that
# fires on it: a real fault of the kit's layout, or a rule the check does not know yet.
KIT_VERDICT: dict[str, str] = {
    "no_prboundary": "a fault of the kit's data, no mask affected: the 13 fill, tap and probe cells (fill_1..8, "
                     "ef fill_2..8, tap_1/2, tapvgnd*, tapvpwrvgnd_1, probec_p_8) draw neither prBoundary (235/4) "
                     "nor the outline (236/0) every other kit cell carries; areaid.sc and the LEF SIZE still give "
                     "the site. (Mended: the check first asked for 235/4 alone and flagged all 446; the kit's "
                     "cell box is its 236/0 outline, which the check now reads.)",
    "boundary_mismatch": "a fault of the kit's data, no mask affected: the 7 double-height "
                         "lpflow_lsbuf_*isowell* level shifters draw their 236/0 outline over the lower row only "
                         "(2.72 um) while areaid.sc and the LEF SIZE span both rows (5.44 um).",
    "height_off": "(mended, none left: the check first asked for one row; the 7 double-height level shifters "
                  "are two whole rows by design, and a whole number of rows is now the rule)",
    "off_grid_vertex": "real fault of the kit's data, no mask affected: only labels (a222oi_1 VPWR/VPB at "
                       "y=2.598, VNB at 0.123; a2111oi_1 VNB at 0.018; the 7 double-height lsbufs' VPWR at "
                       "2.598) and a2111oi_1's pwell pin shape 122/16 (y=-0.067) are off the 0.005 um grid",
    "pin_off_track": "not a fault of the kit's layout, and not mended: the rule is our library's (its pins "
                     "centred on the track grid, the spec's), which the kit does not follow: it puts its pin "
                     "labels on the y tracks (3538 of 3594 signal-pin labels) but on the x tracks for only "
                     "1391 of 3594 (inv_1's Y at x=0.905; most misses 0.005 or 0.025 um). Whether the router "
                     "reaches a pin is pin_access's question. Of the 49 pins off in y, 16 are KAPWR (a power "
                     "pin, taken for a signal pin as its met1 does not run edge to edge), 14 in the "
                     "double-height lsbufs, 7 in a222oi_1 (y=1.175), 12 flip-flop/latch pins.",
}
# allowed placements by klayout.db Trans code (rotation and mirror), and their DEF-like names
ALLOWED = {db.Trans.R0.rot: "R0", db.Trans.M0.rot: "MX", db.Trans.M90.rot: "MY", db.Trans.R180.rot: "R180"}
FLIPPED = {db.Trans.M0.rot, db.Trans.R180.rot}      # vertically flipped (DEF FS and S)


def _dbu(um_value: float, dbu: float) -> int:
    return int(round(um_value / dbu))


def _um(value: int, dbu: float) -> float:
    return round(value * dbu, 6)


def _one_box(region: db.Region) -> db.Box | None:
    merged = region.merged()
    if merged.count() != 1:
        return None
    poly = next(merged.each())
    return poly.bbox() if poly.is_box() else None


def _on_track(value: int, x0: float, pitch: float, track: Callable[[int], float], dbu: float) -> tuple[bool, int]:
    """(on a track, offset to the nearest track in dbu) for a coordinate `value` (dbu)."""
    i = round((value * dbu - x0) / pitch)
    nearest = _dbu(track(i), dbu)
    return value == nearest, value - nearest


def _box_findings(nets: layout_nets.CellNets, f: Callable[..., Finding]) -> list[Finding]:
    prb, asc = nets.drawn.get("prboundary", db.Region()), nets.drawn.get("areaid_sc", db.Region())
    if prb.is_empty():
        prb = nets.drawn.get("outline", db.Region())      # the kit's cell outline, 236/0
    out: list[Finding] = []
    if prb.is_empty():
        out.append(f("no_prboundary", "prboundary", 0, 0, detail="no prBoundary (235/4) or outline (236/0) shape"))
    if asc.is_empty():
        out.append(f("no_areaid", "areaid_sc", 0, 0, detail="no areaid.standardc shape"))
    if not prb.is_empty() and not asc.is_empty():
        pb, ab = _one_box(prb), _one_box(asc)
        if pb is None or ab is None or pb != ab:
            where = (pb or prb.bbox())
            what = []
            if pb is None:
                what.append(f"prBoundary is {prb.merged().count()} shape(s), not one rectangle")
            if ab is None:
                what.append(f"areaid.sc is {asc.merged().count()} shape(s), not one rectangle")
            if not what:
                what.append(f"prBoundary {pb} != areaid.sc {ab} (dbu)")
            out.append(f("boundary_mismatch", "prboundary", where.left, where.bottom, detail="; ".join(what)))
    if prb.is_empty() and asc.is_empty():
        return out
    key = "prboundary" if not prb.is_empty() else "areaid_sc"
    box = (prb if key == "prboundary" else asc).bbox()
    dbu = nets.dbu
    if box.left != 0 or box.bottom != 0:
        out.append(f("origin_off", key, box.left, box.bottom,
                     detail=f"lower-left at ({_um(box.left, dbu)}, {_um(box.bottom, dbu)}) um, not (0, 0)"))
    site = _dbu(tech.ROW.site_width, dbu)
    if box.width() % site != 0:
        out.append(f("width_not_sites", key, box.right, box.bottom,
                     detail=f"width {_um(box.width(), dbu)} um = {box.width() // site} sites + "
                            f"{_um(box.width() % site, dbu)} um (site {tech.ROW.site_width} um)"))
    height = _dbu(tech.ROW.height, dbu)
    if box.height() == 0 or box.height() % height != 0:       # one row, or several (a multi-row cell)
        out.append(f("height_off", key, box.left, box.top,
                     detail=f"height {_um(box.height(), dbu)} um, not a whole number of rows of {tech.ROW.height} um"))
    return out


def _grid_findings(nets: layout_nets.CellNets, f: Callable[..., Finding]) -> list[Finding]:
    grid = _dbu(tech.GRID_UM, nets.dbu)
    out: list[Finding] = []
    for key in sorted(nets.drawn):
        region = nets.drawn[key]
        if region.is_empty():
            continue
        as_drawn = region.dup()
        as_drawn.merged_semantics = False
        markers = as_drawn.grid_check(grid, grid)
        if markers.is_empty():
            continue
        points = sorted((ep.first.p1.x, ep.first.p1.y) for ep in markers.each())
        x, y = points[0]
        out.append(f("off_grid_vertex", key, x, y, count=len(points),
                     detail=f"{len(points)} vertices off the {tech.GRID_UM} um grid"))
    off: dict[str, list[tuple[int, int, str]]] = {}
    for label in nets.labels:
        if label.x % grid or label.y % grid:
            off.setdefault(label.layer, []).append((label.x, label.y, label.text))
    for key in sorted(off):
        points = sorted(off[key])
        x, y, text = points[0]
        out.append(f("off_grid_vertex", key, x, y, count=len(points), node=text,
                     detail=f"{len(points)} label(s) off the {tech.GRID_UM} um grid"))
    return out


def _pin_findings(nets: layout_nets.CellNets, f: Callable[..., Finding]) -> list[Finding]:
    row, dbu = tech.ROW, nets.dbu
    out: list[Finding] = []
    for name, _node in nets.signal_pins():
        labels = [lb for lb in nets.labels if lb.text == name and lb.layer in ("li1_label", "met1_label")]
        misses = []
        for lb in labels:
            on_x, dx = _on_track(lb.x, row.track_x0, row.track_pitch_x, tech.track_x, dbu)
            on_y, dy = _on_track(lb.y, row.track_y0, row.track_pitch_y, tech.track_y, dbu)
            if not (on_x and on_y):
                axes = ("x" if not on_x else "") + ("y" if not on_y else "")
                misses.append((lb, axes, dx, dy))
        if misses:
            lb, axes, dx, dy = misses[0]
            out.append(f("pin_off_track", lb.layer.replace("_label", ""), lb.x, lb.y, count=len(misses), node=name,
                         detail=f"{len(misses)} of {len(labels)} label(s) off track; first off in {axes} by "
                                f"({_um(dx, dbu)}, {_um(dy, dbu)}) um from the nearest crossing; all: "
                                + ", ".join(f"({_um(m[0].x, dbu)}, {_um(m[0].y, dbu)}) off {m[1]}" for m in misses)))
    return out


def check(nets: layout_nets.CellNets, kind: str | None = None) -> list[Finding]:
    """Every cell rule of the module docstring on one extracted cell; `kind` is not needed."""
    dbu = nets.dbu

    def f(k: str, layer: str, x: int, y: int, count: int | None = None, node: str = "", detail: str = "") -> Finding:
        return Finding(CHECK, k, nets.cell, node, layer, _um(x, dbu), _um(y, dbu), count, detail)

    return _box_findings(nets, f) + _grid_findings(nets, f) + _pin_findings(nets, f)


def check_layout(layout: db.Layout, cells: list[str] | None = None) -> tuple[int, list[Finding]]:
    """check() over `cells` (default: every cell with areaid.sc): (cells checked, findings)."""
    return over_cells(check, layout, cells)

# --------------------------------------------------------------------------------------------
# Block: placement on the site grid
# --------------------------------------------------------------------------------------------
def _orientation(t: db.ICplxTrans) -> tuple[int | None, str]:
    """(Trans code, DEF-like name) of an allowed placement, (None, description) otherwise."""
    if t.is_mag() or not t.is_ortho():
        return None, f"angle {t.angle} mag {t.mag}{' mirrored' if t.is_mirror() else ''}"
    code = t.s_trans().rot
    name = ALLOWED.get(code)
    if name is None:
        return None, str(t.s_trans()).split(" ")[0]
    return code, name


def check_placement(layout: db.Layout, top: str | None = None) -> list[Finding]:
    """The block rule of the module docstring over every standard cell placed under `top`."""
    dbu = layout.dbu
    site, height = _dbu(tech.ROW.site_width, dbu), _dbu(tech.ROW.height, dbu)
    findings: list[Finding] = []
    judged: list[tuple[layout_nets.Placed, int, str]] = []

    def f(k: str, p: layout_nets.Placed, detail: str) -> Finding:
        return Finding(CHECK, k, p.cell, "", "areaid_sc", _um(p.box.left, dbu), _um(p.box.bottom, dbu), None,
                       f"{p.path}: {detail}")

    for p in layout_nets.placed_cells(layout, top):
        code, name = _orientation(p.trans)
        if code is None:
            findings.append(f("inst_bad_orientation", p, f"orientation {name}"))
            continue
        judged.append((p, code, name))
    if not judged:
        return findings
    x_res = Counter(p.box.left % site for p, _, _ in judged)
    y_res = Counter(p.box.bottom % height for p, _, _ in judged)
    x0 = min(x_res.items(), key=lambda kv: (-kv[1], kv[0]))[0]
    y0 = min(y_res.items(), key=lambda kv: (-kv[1], kv[0]))[0]
    on_row: list[tuple[layout_nets.Placed, int, bool, str]] = []
    for p, code, name in judged:
        rx, ry = p.box.left % site, p.box.bottom % height
        if rx != x0:
            findings.append(f("inst_off_site", p, f"x residue {_um(rx, dbu)} um, the core's {_um(x0, dbu)} um "
                                                  f"(site {tech.ROW.site_width} um)"))
        if ry != y0:
            findings.append(f("inst_off_row", p, f"y residue {_um(ry, dbu)} um, the core's {_um(y0, dbu)} um "
                                                 f"(row {tech.ROW.height} um)"))
            continue
        row = (p.box.bottom - y0) // height
        on_row.append((p, row, code in FLIPPED, name))
    phase = Counter((flip ^ (row % 2 == 1)) for _, row, flip, _ in on_row)
    if on_row:
        expected_phase = phase[True] > phase[False]
        for p, row, flip, name in on_row:
            row_flip = expected_phase ^ (row % 2 == 1)
            if flip != row_flip:
                findings.append(f("inst_row_flip", p, f"{name} in row {row}, whose cells are "
                                                      f"{'flipped (MX/R180)' if row_flip else 'unflipped (R0/MY)'}"))
    return findings
