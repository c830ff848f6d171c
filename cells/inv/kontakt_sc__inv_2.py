"""kontakt_sc__inv_2: inverter, two fingers each of nfet_01v8 (W 0.64) and pfet_01v8_hvt (W 0.985), 3 sites.

Floor plan (um, origin at the cell's lower-left corner; 1.38 wide, the kit's inv_2 frame):
  x: both diffusions 0.135-1.245, S-G-D-G-S: licon columns 0.175-0.345 (source), 0.605-0.775 (drain,
     Y) and 1.035-1.205 (source), gates 0.40-0.55 and 0.83-0.98.  In 1.38 um the stack only fits
     with three spacings at their rule instead of one grid step above it: diffusion 0.135 from the
     side edges (half the 0.27 difftap.3 across abutment), licon to gate 0.055 (licon.11; Magic's
     standard-cell rule is 0.05), diffusion enclosure of the outer licons 0.04 (licon.5a).
  y: NMOS diffusion 0.245-0.885, poly contacts 1.08-1.25 between the halves, PMOS 1.49-2.475 (the
     row bands of the 4-site cell, unchanged).
  Y: one li1 strip on the drain column from the NMOS to the PMOS drain, 0.17 wide (0.605-0.775)
     where it crosses the gap between the diffusions, 0.33 wide over the drain licons.
  A: its li1 cannot cross Y's strip, so the gap holds one li1 island on each side of it (0.10-0.43
     and 0.95-1.28, y 1.08-1.30), each over one poly licon: 0.18-0.35 left of the left gate and
     1.03-1.20 right of the right gate, on one poly pad 0.11-1.27 x 0.995-1.335 that the bar
     joining the gates (0.40-0.98 x 1.015-1.36) crosses.  The islands are joined over Y by a met1
     bridge (0.115-1.265 x 1.045-1.285) through one mcon stacked on each licon, so the pin reaches
     the gates through either licon: directly, or through mcon - met1 - mcon.  (Magic's LEF writer,
     -toplayer, makes that bridge A's LEF port and the islands li1 obstructions.)
  The diffusion edges in y follow from the rules: poly licon to n-diff 0.195 and to p-diff 0.24
  (licon.14, licon.9 + psdm.5a), n-well enclosure of p-diff 0.185.
  Pins (li1, on the track grid): A at (0.23, 1.19) and (1.15, 1.19), Y at x 0.69, y 0.51, 1.19
  and 1.87.  A's met1 bridge covers track y 1.19, so a via onto Y lands at y 0.51 or 1.87 (or 2.21).
"""
from __future__ import annotations

import klayout.db as db

from kontaktlint.tech import ROW, RULES, UNIT_W_N, UNIT_W_P, track_x, track_y, yield_space
from cells.row import SIGNAL_LI_Y0, SIGNAL_LI_Y1, cell_width, draw_frame, draw_logic_implants, flatten, pin, power_pins
from pcells.draw import licon_array, mcon_array, paint
from pcells.geometry import Box, fet_geometry, snap
from pcells.library import place

NAME = "kontakt_sc__inv_2"
SITES = 3
FINGERS = 2
L = 0.15
W_N = UNIT_W_N          # one finger each: the drive-1 widths of the sizing rule (tech.py)
W_P = UNIT_W_P
GATE_SPACE = RULES.licon_gate_space            # 0.055: no room for the yield step in 3 sites
END_ENC = RULES.diff_licon_enc                 # 0.04, likewise
STACK_X = round(RULES.difftap_space / 2, 3)    # 0.135: left edge of both diffusions
N_Y = 0.245             # n-diff bottom
P_Y = 1.49              # p-diff bottom
POLY_CONTACT_Y = 1.08   # bottom of the A licons
POLY_EDGE_X = 0.11      # poly keeps 0.105 + 0.005 from the side edges

KIND = "logic"
PINS = {"A": ("input", "signal"), "Y": ("output", "signal"), "VPWR": ("inout", "power"),
        "VGND": ("inout", "ground"), "VPB": ("inout", "power"), "VNB": ("inout", "ground")}
FUNCTION = {"Y": "!A"}
LEF_CLASS = "CORE"
FOOTPRINT = "kontakt_inv"
KIT_EQUIVALENT = "sky130_fd_sc_hd__inv_2"
SPARE = True            # the spare inverter: the block places one, input tied off


