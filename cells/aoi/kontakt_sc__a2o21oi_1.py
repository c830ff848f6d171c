"""kontakt_sc__a2o21oi_1: Y = !(A1.A2 + C1.(B1 + B2)), the notes' figure 2.5 (their A, B, C, D, E are
A1, A2, C1, B1, B2), the library's spare AOI; 16 sites (7.36 x 2.72).

Topology (cells/aoi/kontakt_sc__a2o21oi_1.spice): pull-down nA1-nA2 in series (Y-n1-VGND) beside
nC1 in series with nB1||nB2 (Y-n2-VGND); pull-up pA1||pA2 (VPWR-p1) in series with pC1 (p1-Y)
beside pB1-pB2 (p1-p2-Y).

Sizing (the notes' rule, kontaktlint/checks/sizing_lint.py: unit x the deepest rail-to-output path
through the device; fingers of one device share gate and s/d pair and are summed):
  nA1, nA2, nC1, nB1, nB2   2 x 0.64 = 1.28, two fingers of 0.64 each (every NMOS path is 2 deep)
  pA1, pA2, pB1, pB2        3 x 0.985 = 2.955, three fingers of 0.985 (VPWR-p1-p2-Y, 3 deep)
  pC1                       2 x 0.985 = 1.97, two fingers of 0.985 (VPWR-p1-Y, 2 deep)
14 PMOS and 10 NMOS fingers, L 0.15; pfet_01v8_hvt and nfet_01v8 in the frame's bands.

Width. The PMOS row is one diffusion of 14 fingers, 15 s/d columns (an Euler path: p1 and Y are
the odd nodes). 8 of its fingers (pB1, pB2, pC1: every finger not touching VPWR) lie between two
signal columns. A signal column cannot enclose its licon next to the rail by 0.08 along the column
(the rail's li1 leaves 0.045 above the top PMOS licon, 0.05 below the bottom NMOS one), so li.5
asks 0.08 on both sides there: its li1 is 0.33 wide, and two such straps 0.175 apart need 0.51
between columns (licon to gate 0.095). The 6 pA fingers, beside a VPWR strap of 0.17, stand at
0.44 (licon to gate 0.06). 15 x 0.17 + 14 x 0.15 + 8 x 0.19 + 6 x 0.12 + 2 x 0.045 = 6.98, with
0.19 to each side edge: 16 sites. 15 sites (6.90) cannot hold it even at the rules (pitches 0.50
and 0.43, enclosure 0.04: 6.83 + 2 x 0.135 = 7.10).

Floor plan (um, origin at the lower-left corner; fets from our fet PCell, li1 drawn here):
  PMOS: p-diff 0.19-7.17 x 1.49-2.475, two fets sharing column c8: 8 fingers at licon-gate 0.095
    (g0..g7, pitch 0.51) and 6 at 0.06 (g8..g13, pitch 0.44). Columns c0..c14 (x0 0.235 + 0.51 k to
    c8 4.315, then + 0.44: 4.755 .. 6.955), three licons each (y 1.555, 1.90, 2.245):
      c0 Y |C1| c1 p1 |C1| c2 Y |B2| c3 p2 |B2| c4 Y |B2| c5 p2 |B1| c6 p1 |B1| c7 p2 |B1| c8 p1
      |A2| c9 VPWR |A2| c10 p1 |A2| c11 VPWR |A1| c12 p1 |A1| c13 VPWR |A1| c14 p1
    gates x0 0.50 + 0.51 k (g0..g7), 4.545 + 0.44 k (g8..g13).
  NMOS: n-diff 0.245-0.885 in two pieces (gap 0.69). Piece 1 0.19-4.02: C1 C1 B2 B2 on g0..g3
    (licon-gate 0.095, columns n2 0.235 | Y 0.745 | n2 1.255 | VGND 1.765 | n2 2.275), the n2
    diffusion run on under g4 (a PMOS-only gate) into B1 B1 on g5, g6 (n2 2.785 | VGND 3.295 |
    n2 3.805). Piece 2 4.71-6.87: A2 A2 on g9, g10 (licon-gate 0.06: n1 4.755 | VGND 5.195 |
    n1 5.635) and A1 A1 sharing n1 5.635 (licon-gate 0.095: gates 5.90, 6.41, Y 6.145, n1 6.655).
    Two licons a column (y 0.31, 0.655). nA1 and nC1 lie between two signal columns (pitch 0.51).
  Poly: every PMOS gate ends in its end cap at 1.355, every NMOS gate at 1.02; each input's gates
    meet in one bar across the gap (x from its first to its last gate, y 0.995-1.36): C1 0.50-1.16,
    B2 1.52-2.69, B1 3.05-4.22, A2 4.545-5.575, A1 5.865-6.895, 0.285 to 0.36 apart. The shared
    poly columns are g0..g3, g5, g6, g9, g10; g4, g7, g8, g13 are PMOS-only; A1's NMOS fingers
    (pitch 0.51, between Y and n1) sit under its PMOS group (pitch 0.44) at 5.90 and 6.41, joined
    through the bar. Each bar carries a pad with two licons side by side (y 1.08-1.25, 0.195 above
    the n-diff, 0.24 below the p-diff, in the row's npc band as inv_2's), x 0.665/1.01 (C1),
    1.585/1.93 (B2), 3.425/3.77 (B1), 4.805/5.15 (A2), 6.185/6.53 (A1); pad 0.055 past them
    sideways, 0.085 above and below.
  li1: VPWR columns c9, c11, c13 up into the rail's li1, VGND columns (1.765, 3.295, 5.195) down
    into it; every signal column from 1.475 to 2.46 (PMOS) or 0.26 to 0.905 (NMOS), 0.33 wide over
    its rail-side licon (li.5). Inputs: one li1 island each over its two poly licons, y 1.08-1.30
    (0.175 from both halves' li1): C1 0.585-1.26, B2 1.505-2.18, B1 3.345-4.02, A2 4.725-5.40,
    A1 6.105-6.78.
  met1 (the internal nodes and Y; mcons on the columns' li1, met1 0.035/0.065 past them):
    A  p1 on c1, c6, c8, c10, c12, c14: body 2.195-2.335 (0.145 under the VPWR rail), pads
       2.095-2.335, x 0.68-7.19.
    B  p2 on c3, c5, c7: pads 1.81-2.05; c3 to c5 along 1.91-2.05 (0.145 under A), c5 to c7 along
       1.81-1.95 (under A's pad on c6).
    C  Y on c0, c2, c4: 1.465-1.665, pads to 1.705, x 0.145-2.605 (0.145 under B's pads); its
       bottom is set by the inputs' via stacks (below), its mcons 1.50-1.67 sit 0.025 above the
       PMOS li1's bottom. A via landing x 2.455-2.605, y 1.455-1.665 at its right end (track 2.53,
       1.53; its pad 0.15 from B's pad on c5, 0.16 from B2's pin pad at 2.07).
    N1 n2 on 0.235..3.805 and n1 on 4.755..6.655: body 0.385-0.525 (0.145 over the VGND rail), pads
       0.385-0.625.
    N2 Y on the NMOS Y columns 0.745 and 6.145: pads 0.67-0.91, body 0.77-0.91, x 0.145-6.38.
    Y riser 0.145-0.315 x 0.77-1.945 (track x 0.23) joins N2 and C along the left edge, clear of
    every island (the gap holds only the input islands), on up to hold a via at (0.23, 1.87) 0.365
    left of A's pad on c1.
    The bodies of A, B's links, N1 and N2 are 0.14 wide (met1.1, at the rule): each lies between two
    yield spacings (0.145) in a stack that leaves no more.
  Pins: inputs on li1 at track y 1.19: C1 x 0.69, 1.15; B2 1.61, 2.07; B1 3.45, 3.91; A2 4.83, 5.29;
    A1 6.21, 6.67. Each takes the router's whole stack, mcon + via1: the via1's met1 pad
    (0.15 + 2 x 0.085 by 0.15 + 2 x 0.055 = 0.32 x 0.26, it covers the mcon's 0.29 x 0.23) at
    y 1.06-1.32 keeps 0.145 from C above and 0.15 from N2 below (the builder checks every point).
    Y on met1 (its top layer), labels at (0.23, 1.19) and (0.23, 1.53); vias (their pads 0.145
    clear of other nets) land at (0.23, 1.19), (0.23, 1.53), (0.23, 1.87) and (2.53, 1.53).
Spacings at the rule: met1 width (above); licon to gate, enclosures and edge distances are one grid
step above their rules (0.06 / 0.045 / 0.19 >= 0.135), li1 and met1 spacings 0.175 / 0.145 or more,
poly 0.215 or more; the poly licons' npc enclosure is inv_2's (0.095 above, the row's band).
"""
from __future__ import annotations

