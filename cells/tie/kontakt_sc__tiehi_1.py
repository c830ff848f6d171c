"""kontakt_sc__tiehi_1: tie-high, 5 sites. HI is the drain of a pfet_01v8_hvt (XMPO, one finger of
W 0.985) whose gate nout an inverter (XMP1 pfet_01v8_hvt W 0.985, XMN1 nfet_01v8 W 0.635) holds at
VGND. The inverter's input nin is held at VPWR by a keeper (XMPK pfet_01v8_hvt W 0.985, gate nout:
on once nout is low) and, for a defined power-up, by a diode-connected pfet (XMPD, W 0.985). Before
the keeper is on, only the diode can move nin, and it pulls nin up; nothing pulls nin down, so the
cell has one stable state. With the keeper, nin is no longer a 1 TOhm node (the diode alone
conducts ~4e-13 S near zero Vds at ff_n40C_1v95): every node is actively driven and ngspice finds
the DC point with gmin/abstol 1e-30 at every corner. No gate sits on a rail, HI drives no gate.

Sizing (tech.TIE_LOAD_UA = 1 uA drawn from HI, HI >= 0.99 Vdd; R+C extracted netlist, the bench of
signoff/dc_bench.py and signoff/verify.py's load sweep): XMPO's one finger leaves 4.74 mV at tt
(1.80 V, 25 C; 26 % of the 18 mV allowed) and 6.25 mV at ss (1.60 V, 100 C; 39 % of 16 mV; 4.15 mV
at ff), as before the keeper. W 0.985 is the tallest finger the PMOS band holds (p-diff 1.49 to
2.475, the end cap 0.11 below the cell edge). XMPK, XMPD and XMP1 share XMPO's diffusion and the
fet PCell's one W: a narrower finger would step the diffusion inside a 0.29 um source/drain
column, where the step can keep neither 0.25 past XMPO's gate (poly.7) nor 0.075 from the next
gate's end cap (poly.4). XMN1 is the least width that holds two licon rows (0.06 licon.5c each end).

Width: four pfets need four gates on one diffusion, adjacent gates sharing their net
(HI g:nout VPWR g:nout nin g:nin VPWR g:nin nout): 2.02 um with the yield spacings, which with
the 0.14 to the cell edges (difftap.3 across abutment) is 5 sites exactly, as the 3-pfet chain
before. The nin diffusion (c2) lies between the two nout gates and the two nin gates, and nout's
diffusion (c4) at the far end: nout must pass under nin's pad, so XMN1 is turned a quarter turn
(source row at the bottom, straight onto VGND; gate horizontal; drain row on top) into the free
left part of the NMOS half, and nout's li1 runs along the bottom of the cell.

Floor plan (um, origin at the cell's lower-left corner; two FETs from our fet PCell, XMN1 placed
with pcells.library.place(..., r90=True)):
  p-diff 0.14-2.16 x 1.49-2.475, one 4-finger pfet, source/drain columns c0..c4 left to right,
  three licons each (y 1.555, 1.90, 2.245):
      c0 HI | g0 nout (XMPO) | c1 VPWR | g1 nout (XMPK) | c2 nin | g2 nin (XMPD) | c3 VPWR |
      g3 nin (XMP1) | c4 nout
  n-diff 0.245-0.88 x 0.18-0.88 (XMN1, turned): source row (VGND) licons at y 0.225-0.395, gate
      0.11-1.015 x 0.455-0.605 (its end caps 0.135 past the n-diff, the left one 0.11 from the cell
      edge), drain row (nout) licons at y 0.665-0.835, two licons each (x 0.305 and 0.65). The
      n-diff top keeps 0.195 (licon.14) below the nout pad's licons.
  Poly, nout: g0 and g1 joined by a bar under the PMOS end caps (0.415-1.005 x 1.205-1.36); the
  nout pad hangs from it under g0, two licons side by side at x 0.23-0.40 and 0.575-0.745, y
  1.075-1.245, inside the row's npc band (0.975-1.345, 0.1 around them: no npc of their own), 0.245
  below the p-diff (licon.9 + psdm.5a).
  Poly, nin: g2 and g3 joined by a bar (1.295-1.885 x 1.205-1.36); the nin pad (1.415-1.695) hangs
  from it down to XMN1's gate, which runs right into it: two licons stacked at x 1.47-1.64, y
  1.075-1.245 (in the band) and 0.73-0.90, the lower one in npc of its own (0.1 around, up into the
  band, far from the cell edges). Both pads keep 0.215 (poly.2 plus one step) from the other net.
  li1: c1 and c3 up onto the VPWR rail; XMN1's source row down onto the VGND rail (0.305-0.82, up to
  0.475). HI is c0's column alone, 0.105-0.435 x 1.445-2.46 (its licons enclosed 0.08 sideways,
  0.175 below the rail's li1), pins on track x 0.23 at y 1.53, 1.87 and 2.21. nin: c2 (enclosed
  sideways) straight down into the band, right along it (y 1.075-1.245) to the nin pad's licons
  (1.39-1.72 x 0.73-1.245). nout: the nout pad's li1 (0.15-0.825 x 1.075-1.245) down to XMN1's drain
  row (0.225-1.165 x 0.665-0.835), a descent 0.175 right of VGND's li1 (0.995-1.165) to the bottom
  (y 0.26-0.43, 0.175 above the rail's li1 and 0.30 under the nin pad's), right to the cell's
  right edge and up c4's column (1.945-2.115) to c4 (enclosed sideways, 1.865-2.195 up to 2.46).
"""
from __future__ import annotations

