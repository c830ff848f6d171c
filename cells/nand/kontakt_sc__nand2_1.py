"""kontakt_sc__nand2_1: 2-input NAND, Y = !(A&B), 6 sites (2.76 um).

Devices and sizing (tech.UNIT_W_N 0.64, UNIT_W_P 0.985; kontaktlint/checks/sizing_lint.py):
  nfets A and B in series (VGND - A - n1 - B - Y, depth 2): each 2 x 0.64 = 1.28 um, two fingers
  of 0.64 (the NMOS band holds 0.64 a finger); the two stacks share VGND, n1 and Y.
  pfets A and B in parallel (depth 1): each 2 x 0.495 = 0.99 um >= 0.985, two half-width fingers.
  The half fingers leave the room above the PMOS that A's poly ring (below) needs.

Why 6 sites and not 5: one NMOS diffusion holds the four nfet fingers, S-G-D-G-S-G-D-G-S, and
whatever the order, n1 lies next to Y (VGND | A | n1 | B | Y | B | n1 | A | VGND): three signal
columns side by side. Each holds two licons (W 0.64), the lower at y 0.31, and li.5 asks li1 0.08
past a licon on two opposite sides: below it that is y 0.23, 0.145 from the VGND rail's li1 (li.3
0.17), so every signal column's li1 is 0.33 wide (0.08 past the licon left and right). Two 0.33
strips 0.175 apart need a column pitch of 0.505; the n-diff cannot move up to make room below
(nsdm band top 1.015 minus nsd.5a 0.125 = 0.89). At the 0.44 pitch of the yield spacings two
adjacent strips are 0.11 apart; with pitch 0.505 the diffusion is 2.26 um long or more, and
5 sites leave 2.03 for it (0.135 to each side edge). B's two licons flanking Y's li1 (below) need
one step more, licon to gate 0.10 (pitch 0.52): 2.34 um, centred in 6 sites.

Floor plan (um, origin at the cell's lower-left corner; two FETs from our fet PCell, licon to gate
0.10, the diffusion's end enclosure 0.045; gate columns shared by both halves):
  x: both diffusions 0.21-2.55; licon columns c0 0.255-0.425, c1 0.775-0.945, c2 1.295-1.465,
     c3 1.815-1.985, c4 2.335-2.505; gates g0 0.525-0.675 (A), g1 1.045-1.195 (B),
     g2 1.565-1.715 (B), g3 2.085-2.235 (A).
  NMOS n-diff 0.245-0.885 (W 0.64), two licons a column (y 0.31, 0.655):
      c0 VGND | g0 A | c1 n1 | g1 B | c2 Y | g2 B | c3 n1 | g3 A | c4 VGND
  PMOS p-diff 1.49-1.985 (W 0.495), one licon a column (y 1.655-1.825):
      c0 Y | g0 A | c1 VPWR | g1 B | c2 Y | g2 B | c3 VPWR | g3 A | c4 Y
  Poly: each gate column runs from the NMOS through the gap into the PMOS. The poly contacts sit
  in one row, licons y 1.08-1.25, in the row's npc band, 0.195 above the n-diff, 0.24 below the
  p-diff; their pads 0.995-1.335.
    B: one pad 0.895-1.865 across g1, c2 and g2 (0.22 from g0 and g3), two licons 0.95-1.12 and
       1.64-1.81, one each side of Y's li1.
    A: a pad left of g0 (0.11-0.675, licon 0.165-0.335) and one right of g3 (2.085-2.65, licon
       2.425-2.595); g0 and g3 also run on above the PMOS into a ring bar 0.525-2.235 x 2.335-2.49
       (0.215 above g1/g2's end caps at 2.12): A is one poly net, its two licons on it.
  li1 (every signal column 0.08 past its licons left and right, 0.175 from the rails' li1):
    VGND: c0 and c4 (0.33 wide, up to 0.825) down onto the rail.  VPWR: c1 and c3 (0.17 wide,
    from 1.575) up onto the rail.  n1: c1 0.695-1.025 and c3 1.735-2.065, y 0.26-0.825.
    Y: c2 1.215-1.545 x 0.26-0.825, then 0.17 wide (1.295-1.465) straight up through the contact
       row to the PMOS c2 licon (to 1.905); PMOS c0 and c4 0.255-0.425 / 2.335-2.505 x 1.575-1.905.
    B: two islands over its licons, 0.605-1.12 and 1.64-2.155, y 1.0-1.33 (0.08 above and below
       the licons), each 0.175 from Y's li1.  A: islands 0.145-0.335 and 2.425-2.615, y 1.0-1.33.
  met1: n1's jumper 0.71-2.05 x 0.385-0.625 over Y's c2 strip, one mcon on c1's and c3's li1
    (y 0.42-0.59).  Y's strap 0.19-2.57 x 1.62-1.96 over the VPWR strips, one mcon on each of
    PMOS c0, c2 and c4 (stacked on the licons): it joins Y's three PMOS columns and the NMOS c2.
  Pins (on the track grid): A li1 at (0.23, 1.19) and (2.53, 1.19); B li1 at (0.69, 1.19) and
    (2.07, 1.19); Y met1 at x 0.69, 1.15, 1.61, 2.07, y 1.87 (via pads clear of the rails).
Spacings at the rule rather than one grid step above: none.
"""
from __future__ import annotations