import math

import klayout.db as db

from kontaktlint.tech import GRID_UM, ROW, RULES, UNIT_W_N, UNIT_W_P, track_x, track_y, yield_space
from cells.row import SIGNAL_LI_Y0, SIGNAL_LI_Y1, cell_width, draw_frame, draw_logic_implants, flatten, pin, power_pins
from pcells.draw import licon_array, paint
from pcells.geometry import Box, fet_geometry, snap, snap_half_up, span
from pcells.library import place

NAME = "kontakt_sc__a2o21oi_1"
SITES = 16
KIND = "logic"
PINS = {"A1": ("input", "signal"), "A2": ("input", "signal"), "B1": ("input", "signal"),
        "B2": ("input", "signal"), "C1": ("input", "signal"), "VGND": ("inout", "ground"),
        "VNB": ("inout", "ground"), "VPB": ("inout", "power"), "VPWR": ("inout", "power"),
        "Y": ("output", "signal")}
FUNCTION = {"Y": "!((A1&A2) | ((B1|B2)&C1))"}
LEF_CLASS = "CORE"
FOOTPRINT = "kontakt_a2o21oi"
KIT_EQUIVALENT = None
# The kit has no cell of this function; its smallest cells composing it: X = (B1|B2)&C1 (o21a_1),
# Y = !((A1&A2)|X) (a21oi_1), 6 + 4 sites.
_SUPPLIES = {"VGND": "VGND", "VNB": "VNB", "VPB": "VPB", "VPWR": "VPWR"}
KIT_COMPOSITION = (
    ("sky130_fd_sc_hd__o21a_1", {"A1": "B1", "A2": "B2", "B1": "C1", "X": "x", **_SUPPLIES}),
    ("sky130_fd_sc_hd__a21oi_1", {"A1": "A1", "A2": "A2", "B1": "x", "Y": "Y", **_SUPPLIES}),
)
SPARE = True