import klayout.db as db

from kontaktlint.tech import ROW, RULES, track_x, track_y, yield_space
from cells.row import SIGNAL_LI_Y0, SIGNAL_LI_Y1, draw_frame, draw_logic_implants, flatten, pin, power_pins
from pcells.draw import licon_array, paint
from pcells.geometry import Box, box_gap, fet_geometry, rotated_r90, snap, span
from pcells.library import place

NAME = "kontakt_sc__tiehi_1"
SITES = 5
L = 0.15
W_P = 0.985             # every pfet finger: XMPO g0, XMPK g1, XMPD g2, XMP1 g3
P_FINGERS = 4
W_N = 0.635             # XMN1: the least width that holds two licon rows (licon.5c 0.06 each end)
DIFF_X0 = 0.14          # p-diff left edge: difftap.3 across abutment plus one grid step
P_Y = 1.49              # p-diff bottom (n-well enclosure plus one grid step), top 2.475 (end cap)
POLY_EDGE = 0.11        # poly keeps half the poly spacing plus one grid step from every cell edge
PAD_LICON_Y = 1.075     # the nout pad's licons and nin's upper licon, bottom: inside the row's npc
                        # band with 0.1 to spare, 0.245 below the p-diff

KIND = "tie"
PINS = {"HI": ("output", "signal"), "VPWR": ("inout", "power"), "VGND": ("inout", "ground"),
        "VPB": ("inout", "power"), "VNB": ("inout", "ground")}
FUNCTION = {"HI": "1"}
LEF_CLASS = "CORE TIEHIGH"
FOOTPRINT = "kontakt_tiehi"
KIT_EQUIVALENT = "sky130_fd_sc_hd__conb_1"


