"""kontakt_sc__nor2_1: 2-input NOR, Y = !(A|B), 6 sites.

Sizing (kontaktlint/checks/sizing_lint.py: each device unit x the depth of its deepest rail-to-output
path, fingers of one gate and one s/d pair summed):
  pull-up  VPWR - A - p1 - B - Y, a stack of two: XMP2+XMP3 (gate A, VPWR/p1) and XMP0+XMP1 (gate B,
           p1/Y) are each two fingers of W 0.985 (the most the PMOS band holds a finger), 1.97 =
           2 x tech.UNIT_W_P, pfet_01v8_hvt, L 0.15;
  pull-down A and B in parallel between Y and VGND: XMN0 (B) and XMN1 (A), one finger of W 0.64 =
           tech.UNIT_W_N each, nfet_01v8, L 0.15 (depth 1).

Why 6 sites and not 5: a B pfet has the internal node p1 on one side and Y on the other, so two
signal source/drain columns stand either side of one gate whatever the finger order. A signal
column's top licon (y 2.245-2.415, the PMOS band's third row) cannot be enclosed 0.08 in y (li.5):
its li1 would end at 2.495, 0.14 from the VPWR rail's li1 (2.635; li.3 is 0.17). It is enclosed 0.08
sideways instead: li1 0.33 wide, and two such columns need a column pitch of 0.50 (li.3 0.17 between
them), i.e. licon-to-gate 0.09 instead of 0.06 beside each B gate. Four fingers then need at
least 2.11 um of diffusion even with every other spacing at its rule (end enclosure 0.04, licon
to gate 0.055), and 5 sites hold 2.03 (0.135 to each side edge, difftap.3 across abutment).
6 sites hold the four fingers with licon to gate 0.095 (pitch 0.51, li1 0.18 apart) everywhere.

Floor plan (um, origin at the cell's lower-left corner; 2.76 wide; two FETs from our fet PCell,
licon to gate 0.095 (one grid step above the 0.09 the li1 pitch needs), end enclosure 0.045):
  p-diff 0.23-2.53 x 1.49-2.475 (centred), one 4-finger pfet, three licons a column (y 1.555, 1.90,
     2.245):  c0 p1 0.275-0.445 | g0 B 0.54-0.69 | c1 Y 0.785-0.955 | g1 B 1.05-1.20 |
              c2 p1 1.295-1.465 | g2 A 1.56-1.71 | c3 VPWR 1.805-1.975 | g3 A 2.07-2.22 | c4 p1 2.315-2.485
  n-diff 0.74-2.02 x 0.245-0.885, one 2-finger nfet on g1's and g2's columns, two licons a column
     (y 0.31, 0.655):  VGND 0.785-0.955 | g1 B (XMN0) | Y 1.295-1.465 | g2 A (XMN1) | VGND 1.805-1.975
  The pfet gates run B B A A, so each input's gates sit side by side: each input is one poly piece
  and no met1 bridge is needed (the order p1 Y p1 VPWR p1 keeps VPWR's li1 strap out of the gap).
  Poly: B's bar 0.32-1.20 x 1.015-1.36 joins g0 and g1 under the PMOS end caps and g1's NMOS end
     cap (0.13 above the n-diff, 0.13 below the p-diff); B's pad 0.32-0.60 x 0.645-1.33 hangs from it
     left of the NMOS (0.14 from the n-diff) around two licons stacked at x 0.375-0.545: y 1.075-1.245
     in the row's npc band (0.245 below the p-diff) and y 0.73-0.90 (0.195 from the n-diff) in npc
     of its own, 0.275-0.645 x 0.63-0.975 up into the band. That npc keeps npc.2 0.27 + 0.005 from the
     side edge: the kit's conb_1 and dfxtp_1 draw npc up to their edges at these heights. A is the
     mirror about x 1.38: bar 1.56-2.44, pad 2.16-2.44, licons x 2.215-2.385, npc 2.115-2.485.
     The two bars keep 0.36 apart.
  li1: VGND: the NMOS outer columns down onto the rail's li1 (column wide, up to 0.905). VPWR: c3
     up onto the rail's li1 (from 1.475). p1: c0, c2, c4, each enclosed sideways (0.195-0.525,
     1.215-1.545, 2.235-2.565 x 1.555-2.46), joined in met1. Y: c1 enclosed sideways (0.705-1.035 x
     1.555-2.46), a column-wide neck (0.785-0.955) down to a strap across the gap (0.785-1.695 x
     1.08-1.30, 0.175 above VGND's li1 and 0.175 below VPWR's c3 diagonally) and the NMOS drain
     column enclosed sideways (1.215-1.545 x 0.26-1.30). B: one island over its two licons
     (enclosed in y), 0.145-0.545 x 0.65-1.325; A: 2.215-2.615 x 0.65-1.325.
  met1: the p1 jumper, a bar 0.21-2.55 x 2.095-2.335 (0.145 below the VPWR rail) with a leg down
     each p1 column (x 0.24-0.48, 1.26-1.50, 2.28-2.52, from y 1.70), two mcons a column (y
     1.765-1.935 and 2.13-2.30).
  Pins (li1, on the track grid): B at (0.23, 0.85) and (0.23, 1.19); A at (2.53, 0.85) and
     (2.53, 1.19); Y at (1.15, 1.19) and (1.61, 1.19) on its strap. Nothing else of this cell has
     met1 below y 1.70, so the router's mcon pads there are clear.
  Spacings at the rule: none but li1's 0.08 past a licon (li.5), drawn at the rule as in every cell.
"""
from __future__ import annotations