import klayout.db as db

from kontaktlint.tech import ROW, RULES, UNIT_W_N, track_x, track_y, yield_space
from cells.row import SIGNAL_LI_Y0, SIGNAL_LI_Y1, cell_width, draw_frame, draw_logic_implants, flatten, pin, power_pins
from pcells.draw import licon_array, mcon_array, paint
from pcells.geometry import Box, box_gap, fet_geometry, snap, span
from pcells.library import place

NAME = "kontakt_sc__nand2_1"
SITES = 6
FINGERS = 4
L = 0.15
W_N = UNIT_W_N          # 2 fingers a device: 2 x 0.64 = 2 x unit for the 2-deep stack
W_P = 0.495             # 2 fingers a device: 0.99 >= unit 0.985 (parallel)
GATE_SPACE = 0.10       # licon to gate: column pitch 0.52 (see the docstring)
N_Y = 0.245             # n-diff bottom (top 0.885)
P_Y = 1.49              # p-diff bottom (top 1.985)
POLY_CONTACT_Y = 1.08   # bottom of every poly licon (the row's npc band)
POLY_EDGE = 0.11        # poly keeps half the poly spacing plus one grid step from the side edges

KIND = "logic"
PINS = {"A": ("input", "signal"), "B": ("input", "signal"), "VGND": ("inout", "ground"),
        "VNB": ("inout", "ground"), "VPB": ("inout", "power"), "VPWR": ("inout", "power"),
        "Y": ("output", "signal")}
FUNCTION = {"Y": "!(A&B)"}
LEF_CLASS = "CORE"
FOOTPRINT = "kontakt_nand2"
KIT_EQUIVALENT = "sky130_fd_sc_hd__nand2_1"
SPARE = True            # a spare gate: the block places one, inputs tied off


def _check(ok: bool, what: str) -> None:
    if not ok:
        raise RuntimeError(f"{NAME}: {what}")


