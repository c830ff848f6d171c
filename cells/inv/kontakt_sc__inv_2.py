"""kontakt_sc__inv_2: inverter, two fingers each of nfet_01v8 (W 0.64) and pfet_01v8_hvt (W 0.985), 4 sites.

Floor plan (um, origin at the cell's lower-left corner):
  x: poly contact pad with two licons on the left (A), then the S-G-D-G-S stacks from x=0.56,
     the drain column (Y) centred near track x=1.15.
  y: NMOS diffusion 0.245-0.885, poly contacts 1.08-1.25 between the halves, PMOS 1.49-2.475.
  The diffusion edges follow from the rules: poly end caps 0.11 um from the cell edge (half of the
  0.21 poly spacing across a flipped row, plus one grid step), poly licon to n-diff 0.195 and to
  p-diff 0.24 (licon.14, licon.9 + psdm.5a), n-well enclosure of p-diff 0.185.
"""
from __future__ import annotations

import klayout.db as db

from kontaktlint.tech import ROW, RULES, track_x, track_y, yield_space
from cells.row import draw_frame, draw_logic_implants, flatten, pin, power_pins
from pcells.draw import licon_array, paint
from pcells.geometry import Box, fet_geometry, snap
from pcells.library import place

NAME = "kontakt_sc__inv_2"
SITES = 4
FINGERS = 2
L = 0.15
W_N = 0.64
W_P = 0.985
STACK_X = 0.56          # left edge of both diffusions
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


def build(layout: db.Layout) -> db.Cell:
    cell = layout.create_cell(NAME)
    draw_frame(cell, SITES)
    draw_logic_implants(cell, SITES)

    nfet = fet_geometry(W_N, L, FINGERS)
    pfet = fet_geometry(W_P, L, FINGERS)
    # li1 is drawn below: the drain strip must keep its spacing from both rails.
    place(cell, "fet", {"w": W_N, "l": L, "fingers": FINGERS, "li_strips": False}, STACK_X, N_Y)
    place(cell, "fet", {"w": W_P, "l": L, "fingers": FINGERS, "li_strips": False}, STACK_X, P_Y)
    n_sd = [b.moved(STACK_X, N_Y) for b in nfet.li_strips]
    p_sd = [b.moved(STACK_X, P_Y) for b in pfet.li_strips]
    n_gates = [g.moved(STACK_X, N_Y) for g in nfet.gates]
    p_gates = [g.moved(STACK_X, P_Y) for g in pfet.gates]

    # Gate poly: join each finger's n and p gates, and a pad to the left for A's two licons.
    gate_x0, gate_x1 = n_gates[0].x0, n_gates[-1].x1
    paint(cell, "poly", Box(gate_x0, n_gates[0].y1 - 0.005, gate_x1, p_gates[0].y0 + 0.005))
    licon_top = snap(POLY_CONTACT_Y + RULES.licon_size)
    pad_y0 = snap(POLY_CONTACT_Y - yield_space(RULES.poly_licon_enc))
    pad_y1 = snap(licon_top + yield_space(RULES.poly_licon_enc))
    pad = Box(POLY_EDGE_X, pad_y0, gate_x1, pad_y1)
    paint(cell, "poly", pad)
    enc_x = yield_space(RULES.poly_licon_enc_dir)
    two_licons = 2 * RULES.licon_size + yield_space(RULES.licon_space)
    contact_region = Box(POLY_EDGE_X, POLY_CONTACT_Y, snap(POLY_EDGE_X + two_licons + 2 * enc_x), licon_top)
    a_licons = licon_array(cell, contact_region, enc_x, 0.0, max_cols=2, max_rows=1)
    if len(a_licons) != 2:
        raise RuntimeError(f"{NAME}: the A pad holds {len(a_licons)} licons, the yield style needs 2")
    a_li = Box(snap(a_licons[0].x0 - RULES.li_licon_enc_dir), snap(track_y(3) - 0.11),
               snap(a_licons[-1].x1 + RULES.li_licon_enc_dir), snap(track_y(3) + 0.11))
    paint(cell, "li1", a_li)

    # Sources (outer columns) to the rails: li1 straps onto the li1 under each met1 rail.
    half_li = ROW.li_rail_width / 2
    for strip in (n_sd[0], n_sd[-1]):
        paint(cell, "li1", Box(strip.x0, -half_li, strip.x1, strip.y1))
    for strip in (p_sd[0], p_sd[-1]):
        paint(cell, "li1", Box(strip.x0, strip.y0, strip.x1, snap(ROW.height + half_li)))

    # Drain (middle column) is Y: one li1 strip from the NMOS to the PMOS drain.  It keeps the li1
    # spacing from both rails, so near the rails it encloses the licons by 0.08 um sideways (li.5).
    drain_n, drain_p = n_sd[1], p_sd[1]
    li_space = yield_space(RULES.li_space)
    y_li = Box(snap(drain_n.x0 - RULES.li_licon_enc_dir), snap(half_li + li_space),
               snap(drain_n.x1 + RULES.li_licon_enc_dir), snap(ROW.height - half_li - li_space))
    paint(cell, "li1", y_li)

    power_pins(cell, SITES, wells=True)
    pin(cell, "A", "li1", track_x(0), track_y(3))
    for j in (2, 3, 4):
        pin(cell, "Y", "li1", track_x(2), track_y(j))
    return flatten(cell)