def build(layout: db.Layout) -> db.Cell:
    cell = layout.create_cell(NAME)
    w = cell_width(SITES)
    draw_frame(cell, SITES)
    draw_logic_implants(cell, SITES)

    nfet = fet_geometry(W_N, L, FINGERS, gate_space=GATE_SPACE, end_enc=END_ENC)
    pfet = fet_geometry(W_P, L, FINGERS, gate_space=GATE_SPACE, end_enc=END_ENC)
    if abs(snap(w - STACK_X - nfet.diff.x1) - STACK_X) > 1e-9 or pfet.diff.x1 != nfet.diff.x1:
        raise RuntimeError(f"{NAME}: the stacks are not centred in {w} um")
    # li1 is drawn below: the drain strip must keep its spacing from both rails.
    params = {"l": L, "fingers": FINGERS, "li_strips": False, "gate_space": GATE_SPACE, "end_enc": END_ENC}
    place(cell, "fet", dict(params, w=W_N), STACK_X, N_Y)
    place(cell, "fet", dict(params, w=W_P), STACK_X, P_Y)
    n_sd = [b.moved(STACK_X, N_Y) for b in nfet.li_strips]
    p_sd = [b.moved(STACK_X, P_Y) for b in pfet.li_strips]
    n_gates = [g.moved(STACK_X, N_Y) for g in nfet.gates]
    p_gates = [g.moved(STACK_X, P_Y) for g in pfet.gates]
    drain_n, drain_p = n_sd[1], p_sd[1]

    li_space = yield_space(RULES.li_space)
    enc_li = RULES.li_licon_enc_dir
    half_li = ROW.li_rail_width / 2

    # Y: the drain column's li1 from the NMOS to the PMOS drain.  It keeps the li1 spacing from both
    # rails, so over the licons it encloses them by 0.08 um sideways (li.5); across the gap it is one
    # li1 width, the drain column's, to leave room for A's islands on both sides.
    y_bottom, y_top = SIGNAL_LI_Y0, SIGNAL_LI_Y1
    paint(cell, "li1", Box(snap(drain_n.x0 - enc_li), y_bottom, snap(drain_n.x1 + enc_li), drain_n.y1))
    waist = Box(drain_n.x0, drain_n.y1, drain_n.x1, drain_p.y0)
    paint(cell, "li1", waist)
    paint(cell, "li1", Box(snap(drain_p.x0 - enc_li), drain_p.y0, snap(drain_p.x1 + enc_li), y_top))

    # Sources (outer columns) to the rails: li1 straps onto the li1 under each met1 rail.
    for strip in (n_sd[0], n_sd[-1]):
        paint(cell, "li1", Box(strip.x0, -half_li, strip.x1, strip.y1))
    for strip in (p_sd[0], p_sd[-1]):
        paint(cell, "li1", Box(strip.x0, strip.y0, strip.x1, snap(ROW.height + half_li)))

    # A: one poly licon each side of Y's waist, 0.08 um li1 enclosure sideways, li1 spacing to the waist.
    size = RULES.licon_size
    licon_top = snap(POLY_CONTACT_Y + size)
    left_x1 = snap(waist.x0 - li_space - enc_li)
    right_x0 = snap(waist.x1 + li_space + enc_li)
    spots = (Box(snap(left_x1 - size), POLY_CONTACT_Y, left_x1, licon_top),
             Box(right_x0, POLY_CONTACT_Y, snap(right_x0 + size), licon_top))
    enc_poly = yield_space(RULES.poly_licon_enc)
    if spots[0].x0 - POLY_EDGE_X < enc_poly - 1e-9 or snap(w - POLY_EDGE_X) - spots[1].x1 < enc_poly - 1e-9:
        raise RuntimeError(f"{NAME}: the A licons leave no poly enclosure inside the frame")
    a_licons = [c for spot in spots for c in licon_array(cell, spot, 0.0, 0.0, max_cols=1, max_rows=1)]
    if len(a_licons) != 2:
        raise RuntimeError(f"{NAME}: A holds {len(a_licons)} licons, the yield style needs 2")

    # Gate poly: each finger's n and p gates joined by a bar; one pad across the gap carries both
    # licons (licon.8a 0.08 + 0.005 above and below, the pad runs to POLY_EDGE_X at the sides).
    paint(cell, "poly", Box(n_gates[0].x0, snap(n_gates[0].y1 - 0.005), n_gates[-1].x1, snap(p_gates[0].y0 + 0.005)))
    enc_poly_dir = yield_space(RULES.poly_licon_enc_dir)
    paint(cell, "poly", Box(POLY_EDGE_X, snap(POLY_CONTACT_Y - enc_poly_dir),
                            snap(w - POLY_EDGE_X), snap(licon_top + enc_poly_dir)))

    # A's two li1 islands: from the licon row up to the li1 spacing below the PMOS strips.
    island_top = snap(p_sd[0].y0 - li_space)
    islands = [Box(snap(c.x0 - enc_li), POLY_CONTACT_Y, snap(c.x1 + enc_li), island_top) for c in a_licons]
    for island in islands:
        paint(cell, "li1", island)
    # The met1 bridge over Y: one mcon on each licon (stacked), met1 0.06 + 0.005 past them along
    # the bridge and 0.03 + 0.005 across it.
    a_mcons = [c for lic in a_licons for c in mcon_array(cell, lic, max_cols=1, max_rows=1)]
    if len(a_mcons) != 2:
        raise RuntimeError(f"{NAME}: the A bridge holds {len(a_mcons)} mcons, it needs one per island")
    ex, ey = yield_space(RULES.met1_mcon_enc_dir), yield_space(RULES.met1_mcon_enc)
    bridge = Box(snap(a_mcons[0].x0 - ex), snap(a_mcons[0].y0 - ey), snap(a_mcons[1].x1 + ex), snap(a_mcons[1].y1 + ey))
    rail_room = yield_space(RULES.met1_space)
    if bridge.y0 < ROW.rail_width / 2 + rail_room or bridge.y1 > ROW.height - ROW.rail_width / 2 - rail_room:
        raise RuntimeError(f"{NAME}: the A bridge comes too close to a rail")
    paint(cell, "met1", bridge)

    power_pins(cell, SITES, wells=True)
    for i in (0, 2):
        pin(cell, "A", "li1", track_x(i), track_y(3))
    for j in (1, 3, 5):
        pin(cell, "Y", "li1", track_x(1), track_y(j))
    return flatten(cell)