def build(layout: db.Layout) -> db.Cell:
    cell = layout.create_cell(NAME)
    draw_frame(cell, SITES)
    draw_logic_implants(cell, SITES)
    size = RULES.licon_size
    enc = RULES.li_licon_enc_dir
    half_li = ROW.li_rail_width / 2
    li_space = yield_space(RULES.li_space)
    li_low, li_high = SIGNAL_LI_Y0, SIGNAL_LI_Y1             # a signal net's li1 band
    poly_space = yield_space(RULES.poly_space)
    enc_dir = yield_space(RULES.poly_licon_enc_dir)         # poly pad past its licons, along the pair
    enc_side = yield_space(RULES.poly_licon_enc)            # and across it
    pitch = snap(size + yield_space(RULES.licon_space))     # licon to licon
    npc = RULES.npc_polycont_enc

    # The 4-finger pfet: c0 HI | g0 nout (XMPO) | c1 VPWR | g1 nout (XMPK) | c2 nin | g2 nin (XMPD) |
    # c3 VPWR | g3 nin (XMP1) | c4 nout.
    pfet = fet_geometry(W_P, L, P_FINGERS)
    place(cell, "fet", {"w": W_P, "l": L, "fingers": P_FINGERS, "li_strips": False}, DIFF_X0, P_Y)
    g0, g1, g2, g3 = (g.moved(DIFF_X0, P_Y) for g in pfet.gates)
    c0, c1, c2, c3, c4 = (span([c.moved(DIFF_X0, P_Y) for c in col]) for col in pfet.licons)
    p_diff = pfet.diff.moved(DIFF_X0, P_Y)

    # XMN1 turned a quarter turn, bottom left: its source row (VGND) at the bottom, its gate
    # horizontal, its drain row (nout) on top, 0.195 (licon.14) below the nout pad's licons.
    nfet = fet_geometry(W_N, L, 1)
    n_x1 = snap(POLY_EDGE + yield_space(RULES.poly_endcap) + W_N)     # n-diff right edge
    n_y0 = snap(PAD_LICON_Y - yield_space(RULES.polycont_diff_space) - nfet.diff.width)
    if n_y0 < snap(RULES.difftap_space / 2 + 0.005) - 1e-9:
        raise RuntimeError(f"{NAME}: XMN1 does not fit under the nout pad")
    place(cell, "fet", {"w": W_N, "l": L, "fingers": 1, "li_strips": False}, n_x1, n_y0, r90=True)
    n_diff = rotated_r90(nfet.diff, n_x1, n_y0)
    n_gate = rotated_r90(nfet.gates[0], n_x1, n_y0)
    n_src, n_drn = (span([rotated_r90(c, n_x1, n_y0) for c in col]) for col in nfet.licons)

    # Poly, nout: g0 and g1 joined by a bar under the PMOS end caps; the nout pad (two licons side
    # by side in the row's npc band) hangs from it under g0.
    bar_out = Box(g0.x0, snap(g0.y0 + 0.005 - yield_space(RULES.poly_width)), g1.x1, snap(g0.y0 + 0.005))
    paint(cell, "poly", bar_out)
    g0_cx = snap((g0.x0 + g0.x1) / 2)
    out_x0 = snap(g0_cx - (size + pitch) / 2)
    out_row = Box(out_x0, PAD_LICON_Y, snap(out_x0 + size + pitch), snap(PAD_LICON_Y + size))
    out_cuts = licon_array(cell, out_row, 0.0, 0.0, max_rows=1)
    if len(out_cuts) != 2:
        raise RuntimeError(f"{NAME}: the nout pad holds {len(out_cuts)} licons, the yield style needs 2")
    out_s = span(out_cuts)
    out_pad = Box(snap(out_s.x0 - enc_dir), snap(out_s.y0 - enc_side), snap(out_s.x1 + enc_dir), bar_out.y1)
    paint(cell, "poly", out_pad)
    if (out_pad.x0 < POLY_EDGE - 1e-9 or p_diff.y0 - out_s.y1 < yield_space(RULES.polycont_pdiff_space) - 1e-9
            or out_s.y0 - npc < ROW.npc_bottom - 1e-9 or out_s.y1 + npc > ROW.npc_top + 1e-9):
        raise RuntimeError(f"{NAME}: the nout pad does not fit between the diffusions and in the npc band")

    # li1 of the lower half first (the nin pad's place follows from it).
    # VGND: XMN1's source row down onto the rail (its licons enclosed in y at the top).
    vgnd = Box(n_src.x0, -half_li, n_src.x1, snap(n_src.y1 + enc))
    paint(cell, "li1", vgnd)
    # nout: XMN1's drain row (enclosed sideways), up to the nout pad's li1, right to a descent that
    # keeps the li1 spacing from VGND, along the bottom under the nin pad and up the right edge to c4.
    descent = Box(snap(vgnd.x1 + li_space), li_low, snap(vgnd.x1 + li_space + RULES.li_width), n_drn.y1)
    drain = Box(snap(n_drn.x0 - enc), n_drn.y0, descent.x1, n_drn.y1)
    if drain.y0 - vgnd.y1 < li_space - 1e-9:
        raise RuntimeError(f"{NAME}: XMN1's drain li1 is too close to VGND")
    out_li = Box(snap(out_s.x0 - enc), out_s.y0, snap(out_s.x1 + enc), out_s.y1)
    link = Box(n_drn.x0, n_drn.y1, n_drn.x1, out_li.y0)
    bottom = Box(descent.x0, li_low, c4.x1, snap(li_low + RULES.li_width))
    rise = Box(c4.x0, li_low, c4.x1, c4.y0)
    c4_li = Box(snap(c4.x0 - enc), c4.y0, snap(c4.x1 + enc), li_high)
    for box in (drain, link, out_li, descent, bottom, rise, c4_li):
        paint(cell, "li1", box)

    # Poly, nin: g2 and g3 joined by a bar under the PMOS end caps; the nin pad (two licons stacked,
    # the upper one in the npc band) hangs from it between the nout descent and the right edge's rise,
    # and runs down into XMN1's gate.
    pi_lo = snap(descent.x1 + li_space + enc)
    pi_hi = snap(rise.x0 - li_space - enc - size)
    pi_x0 = snap((pi_lo + pi_hi) / 2)
    in_col = Box(pi_x0, snap(PAD_LICON_Y + size - size - pitch), snap(pi_x0 + size), snap(PAD_LICON_Y + size))
    in_cuts = licon_array(cell, in_col, 0.0, 0.0, max_cols=1)
    if len(in_cuts) != 2 or pi_hi < pi_lo - 1e-9:
        raise RuntimeError(f"{NAME}: the nin pad holds {len(in_cuts)} licons, the yield style needs 2")
    in_s = span(in_cuts)
    bar_in = Box(g2.x0, bar_out.y0, g3.x1, bar_out.y1)
    paint(cell, "poly", bar_in)
    in_pad = Box(snap(in_s.x0 - enc_side), n_gate.y0, snap(in_s.x1 + enc_side), bar_in.y1)
    paint(cell, "poly", in_pad)
    paint(cell, "poly", Box(snap(n_gate.x1 - 0.005), n_gate.y0, in_pad.x1, n_gate.y1))   # XMN1's gate on
    paint(cell, "npc", Box(snap(in_s.x0 - npc), snap(in_s.y0 - npc), snap(in_s.x1 + npc), ROW.npc_bottom))
    if (in_pad.x0 - bar_out.x1 < poly_space - 1e-9 or in_pad.x0 - out_pad.x1 < poly_space - 1e-9
            or out_pad.y0 - n_gate.y1 < poly_space - 1e-9
            or p_diff.y0 - in_s.y1 < yield_space(RULES.polycont_pdiff_space) - 1e-9
            or box_gap(in_s, n_diff) < yield_space(RULES.polycont_diff_space) - 1e-9):
        raise RuntimeError(f"{NAME}: the nin pad does not fit")
    # nin li1: c2 (enclosed sideways: the rail's li1 is too near above for 0.08 in y) straight down
    # into the band, right along the band to the nin pad (its licons enclosed sideways).
    in_li = Box(snap(in_s.x0 - enc), in_s.y0, snap(in_s.x1 + enc), in_s.y1)
    band = Box(c2.x0, PAD_LICON_Y, in_li.x1, snap(PAD_LICON_Y + size))
    for box in (Box(snap(c2.x0 - enc), c2.y0, snap(c2.x1 + enc), li_high), Box(c2.x0, band.y0, c2.x1, c2.y0),
                band, in_li):
        paint(cell, "li1", box)
    if (in_li.y0 - bottom.y1 < li_space - 1e-9 or in_li.x0 - descent.x1 < li_space - 1e-9
            or rise.x0 - in_li.x1 < li_space - 1e-9 or band.x0 - out_li.x1 < li_space - 1e-9
            or band.y0 - drain.y1 < li_space - 1e-9):
        raise RuntimeError(f"{NAME}: nin's li1 is too close to nout's")

    # li1 of the upper half. VPWR: c1, c3 up onto the rail.
    for c in (c1, c3):
        vpwr = Box(c.x0, snap(c.y0 - enc), c.x1, snap(ROW.height + half_li))
        paint(cell, "li1", vpwr)
        if vpwr.y0 - band.y1 < li_space - 1e-9:
            raise RuntimeError(f"{NAME}: VPWR's li1 is too close to the band")
    # HI: c0 alone, its licons enclosed sideways (the rail's li1 is too near above for 0.08 in y),
    # down to track y 1.53's pin.
    hi = Box(snap(c0.x0 - enc), snap(track_y(4) - size / 2), snap(c0.x1 + enc), li_high)
    paint(cell, "li1", hi)
    if hi.y0 - out_li.y1 < li_space - 1e-9:
        raise RuntimeError(f"{NAME}: HI's li1 is too close to the nout pad's")

    power_pins(cell, SITES, wells=True)
    for j in (4, 5, 6):
        pin(cell, "HI", "li1", track_x(0), track_y(j))
    return flatten(cell)