import klayout.db as db

from kontaktlint.tech import ROW, RULES, UNIT_W_N, UNIT_W_P, track_x, track_y, yield_space
from cells.row import SIGNAL_LI_Y0, SIGNAL_LI_Y1, cell_width, draw_frame, draw_logic_implants, flatten, pin, power_pins
from pcells.draw import licon_array, mcon_array, paint
from pcells.geometry import Box, box_gap, fet_geometry, snap, span
from pcells.library import place

NAME = "kontakt_sc__nor2_1"
SITES = 6
L = 0.15
W_N = UNIT_W_N          # XMN0 (B), XMN1 (A): parallel, depth 1
W_P = UNIT_W_P          # each pfet finger; A and B two fingers each: 2 x 0.985 (stack of two)
P_FINGERS = 4
N_FINGERS = 2
GATE_SPACE = 0.095      # licon to gate: the li1 pitch of two 0.33-wide signal columns (0.09) + one step
P_X = 0.23              # p-diff left edge: the 4-finger pfet centred in the cell
P_Y = 1.49              # p-diff bottom (n-well enclosure plus one grid step)
N_Y = 0.245             # n-diff bottom
PAD_LICON_X = 0.375     # B's licon column left edge: its own npc keeps npc.2 + one step (0.275) from
                        # the side edge, clear of any neighbour's npc, and the licons 0.195 from the n-diff
BAND_LICON_Y = 1.075    # the upper input licons: in the row's npc band with 0.1 to spare
LOW_LICON_Y = 0.73      # the lower ones, 0.345 below (licon pitch at the yield spacing)

KIND = "logic"
PINS = {"A": ("input", "signal"), "B": ("input", "signal"), "VGND": ("inout", "ground"),
        "VNB": ("inout", "ground"), "VPB": ("inout", "power"), "VPWR": ("inout", "power"),
        "Y": ("output", "signal")}
FUNCTION = {"Y": "!(A|B)"}
LEF_CLASS = "CORE"
FOOTPRINT = "kontakt_nor2"
KIT_EQUIVALENT = "sky130_fd_sc_hd__nor2_1"
SPARE = True            # a spare gate: the block places one, inputs tied off


def _mirror(box: Box, w: float) -> Box:
    return Box(snap(w - box.x1), box.y0, snap(w - box.x0), box.y1)