L = 0.15
W_N = UNIT_W_N          # every nfet finger: two a device (depth 2)
W_P = UNIT_W_P          # every pfet finger: three a device at depth 3, two for pC1 (depth 2)
GS = yield_space(RULES.licon_gate_space)        # 0.06: licon to gate, a finger beside a rail column
LIS = yield_space(RULES.li_space)               # 0.175
ENC_LI = RULES.li_licon_enc_dir                 # 0.08 (li.5)
STRAP_W = snap(RULES.licon_size + 2 * ENC_LI)   # 0.33: a signal column's li1 at its rail-side licon
# A finger between two signal columns: both straps 0.33 wide, 0.175 apart: gate space 0.0925 -> 0.095
GS_WIDE = round(math.ceil((STRAP_W + LIS - RULES.licon_size - L) / 2 / GRID_UM - 1e-9) * GRID_UM, 3)
DIFF_X0 = 0.19          # both diffusions start here; the PMOS (6.98) is centred in 7.36
N_Y = 0.245             # n-diff 0.245-0.885 (inv_2's band)
P_Y = 1.49              # p-diff 1.49-2.475
PAD_Y = 1.08            # poly licons 1.08-1.25 (inv_2's row)
ISLAND_TOP = 1.30       # input islands 1.08-1.30: 0.175 below the PMOS li1, 0.175 above the NMOS li1
ENC_M = yield_space(RULES.met1_mcon_enc)          # 0.035 met1 past an mcon across a line
ENC_M_DIR = yield_space(RULES.met1_mcon_enc_dir)  # 0.065 along it
M1S = yield_space(RULES.met1_space)               # 0.145
# the met1 pad of a via1 (met1-met2) dropped by the router on a pin's mcon: 0.32 x 0.26
VIA_PAD_W = snap(RULES.via_size + 2 * RULES.met1_via_enc_dir)
VIA_PAD_H = snap(RULES.via_size + 2 * RULES.met1_via_enc)