def build(layout: db.Layout) -> db.Cell:
    cell = layout.create_cell(NAME)
    w = cell_width(SITES)
    draw_frame(cell, SITES)
    draw_logic_implants(cell, SITES)

    size = RULES.licon_size
    enc_li = RULES.li_licon_enc_dir
    li_space = yield_space(RULES.li_space)
    poly_space = yield_space(RULES.poly_space)
    enc_side = yield_space(RULES.poly_licon_enc)         # poly pad past a licon along the row
    enc_dir = yield_space(RULES.poly_licon_enc_dir)      # and above/below it
    half_li = ROW.li_rail_width / 2
    eps = 1e-9

    nfet = fet_geometry(W_N, L, FINGERS, gate_space=GATE_SPACE)
    pfet = fet_geometry(W_P, L, FINGERS, gate_space=GATE_SPACE)
    x0 = snap((w - nfet.diff.width) / 2)
    _check(x0 >= RULES.difftap_space / 2 - eps, "the diffusions do not fit the frame")
    params = {"l": L, "fingers": FINGERS, "li_strips": False, "gate_space": GATE_SPACE}
    place(cell, "fet", dict(params, w=W_N), x0, N_Y)
    place(cell, "fet", dict(params, w=W_P), x0, P_Y)
    n_col = [span([c.moved(x0, N_Y) for c in col]) for col in nfet.licons]
    p_col = [span([c.moved(x0, P_Y) for c in col]) for col in pfet.licons]
    n_gate = [g.moved(x0, N_Y) for g in nfet.gates]
    p_gate = [g.moved(x0, P_Y) for g in pfet.gates]
    p_diff = pfet.diff.moved(x0, P_Y)
    n_diff = nfet.diff.moved(x0, N_Y)

    # Gate columns through the gap: NMOS end cap to PMOS end cap.
    for ng, pg in zip(n_gate, p_gate):
        paint(cell, "poly", Box(ng.x0, snap(ng.y1 - 0.005), ng.x1, snap(pg.y0 + 0.005)))

    # ---- li1 of the NMOS half ----------------------------------------------------------------
    # Signal columns (n1, Y): 0.08 past the licons left and right (below, 0.08 would come within
    # li.3 of the rail's li1), from the signal band's bottom to the top licon.
    def wide(col: Box, y0: float) -> Box:
        return Box(snap(col.x0 - enc_li), y0, snap(col.x1 + enc_li), col.y1)

    vgnd = [wide(n_col[k], -half_li) for k in (0, 4)]
    n1_li = [wide(n_col[k], SIGNAL_LI_Y0) for k in (1, 3)]
    y_n = wide(n_col[2], SIGNAL_LI_Y0)
    for box in vgnd + n1_li + [y_n]:
        paint(cell, "li1", box)
    strips = vgnd[:1] + n1_li[:1] + [y_n] + n1_li[1:] + vgnd[1:]
    for a, b in zip(strips, strips[1:]):
        _check(b.x0 - a.x1 >= li_space - eps, "NMOS li1 columns too close")
    nmos_li_top = max(s.y1 for s in strips)

    # ---- poly contacts -----------------------------------------------------------------------
    row_y0, row_y1 = POLY_CONTACT_Y, snap(POLY_CONTACT_Y + size)
    island_y0, island_y1 = snap(row_y0 - enc_li), snap(row_y1 + enc_li)
    pad_y0, pad_y1 = snap(row_y0 - enc_dir), snap(row_y1 + enc_dir)
    _check(island_y0 - nmos_li_top >= li_space - eps, "contact row too close to the NMOS li1")
    _check(row_y0 - n_diff.y1 >= yield_space(RULES.polycont_diff_space) - eps, "poly licon too close to n-diff")
    _check(p_diff.y0 - row_y1 >= yield_space(RULES.polycont_pdiff_space) - eps, "poly licon too close to p-diff")
    _check(row_y0 - RULES.npc_polycont_enc >= ROW.npc_bottom - eps, "poly licons below the npc band")

    # Y's li1 column through the contact row: the c2 column's width, on to the PMOS c2 licon.
    y_mid = Box(n_col[2].x0, n_col[2].y1, n_col[2].x1, p_col[2].y0)
    paint(cell, "li1", y_mid)

    # B: one pad across g1-c2-g2, a licon each side of Y's li1 column.
    b_left = Box(snap(y_mid.x0 - li_space - size), row_y0, snap(y_mid.x0 - li_space), row_y1)
    b_right = Box(snap(y_mid.x1 + li_space), row_y0, snap(y_mid.x1 + li_space + size), row_y1)
    b_cuts = [c for spot in (b_left, b_right) for c in licon_array(cell, spot, 0.0, 0.0, 1, 1)]
    _check(len(b_cuts) == 2, "B's licons")
    b_pad = Box(snap(b_left.x0 - enc_side), pad_y0, snap(b_right.x1 + enc_side), pad_y1)
    paint(cell, "poly", b_pad)
    _check(b_pad.x0 - n_gate[0].x1 >= poly_space - eps and n_gate[3].x0 - b_pad.x1 >= poly_space - eps,
           "B's pad too close to A's gates")
    _check(b_pad.x0 <= n_gate[1].x0 and b_pad.x1 >= n_gate[2].x1, "B's pad misses a gate")

    # A: a pad outside each outer gate, out to POLY_EDGE, a licon on its outer end.
    a_left = Box(snap(POLY_EDGE + enc_side), row_y0, snap(POLY_EDGE + enc_side + size), row_y1)
    a_right = Box(snap(w - POLY_EDGE - enc_side - size), row_y0, snap(w - POLY_EDGE - enc_side), row_y1)
    a_cuts = [c for spot in (a_left, a_right) for c in licon_array(cell, spot, 0.0, 0.0, 1, 1)]
    _check(len(a_cuts) == 2, "A's licons")
    paint(cell, "poly", Box(POLY_EDGE, pad_y0, n_gate[0].x1, pad_y1))
    paint(cell, "poly", Box(n_gate[3].x0, pad_y0, snap(w - POLY_EDGE), pad_y1))
    for c in a_cuts + b_cuts:
        _check(box_gap(c, n_diff) >= yield_space(RULES.polycont_diff_space) - eps
               and box_gap(c, p_diff) >= yield_space(RULES.polycont_pdiff_space) - eps, "poly licon near a diffusion")

    # A's ring: g0 and g3 on above the PMOS into a bar, poly spacing above g1/g2's end caps.
    bar_y0 = snap(p_gate[1].y1 + poly_space)
    bar = Box(p_gate[0].x0, bar_y0, p_gate[3].x1, snap(bar_y0 + yield_space(RULES.poly_width)))
    _check(bar.y1 <= ROW.height - POLY_EDGE + eps, "A's ring bar above the poly edge")
    for g in (p_gate[0], p_gate[3]):
        paint(cell, "poly", Box(g.x0, snap(g.y1 - 0.005), g.x1, snap(bar.y0 + 0.005)))
    paint(cell, "poly", bar)

    # Islands: 0.08 above and below the licons; A's reach the outer tracks, B's the next ones.
    half_ct = RULES.mcon_size / 2
    a_isl = [Box(min(a_cuts[0].x0, snap(track_x(0) - half_ct)), island_y0, a_cuts[0].x1, island_y1),
             Box(a_cuts[1].x0, island_y0, max(a_cuts[1].x1, snap(track_x(5) + half_ct)), island_y1)]
    b_isl = [Box(snap(track_x(1) - half_ct), island_y0, b_cuts[0].x1, island_y1),
             Box(b_cuts[1].x0, island_y0, snap(track_x(4) + half_ct), island_y1)]
    for box in a_isl + b_isl:
        paint(cell, "li1", box)
    row = [a_isl[0], b_isl[0], y_mid, b_isl[1], a_isl[1]]
    for a, b in zip(row, row[1:]):
        _check(b.x0 - a.x1 >= li_space - eps, "contact row li1 too close")
    _check(a_isl[0].x0 >= 0.1 - eps and w - a_isl[1].x1 >= 0.1 - eps, "A's islands too near the side edges")

    # ---- li1 of the PMOS half ----------------------------------------------------------------
    p_li = [Box(c.x0, snap(c.y0 - enc_li), c.x1, snap(c.y1 + enc_li)) for c in p_col]
    for k in (1, 3):                                   # VPWR up onto the rail
        paint(cell, "li1", Box(p_li[k].x0, p_li[k].y0, p_li[k].x1, snap(ROW.height + half_li)))
    for k in (0, 2, 4):                                # Y
        paint(cell, "li1", p_li[k])
        _check(p_li[k].y1 <= SIGNAL_LI_Y1 + eps, "Y's PMOS li1 too close to the VPWR rail")
    _check(min(b.y0 for b in p_li) - island_y1 >= li_space - eps, "PMOS li1 too close to the contact row")

    # ---- met1 --------------------------------------------------------------------------------
    ex, ey = yield_space(RULES.met1_mcon_enc_dir), yield_space(RULES.met1_mcon_enc)
    rail_room = ROW.rail_width / 2 + yield_space(RULES.met1_space)
    # n1: one mcon on each n1 column, low in the NMOS half, met1 over Y's c2 strip.
    m_y0 = snap(rail_room + ey)
    n1_cuts = [c for k in (1, 3) for c in
               mcon_array(cell, Box(n_col[k].x0, m_y0, n_col[k].x1, snap(m_y0 + size)), max_cols=1, max_rows=1)]
    _check(len(n1_cuts) == 2, "n1's mcons")
    n1_m1 = Box(snap(n1_cuts[0].x0 - ex), snap(n1_cuts[0].y0 - ey), snap(n1_cuts[1].x1 + ex), snap(n1_cuts[1].y1 + ey))
    paint(cell, "met1", n1_m1)
    # Y: one mcon on each Y column of the PMOS (on its licon), a strap across them.
    y_cuts = [c for k in (0, 2, 4) for c in mcon_array(cell, p_col[k], max_cols=1, max_rows=1)]
    _check(len(y_cuts) == 3, "Y's mcons")
    via_half = RULES.via_size / 2
    y_m1 = Box(snap(y_cuts[0].x0 - ex), snap(y_cuts[0].y0 - ey), snap(y_cuts[-1].x1 + ex),
               max(snap(y_cuts[0].y1 + ey), snap(track_y(5) + via_half + 0.015)))
    paint(cell, "met1", y_m1)
    _check(ROW.height - ROW.rail_width / 2 - y_m1.y1 >= yield_space(RULES.met1_space) - eps, "Y's strap near VPWR")
    # B's and A's access pads (mcon + 0.03, + 0.06 either way) keep clear of both straps.
    pad_half = RULES.mcon_size / 2 + RULES.met1_mcon_enc + RULES.met1_mcon_enc_dir
    _check(y_m1.y0 - (track_y(3) + pad_half) >= RULES.met1_space - eps
           and track_y(3) - pad_half - n1_m1.y1 >= RULES.met1_space - eps, "input access pads near a strap")

    power_pins(cell, SITES, wells=True)
    pin(cell, "A", "li1", track_x(0), track_y(3))
    pin(cell, "A", "li1", track_x(5), track_y(3))
    pin(cell, "B", "li1", track_x(1), track_y(3))
    pin(cell, "B", "li1", track_x(4), track_y(3))
    for i in (1, 2, 3, 4):
        pin(cell, "Y", "met1", track_x(i), track_y(5))
    return flatten(cell)