def build(layout: db.Layout) -> db.Cell:
    cell = layout.create_cell(NAME)
    w = cell_width(SITES)
    draw_frame(cell, SITES)
    draw_logic_implants(cell, SITES)
    size = RULES.licon_size
    enc = RULES.li_licon_enc_dir
    half_li = ROW.li_rail_width / 2
    li_space = yield_space(RULES.li_space)
    poly_space = yield_space(RULES.poly_space)
    enc_side = yield_space(RULES.poly_licon_enc)            # poly past a licon across the pad
    enc_dir = yield_space(RULES.poly_licon_enc_dir)         # and along it
    npc = RULES.npc_polycont_enc

    # The 4-finger pfet: c0 p1 | g0 B | c1 Y | g1 B | c2 p1 | g2 A | c3 VPWR | g3 A | c4 p1.
    pfet = fet_geometry(W_P, L, P_FINGERS, gate_space=GATE_SPACE)
    if abs(snap(w - P_X - pfet.diff.x1) - P_X) > 1e-9:
        raise RuntimeError(f"{NAME}: the pfet is not centred in {w} um")
    place(cell, "fet", {"w": W_P, "l": L, "fingers": P_FINGERS, "li_strips": False,
                        "gate_space": GATE_SPACE}, P_X, P_Y)
    g0, g1, g2, g3 = (g.moved(P_X, P_Y) for g in pfet.gates)
    c0, c1, c2, c3, c4 = (span([c.moved(P_X, P_Y) for c in col]) for col in pfet.licons)
    p_diff = pfet.diff.moved(P_X, P_Y)

    # The 2-finger nfet on g1 and g2's columns: VGND | B (XMN0) | Y | A (XMN1) | VGND.
    nfet = fet_geometry(W_N, L, N_FINGERS, gate_space=GATE_SPACE)
    n_x = snap(g1.x0 - nfet.gates[0].x0)
    place(cell, "fet", {"w": W_N, "l": L, "fingers": N_FINGERS, "li_strips": False,
                        "gate_space": GATE_SPACE}, n_x, N_Y)
    ng_b, ng_a = (g.moved(n_x, N_Y) for g in nfet.gates)
    n_gnd0, n_y, n_gnd1 = (span([c.moved(n_x, N_Y) for c in col]) for col in nfet.licons)
    n_diff = nfet.diff.moved(n_x, N_Y)
    if ng_b.x0 != g1.x0 or ng_a.x0 != g2.x0:
        raise RuntimeError(f"{NAME}: the nfet's gates miss the pfet's g1/g2 columns")

    # Input licons: two stacked left of the NMOS (B) and their mirror right of it (A).
    b_col = Box(PAD_LICON_X, LOW_LICON_Y, snap(PAD_LICON_X + size), snap(BAND_LICON_Y + size))
    b_cuts = licon_array(cell, b_col, 0.0, 0.0, max_cols=1)
    a_cuts = licon_array(cell, _mirror(b_col, w), 0.0, 0.0, max_cols=1)
    if len(b_cuts) != 2 or len(a_cuts) != 2:
        raise RuntimeError(f"{NAME}: an input pad holds {len(b_cuts)}/{len(a_cuts)} licons, the yield style needs 2")
    b_s, a_s = span(b_cuts), span(a_cuts)
    if abs(b_s.y1 - snap(BAND_LICON_Y + size)) > 1e-9 or abs(b_s.y0 - LOW_LICON_Y) > 1e-9:
        raise RuntimeError(f"{NAME}: the input licons moved")

    # Poly: each input's bar joins its two pfet gates (under their end caps) and its nfet gate (over
    # its end cap); its pad hangs from the bar's outer end around the two licons.
    bar_top = snap(g0.y0 + 0.005)
    bar_bottom = snap(ng_b.y1 - 0.005)
    b_bar = Box(snap(b_s.x0 - enc_side), bar_bottom, g1.x1, bar_top)
    b_pad = Box(snap(b_s.x0 - enc_side), snap(b_s.y0 - enc_dir), snap(b_s.x1 + enc_side), snap(b_s.y1 + enc_dir))
    a_bar, a_pad = _mirror(b_bar, w), _mirror(b_pad, w)
    if a_bar.x0 != g2.x0 or a_bar.x1 < g3.x1:
        raise RuntimeError(f"{NAME}: A's bar misses g2/g3 (the cell is not symmetric)")
    for box in (b_bar, b_pad, a_bar, a_pad):
        paint(cell, "poly", box)
    poly_edge = snap(RULES.poly_space / 2 + 0.005)
    if (b_pad.x0 < poly_edge - 1e-9 or a_bar.x0 - b_bar.x1 < poly_space - 1e-9
            or bar_bottom - n_diff.y1 < yield_space(RULES.poly_diff_space) - 1e-9
            or p_diff.y0 - bar_top < yield_space(RULES.poly_diff_space) - 1e-9
            or n_diff.x0 - b_pad.x1 < yield_space(RULES.poly_diff_space) - 1e-9):
        raise RuntimeError(f"{NAME}: the input poly does not fit")
    if (p_diff.y0 - b_s.y1 < yield_space(RULES.polycont_pdiff_space) - 1e-9
            or box_gap(b_s, n_diff) < yield_space(RULES.polycont_diff_space) - 1e-9):
        raise RuntimeError(f"{NAME}: an input licon is too close to a diffusion")
    # npc of their own around the lower licons, up into the row's band.
    for s in (b_s, a_s):
        box = Box(snap(s.x0 - npc), snap(s.y0 - npc), snap(s.x1 + npc), ROW.npc_bottom)
        edge_room = yield_space(RULES.npc_space)
        if box.x0 < edge_room - 1e-9 or box.x1 > w - edge_room + 1e-9:
            raise RuntimeError(f"{NAME}: an input's npc comes too near the side edge")
        paint(cell, "npc", box)

    # li1 of the inputs: one island over each pair, the licons enclosed 0.08 in y; out to the track
    # x 0.23 (B) / 2.53 (A) so that the router's mcon lands inside.
    half_ct = RULES.mcon_size / 2
    b_li = Box(snap(track_x(0) - half_ct), snap(b_s.y0 - enc), b_s.x1, snap(b_s.y1 + enc))
    a_li = _mirror(b_li, w)
    if abs(a_li.x1 - snap(track_x(SITES - 1) + half_ct)) > 1e-9:
        raise RuntimeError(f"{NAME}: A's island misses its track")
    for box in (b_li, a_li):
        paint(cell, "li1", box)

    # VGND: the NMOS outer columns down onto the rail (enclosed in y at the top).
    vgnd = [Box(c.x0, -half_li, c.x1, snap(c.y1 + enc)) for c in (n_gnd0, n_gnd1)]
    # VPWR: c3 up onto the rail (enclosed in y at the bottom).
    vpwr = Box(c3.x0, snap(c3.y0 - enc), c3.x1, snap(ROW.height + half_li))
    # p1: c0, c2, c4 enclosed sideways (the rail's li1 is too near above for 0.08 in y).
    p1 = [Box(snap(c.x0 - enc), c.y0, snap(c.x1 + enc), SIGNAL_LI_Y1) for c in (c0, c2, c4)]
    # Y: c1 (enclosed sideways over its licons, column wide below them) down to a strap across the
    # gap, 0.175 above VGND's li1, and the NMOS drain column (enclosed sideways) up to it; the strap
    # runs right to track x 1.61, above VGND's right column, for the router's second mcon.
    strap_y0 = snap(vgnd[0].y1 + li_space)
    strap_y1 = snap(track_y(3) + half_ct + 0.025)
    y_p = Box(snap(c1.x0 - enc), c1.y0, snap(c1.x1 + enc), SIGNAL_LI_Y1)
    y_neck = Box(c1.x0, strap_y0, c1.x1, c1.y0)
    y_n = Box(snap(n_y.x0 - enc), SIGNAL_LI_Y0, snap(n_y.x1 + enc), strap_y1)
    y_strap = Box(c1.x0, strap_y0, snap(track_x(3) + half_ct), strap_y1)
    for box in vgnd + [vpwr] + p1 + [y_p, y_neck, y_n, y_strap]:
        paint(cell, "li1", box)
    checks = [(y_strap, b_li), (y_neck, b_li), (y_p, b_li), (y_p, p1[0]), (y_p, p1[1]), (y_strap, p1[1]),
              (y_n, vgnd[0]), (y_n, vgnd[1]), (y_strap, vgnd[1]), (y_strap, vpwr), (y_strap, a_li),
              (vpwr, p1[1]), (vpwr, p1[2]), (a_li, p1[2]), (b_li, p1[0]), (a_li, vgnd[1]), (b_li, vgnd[0]),
              (y_strap, vgnd[0])]
    for one, other in checks:
        if box_gap(one, other) < li_space - 1e-9:
            raise RuntimeError(f"{NAME}: li1 {one} and {other} closer than {li_space}")
    if y_strap.y0 - vgnd[0].y1 < li_space - 1e-9:
        raise RuntimeError(f"{NAME}: Y's strap is too close to VGND")

    # met1: the p1 jumper, a bar under the VPWR rail (met1.2 plus one step) and a leg down each p1
    # column, two mcons a column (stacked at the mcon pitch), met1 0.03 + 0.005 past them across the
    # bar or leg, 0.06 + 0.005 along it.
    m1_room = yield_space(RULES.met1_space)
    e_across, e_along = yield_space(RULES.met1_mcon_enc), yield_space(RULES.met1_mcon_enc_dir)
    top_mcon_y1 = snap(ROW.height - ROW.rail_width / 2 - m1_room - e_across)
    pitch = snap(RULES.mcon_size + yield_space(RULES.mcon_space))
    low_mcon_y0 = snap(top_mcon_y1 - size - pitch)
    mcons = []
    for c in (c0, c2, c4):
        col = Box(c.x0, low_mcon_y0, c.x1, top_mcon_y1)
        cuts = mcon_array(cell, col, 0.0, 0.0, max_cols=1)
        if len(cuts) != 2:
            raise RuntimeError(f"{NAME}: a p1 column holds {len(cuts)} mcons, the yield style needs 2")
        mcons.append(span(cuts))
    bar = Box(snap(mcons[0].x0 - e_along), snap(top_mcon_y1 - size - e_across),
              snap(mcons[-1].x1 + e_along), snap(top_mcon_y1 + e_across))
    paint(cell, "met1", bar)
    for m in mcons:
        paint(cell, "met1", Box(snap(m.x0 - e_across), snap(m.y0 - e_along), snap(m.x1 + e_across), bar.y1))
    if ROW.height - ROW.rail_width / 2 - bar.y1 < m1_room - 1e-9:
        raise RuntimeError(f"{NAME}: the p1 jumper comes too close to the VPWR rail")

    power_pins(cell, SITES, wells=True)
    for j in (2, 3):
        pin(cell, "B", "li1", track_x(0), track_y(j))
        pin(cell, "A", "li1", track_x(SITES - 1), track_y(j))
    for i in (2, 3):
        pin(cell, "Y", "li1", track_x(i), track_y(3))
    return flatten(cell)