# Source/drain nets of the PMOS columns c0..c14 and the inputs of its gates g0..g13, left to right.
P_NETS = ("Y", "p1", "Y", "p2", "Y", "p2", "p1", "p2", "p1", "VPWR", "p1", "VPWR", "p1", "VPWR", "p1")
P_GATES = ("C1", "C1", "B2", "B2", "B2", "B1", "B1", "B1", "A2", "A2", "A2", "A1", "A1", "A1")
# NMOS: piece 1 = C1 C1 B2 B2 (g0..g3) + B1 B1 (g5, g6); piece 2 = A2 A2 (g9, g10) + A1 A1.
N_NETS_1 = ("n2", "Y", "n2", "VGND", "n2")
N_NETS_1B = ("n2", "VGND", "n2")
N_NETS_2 = ("n1", "VGND", "n1")
N_NETS_2B = ("n1", "Y", "n1")
# Tracks (x index) of each input's two pin points on track y 1.19, inside its poly's x range.
PIN_TRACKS = {"C1": (1, 2), "B2": (3, 4), "B1": (7, 8), "A2": (10, 11), "A1": (13, 14)}


class Fet:
    """A placed fet PCell (li1 drawn by the cell): absolute gates, licon columns, diffusion."""

    def __init__(self, cell: db.Cell, w: float, fingers: int, gs: float, x: float, y: float):
        g = fet_geometry(w, L, fingers, gate_space=gs)
        place(cell, "fet", {"w": w, "l": L, "fingers": fingers, "li_strips": False, "gate_space": gs}, x, y)
        self.gates = [b.moved(x, y) for b in g.gates]
        self.cols = [span(c.moved(x, y) for c in cuts) for cuts in g.licons]
        self.licons = [[c.moved(x, y) for c in cuts] for cuts in g.licons]
        self.diff = g.diff.moved(x, y)


def gate0(gs: float) -> float:
    """x of a fet's first gate from its diffusion's left edge."""
    return fet_geometry(1.0, L, 1, gate_space=gs).gates[0].x0


def col0(gs: float) -> float:
    """x of a fet's first licon column from its diffusion's left edge."""
    return fet_geometry(1.0, L, 1, gate_space=gs).sd_regions[0].x0


def _gap(a: Box, b: Box) -> float:
    dx = max(a.x0 - b.x1, b.x0 - a.x1)
    dy = max(a.y0 - b.y1, b.y0 - a.y1)
    return (dx * dx + dy * dy) ** 0.5 if dx > 0 and dy > 0 else max(dx, dy)


def check_gap(a: Box, b: Box, space: float, what: str) -> None:
    gap = _gap(a, b)
    if gap < space - 1e-6:
        raise RuntimeError(f"{NAME}: {what}: {gap:.3f} < {space}")


def build(layout: db.Layout) -> db.Cell:
    cell = layout.create_cell(NAME)
    w = cell_width(SITES)
    draw_frame(cell, SITES)
    draw_logic_implants(cell, SITES)
    size = RULES.licon_size
    half_li = ROW.li_rail_width / 2

    # ---------------- PMOS: one diffusion, two fets sharing column c8 ----------------
    pw = Fet(cell, W_P, 8, GS_WIDE, DIFF_X0, P_Y)
    pn = Fet(cell, W_P, 6, GS, snap(pw.cols[8].x0 - col0(GS)), P_Y)
    if pn.cols[0] != pw.cols[8] or abs(snap(w - pn.diff.x1) - DIFF_X0) > 1e-9:
        raise RuntimeError(f"{NAME}: the PMOS fets do not share c8 or are not centred")
    pg = pw.gates + pn.gates
    pc = pw.cols + pn.cols[1:]

    # ---------------- NMOS: two diffusions ----------------
    na = Fet(cell, W_N, 4, GS_WIDE, DIFF_X0, N_Y)                               # g0..g3
    nb = Fet(cell, W_N, 2, GS_WIDE, snap(pg[5].x0 - gate0(GS_WIDE)), N_Y)      # g5, g6
    paint(cell, "diff", Box(snap(na.diff.x1 - 0.005), N_Y, snap(nb.diff.x0 + 0.005), snap(N_Y + W_N)))
    nc = Fet(cell, W_N, 2, GS, snap(pg[9].x0 - gate0(GS)), N_Y)                # g9, g10
    nd = Fet(cell, W_N, 2, GS_WIDE, snap(nc.cols[2].x0 - col0(GS_WIDE)), N_Y)  # A1 A1
    if [g.x0 for g in na.gates] != [g.x0 for g in pg[:4]] or nb.cols[0].x0 - na.cols[4].x1 < size:
        raise RuntimeError(f"{NAME}: NMOS piece 1 off the PMOS gates")
    if nd.cols[0] != nc.cols[2] or nc.diff.x0 - nb.diff.x1 < yield_space(RULES.difftap_space) - 1e-9:
        raise RuntimeError(f"{NAME}: NMOS piece 2 misplaced")
    if nd.diff.x1 > w - DIFF_X0 + 1e-9:
        raise RuntimeError(f"{NAME}: NMOS piece 2 runs past the PMOS")
    n_cols = list(zip(na.cols, N_NETS_1)) + list(zip(nb.cols, N_NETS_1B)) + \
        list(zip(nc.cols, N_NETS_2)) + list(zip(nd.cols[1:], N_NETS_2B[1:]))
    n_gates = {"C1": na.gates[:2], "B2": na.gates[2:], "B1": nb.gates, "A2": nc.gates, "A1": nd.gates}

    # ---------------- li1 of the source/drain columns ----------------
    for col, net in zip(pc, P_NETS):
        bottom = snap(col.y0 - ENC_LI)                      # 1.475
        if net == "VPWR":
            paint(cell, "li1", Box(col.x0, bottom, col.x1, snap(ROW.height + half_li)))
            continue
        top_licon_y0 = snap(col.y1 - size)
        paint(cell, "li1", Box(col.x0, bottom, col.x1, SIGNAL_LI_Y1))
        paint(cell, "li1", Box(snap(col.x0 - ENC_LI), top_licon_y0, snap(col.x1 + ENC_LI), SIGNAL_LI_Y1))
    for col, net in n_cols:
        top = snap(col.y1 + ENC_LI)                         # 0.905
        if net == "VGND":
            paint(cell, "li1", Box(col.x0, -half_li, col.x1, top))
            continue
        bottom_licon_y1 = snap(col.y0 + size)
        paint(cell, "li1", Box(col.x0, SIGNAL_LI_Y0, col.x1, top))
        paint(cell, "li1", Box(snap(col.x0 - ENC_LI), SIGNAL_LI_Y0, snap(col.x1 + ENC_LI), bottom_licon_y1))

    # ---------------- inputs: poly bars, pads, licons and li1 islands in the gap ----------------
    n_top = snap(N_Y + W_N)
    enc_p = yield_space(RULES.poly_licon_enc)               # 0.055 sideways
    enc_p_dir = yield_space(RULES.poly_licon_enc_dir)       # 0.085 above and below
    # each input's bar spans the gap from its pad's bottom (a bar starting higher leaves poly.2
    # notches between its pad and the NMOS gates) to the PMOS gates' end caps
    bar_y0 = snap(PAD_Y - enc_p_dir)                        # 0.995, 0.11 above the n-diff
    bar_y1 = snap(pg[0].y0 + 0.005)
    pitch = snap(size + yield_space(RULES.licon_space))
    polys, islands = {}, {}
    for name, (t0, t1) in PIN_TRACKS.items():
        gates = [g for g, n in zip(pg, P_GATES) if n == name] + list(n_gates[name])
        bar = Box(min(g.x0 for g in gates), bar_y0, max(g.x1 for g in gates), bar_y1)
        mid = (track_x(t0) + track_x(t1)) / 2
        x0 = snap_half_up(mid - (size + pitch) / 2)
        cuts = licon_array(cell, Box(x0, PAD_Y, snap(x0 + size + pitch), snap(PAD_Y + size)), 0.0, 0.0, max_rows=1)
        if len(cuts) != 2:
            raise RuntimeError(f"{NAME}: {name} holds {len(cuts)} poly licons")
        s = span(cuts)
        pad = Box(snap(s.x0 - enc_p), snap(s.y0 - enc_p_dir), snap(s.x1 + enc_p), snap(s.y1 + enc_p_dir))
        paint(cell, "poly", bar)
        paint(cell, "poly", pad)
        polys[name] = [bar, pad]
        half = RULES.mcon_size / 2
        island = Box(min(snap(s.x0 - ENC_LI), snap(track_x(t0) - half)), PAD_Y,
                     max(snap(s.x1 + ENC_LI), snap(track_x(t1) + half)), ISLAND_TOP)
        paint(cell, "li1", island)
        islands[name] = island
        if s.y0 - n_top < yield_space(RULES.polycont_diff_space) - 1e-9 or \
                P_Y - s.y1 < yield_space(RULES.polycont_pdiff_space) - 1e-9:
            raise RuntimeError(f"{NAME}: {name}'s licons too close to a diffusion")
    names = list(PIN_TRACKS)
    for a, b in zip(names, names[1:]):
        for pa in polys[a]:
            for pb in polys[b]:
                check_gap(pa, pb, yield_space(RULES.poly_space), f"poly {a}/{b}")
        for ga in [g for g, n in zip(pg, P_GATES) if n == a] + list(n_gates[a]):
            for pb in polys[b]:
                check_gap(ga, pb, yield_space(RULES.poly_space), f"gate {a} / poly {b}")
        for gb in [g for g, n in zip(pg, P_GATES) if n == b] + list(n_gates[b]):
            for pa in polys[a]:
                check_gap(gb, pa, yield_space(RULES.poly_space), f"gate {b} / poly {a}")
        check_gap(islands[a], islands[b], LIS, f"islands {a}/{b}")

    # ---------------- met1 ----------------
    def mcon_at(col: Box, y0: float) -> Box:
        m = Box(col.x0, y0, col.x1, snap(y0 + RULES.mcon_size))
        paint(cell, "mcon", m)
        return m

    def pad_of(m: Box, y0: float | None = None, y1: float | None = None) -> Box:
        return Box(snap(m.x0 - ENC_M_DIR), snap(m.y0 - ENC_M) if y0 is None else y0,
                   snap(m.x1 + ENC_M_DIR), snap(m.y1 + ENC_M) if y1 is None else y1)

    rail_top = ROW.rail_width / 2                           # 0.24
    rail_bot = snap(ROW.height - rail_top)                  # 2.48
    met1 = []                                               # (net, box)

    def m1(net: str, box: Box) -> None:
        paint(cell, "met1", box)
        met1.append((net, box))

    # PMOS line A (p1): top 0.145 under the VPWR rail.
    a_y1 = snap(rail_bot - M1S)                             # 2.335
    a_mcon_y0 = snap(a_y1 - ENC_M - RULES.mcon_size)        # 2.13
    a_pads = [pad_of(mcon_at(c, a_mcon_y0)) for c, n in zip(pc, P_NETS) if n == "p1"]
    a_body = Box(a_pads[0].x0, snap(a_y1 - RULES.met1_width), a_pads[-1].x1, a_y1)
    for b in a_pads + [a_body]:
        m1("p1", b)
    # PMOS line B (p2): pads 0.145 under A's body; c3 -> c5 along their top, c5 -> c7 along their bottom
    # (under A's pad on c6).
    b_y1 = snap(a_body.y0 - M1S)                            # 2.05
    b_mcon_y0 = snap(b_y1 - ENC_M - RULES.mcon_size)        # 1.845
    b_pads = [pad_of(mcon_at(c, b_mcon_y0)) for c, n in zip(pc, P_NETS) if n == "p2"]
    for b in b_pads:
        m1("p2", b)
    m1("p2", Box(b_pads[0].x0, snap(b_y1 - RULES.met1_width), b_pads[1].x1, b_y1))
    m1("p2", Box(b_pads[1].x0, b_pads[1].y0, b_pads[2].x1, snap(b_pads[1].y0 + RULES.met1_width)))
    # PMOS line C (Y): its bottom 0.145 above the via1 pad of an input's pin point (track y 1.19),
    # the mcons on the PMOS li1 0.035 above it, the line 0.145 under B's pads.
    c_y0 = snap(track_y(3) + VIA_PAD_H / 2 + M1S)           # 1.465
    c_mcon_y0 = snap(c_y0 + ENC_M)                          # 1.50
    if c_mcon_y0 < pc[0].y0 - ENC_LI - 1e-9:
        raise RuntimeError(f"{NAME}: C's mcons below the PMOS li1")
    c_pads = [pad_of(mcon_at(c, c_mcon_y0)) for c, n in zip(pc, P_NETS) if n == "Y"]
    y_x0 = snap(track_x(0) - 0.085)                         # the Y riser at the left edge, 0.145-0.315
    c_body = Box(y_x0, c_y0, c_pads[-1].x1, snap(b_pads[0].y0 - M1S))
    for b in c_pads + [c_body]:
        m1("Y", b)
    # a via landing for Y at the line's right end (track 5, y 1.53): the via1 (0.15) inside Y's met1,
    # its pad 0.145 clear of B2's pin pads and of B's pad on c5
    vh = RULES.via_size / 2
    m1("Y", Box(snap(track_x(5) - vh), snap(track_y(4) - vh), snap(track_x(5) + vh), c_body.y1))
    # NMOS line N1 (n2 | n1): 0.145 above the VGND rail.
    n1_y0 = snap(rail_top + M1S)                            # 0.385
    n1_mcon_y0 = snap(n1_y0 + ENC_M)                        # 0.42
    for net in ("n2", "n1"):
        pads = [pad_of(mcon_at(c, n1_mcon_y0)) for c, n in n_cols if n == net]
        for b in pads:
            m1(net, b)
        m1(net, Box(pads[0].x0, n1_y0, pads[-1].x1, snap(n1_y0 + RULES.met1_width)))
    # NMOS line N2 (Y): mcons at the top of the NMOS li1, the line 0.145 above N1's body.
    n2_mcon_y1 = snap(n_cols[0][0].y1 + ENC_LI - 0.03)      # 0.875
    n2_mcon_y0 = snap(n2_mcon_y1 - RULES.mcon_size)
    n2_pads = [pad_of(mcon_at(c, n2_mcon_y0)) for c, n in n_cols if n == "Y"]
    n2_y1 = n2_pads[0].y1                                   # 0.91
    n2_body = Box(y_x0, snap(n2_y1 - RULES.met1_width), n2_pads[-1].x1, n2_y1)
    for b in n2_pads + [n2_body]:
        m1("Y", b)
    # The Y riser: N2 up to C along the left edge (track x 0.23).
    # It runs on up to hold a via at (0.23, 1.87) (its pad 0.145 clear of A's pad on c1).
    m1("Y", Box(y_x0, n2_body.y0, snap(track_x(0) + 0.085), snap(track_y(5) + vh)))
    # Y's via points need their pad (either orientation) 0.145 from every other net's met1
    for (tx, ty) in ((0, 3), (0, 4), (0, 5), (5, 4)):
        for hw, hh in ((VIA_PAD_W / 2, VIA_PAD_H / 2), (VIA_PAD_H / 2, VIA_PAD_W / 2)):
            padp = Box(snap(track_x(tx) - hw), snap(track_y(ty) - hh), snap(track_x(tx) + hw),
                       snap(track_y(ty) + hh))
            if all(net == "Y" or _gap(padp, b) >= M1S - 1e-6 for net, b in met1):
                break
        else:
            raise RuntimeError(f"{NAME}: Y's via point ({tx}, {ty}) boxed in")
    # spacing of every met1 box to every other net's met1 and the rails
    rails = [("VGND", Box(0.0, -rail_top, w, rail_top)), ("VPWR", Box(0.0, rail_bot, w, ROW.height + rail_top))]
    allm = met1 + rails
    for i, (na_, ba) in enumerate(allm):
        for nb_, bb in allm[i + 1:]:
            if na_ != nb_:
                check_gap(ba, bb, M1S, f"met1 {na_}/{nb_} {ba} {bb}")
    # every input pin point takes a via stack: mcon, via1 and the via1's met1 pad (0.32 x 0.26, it
    # covers the mcon's 0.29 x 0.23) 0.145 from any met1
    for name, (t0, t1) in PIN_TRACKS.items():
        for t in (t0, t1):
            padp = Box(snap(track_x(t) - VIA_PAD_W / 2), snap(track_y(3) - VIA_PAD_H / 2),
                       snap(track_x(t) + VIA_PAD_W / 2), snap(track_y(3) + VIA_PAD_H / 2))
            for net, b in allm:
                check_gap(padp, b, M1S, f"{name} pin point {t} / {net}")

    power_pins(cell, SITES, wells=True)
    for name, tracks in PIN_TRACKS.items():
        for t in tracks:
            pin(cell, name, "li1", track_x(t), track_y(3))
    for j in (3, 4):
        pin(cell, "Y", "met1", track_x(0), track_y(j))
    return flatten(cell)
