"""kontakt_sc__tielo_1: tie-low, 5 sites. LO is the drain of an nfet_01v8 (XMNO, one finger of
W 0.64) whose gate nout an inverter (XMN1 nfet_01v8 W 0.64, XMP1 pfet_01v8_hvt W 0.635) holds at
VPWR. The inverter's input nin is held at VGND by a keeper (XMNK nfet_01v8 W 0.64, gate nout: on
once nout is high) and, for a defined power-up, by a diode-connected nfet (XMND, W 0.64). Before
the keeper is on, only the diode can move nin, and it pulls nin down; nothing pulls nin up, so the
cell has one stable state. No gate sits on a rail, LO drives no gate.

Sizing (tech.TIE_LOAD_UA = 1 uA pushed into LO, LO <= 0.01 Vdd; R+C extracted netlist, the bench
of signoff/dc_bench.py and signoff/verify.py's load sweep): XMNO leaves LO at 1.72 mV at tt
(1.80 V, 25 C; 9.6 % of the 18 mV allowed) and 2.63 mV at ss (1.60 V, 100 C; 16.5 % of 16 mV;
1.23 mV at ff); unloaded, LO is within 1 nV of VGND. Before the keeper XMNO had two fingers
(0.90 mV at tt, 1.36 mV at ss): the keeper takes the second finger's gate. The width is set by the
diffusion: four nfets need four gates on one diffusion, adjacent gates sharing their net
(LO g:nout VGND g:nout nin g:nin VGND g:nin nout), 2.02 um with the yield spacings, which with the
0.14 to the cell edges (difftap.3 across abutment) is 5 sites exactly; 5 gates would need 6 sites,
and no two nfets fit above one another in the NMOS band. W 0.64 is the band's tallest finger (n-diff
0.245-0.885: the end cap 0.11 from the cell edge, nsdm 0.13 above) and holds two licon rows; the fet
PCell draws one W for all four fingers (a narrower keeper, diode or inverter finger would step the
diffusion inside a 0.29 um source/drain column, where the step can keep neither poly.7 nor poly.4).
XMP1 is the least width that holds two licon rows (0.06 licon.5c each end).

The mirror of tiehi_1: nin's diffusion (c2) lies between the two nout gates and the two nin gates,
nout's (c4) at the far end, so nout passes over nin's pad: XMP1 is turned a quarter turn (drain row
at the bottom, gate horizontal, source row on top, straight onto VPWR) into the free left part of
the PMOS half, and nout's li1 runs along the top of the cell.

DC convergence: with gmin/abstol 1e-30 (signoff/verify.py, signoff/dc_bench.py) the keeper is a
strong device carrying ~1e-17 A at a node ~0.1 mV above ground while LO is loaded (the load's drop
in c1's licons lifts the keeper's source, and with it nin, above the diode's source): its current
converges only to about twice the rounding noise of nin. On this layout's extracted network every
bench converges at every corner without gmin stepping; with the nin pad moved 25 nm, or the
extracted resistances changed by 5 %, the 41-point load sweep of signoff/verify.py hangs at tt or
ff for some of them. Unloaded (leakage, truth table) nin sits within 1e-13 V of ground and the DC
point is robust, as it is for tiehi_1, whose nin sits at VPWR.

Floor plan (um, origin at the cell's lower-left corner; two FETs from our fet PCell, XMP1 placed
with pcells.library.place(..., r90=True)):
  n-diff 0.14-2.16 x 0.245-0.885, one 4-finger nfet, source/drain columns c0..c4 left to right, two
  licons each (y 0.31, 0.655):
      c0 LO | g0 nout (XMNO) | c1 VGND | g1 nout (XMNK) | c2 nin | g2 nin (XMND) | c3 VGND |
      g3 nin (XMN1) | c4 nout
  p-diff 0.245-0.88 x 1.52-2.22 (XMP1, turned): drain row (nout) licons at y 1.565-1.735, gate
      0.11-1.015 x 1.795-1.945, source row (VPWR) licons at y 2.005-2.175, two licons each (x 0.305
      and 0.65); its bottom 0.24 (licon.9 + psdm.5a) above the nout pad's licons.
  Poly, nout: g0 and g1 joined by a bar over the NMOS end caps (0.415-1.005 x 1.015-1.17); the nout
  pad on it (0.29-0.975 x 1.015-1.335), two licons side by side at x 0.375-0.545 and 0.72-0.89, y
  1.11-1.28 (0.225 above the n-diff, licon.14), their npc (0.1 around them, up from the row's band)
  0.275 from the cell edge, so 0.275 from any npc a neighbour draws at its own edge (the kit's conb_1
  draws one 0.255 from its edge).
  Poly, nin: g2 and g3 joined by a bar (1.295-1.885 x 1.015-1.17); the nin pad (1.465-1.745) rises
  from it to XMP1's gate, which runs right into it: two licons stacked at x 1.52-1.69, y 1.11-1.28
  and 1.455-1.625, in npc of their own (1.42-1.79 up to 1.725, 0.43 from the nout pad's). Both pads
  keep 0.215 (poly.2 plus one step) from the other net.
  li1: c1 and c3 down onto the VGND rail; XMP1's source row up onto the VPWR rail (0.305-0.82, down to
  1.925). LO is c0's column alone, 0.105-0.435 x 0.26-0.935 (its licons enclosed 0.08 sideways, 0.175
  above the rail's li1), pins on track x 0.23 at y 0.51 and 0.85. nin: c2 (enclosed sideways) and,
  0.175 right of the nout pad's li1, up its right side into the band (1.145-1.315), right along it
  (y 1.11-1.28) to the nin pad's licons (1.44-1.77 x 1.11-1.625), the right end of their room (0.175
  from nout's li1 on c4). nout: the nout pad's li1 (0.295-0.97 x 1.11-1.28) up to XMP1's drain row
  (0.225-1.165 x 1.565-1.735), an ascent 0.175 right of VPWR's li1 (0.995-1.165) to the top (y
  2.29-2.46, 0.175 below the rail's li1, 0.665 over the nin pad's), right to the cell's right edge and
  down c4's column (1.945-2.115) to c4 (enclosed sideways, 1.865-2.195 down to 0.31).
"""
from __future__ import annotations

import klayout.db as db

from kontaktlint.tech import ROW, RULES, track_x, track_y, yield_space
from cells.row import SIGNAL_LI_Y0, SIGNAL_LI_Y1, draw_frame, draw_logic_implants, flatten, pin, power_pins
from pcells.draw import licon_array, paint
from pcells.geometry import Box, box_gap, fet_geometry, rotated_r90, snap, span
from pcells.library import place

NAME = "kontakt_sc__tielo_1"
SITES = 5
L = 0.15
W_N = 0.64              # every nfet finger: XMNO g0, XMNK g1, XMND g2, XMN1 g3
N_FINGERS = 4
W_P = 0.635             # XMP1: the least width that holds two licon rows (licon.5c 0.06 each end)
DIFF_X0 = 0.14          # n-diff left edge: difftap.3 across abutment plus one grid step
N_Y = 0.245             # n-diff bottom (poly end cap 0.11 from the cell edge), top 0.885
POLY_EDGE = 0.11        # poly keeps half the poly spacing plus one grid step from every cell edge
PAD_LICON_Y = 1.11      # the nout pad's licons and nin's lower licon, bottom: 0.225 above the n-diff,
                        # 0.175 (li1 spacing) above LO's li1, which covers track y 0.85's pin
NPC_EDGE = 0.275        # npc outside the row's band keeps the npc spacing plus one grid step from
                        # the cell edge, whatever npc a neighbour draws at its own edge

KIND = "tie"
PINS = {"LO": ("output", "signal"), "VPWR": ("inout", "power"), "VGND": ("inout", "ground"),
        "VPB": ("inout", "power"), "VNB": ("inout", "ground")}
FUNCTION = {"LO": "0"}
LEF_CLASS = "CORE TIELOW"
FOOTPRINT = "kontakt_tielo"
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

    # The 4-finger nfet: c0 LO | g0 nout (XMNO) | c1 VGND | g1 nout (XMNK) | c2 nin | g2 nin (XMND) |
    # c3 VGND | g3 nin (XMN1) | c4 nout.
    nfet = fet_geometry(W_N, L, N_FINGERS)
    place(cell, "fet", {"w": W_N, "l": L, "fingers": N_FINGERS, "li_strips": False}, DIFF_X0, N_Y)
    g0, g1, g2, g3 = (g.moved(DIFF_X0, N_Y) for g in nfet.gates)
    c0, c1, c2, c3, c4 = (span([c.moved(DIFF_X0, N_Y) for c in col]) for col in nfet.licons)
    n_diff = nfet.diff.moved(DIFF_X0, N_Y)
    if PAD_LICON_Y - n_diff.y1 < yield_space(RULES.polycont_diff_space) - 1e-9:
        raise RuntimeError(f"{NAME}: the pads' licons are too close to the n-diff")

    # XMP1 turned a quarter turn, top left: its drain row (nout) at the bottom, 0.24 (licon.9 +
    # psdm.5a) above the nout pad's licons, its gate horizontal, its source row (VPWR) on top.
    pfet = fet_geometry(W_P, L, 1)
    p_x1 = snap(POLY_EDGE + yield_space(RULES.poly_endcap) + W_P)     # p-diff right edge
    p_y0 = snap(PAD_LICON_Y + size + yield_space(RULES.polycont_pdiff_space))
    if p_y0 + pfet.diff.width > ROW.height - snap(RULES.difftap_space / 2 + 0.005) + 1e-9:
        raise RuntimeError(f"{NAME}: XMP1 does not fit above the nout pad")
    place(cell, "fet", {"w": W_P, "l": L, "fingers": 1, "li_strips": False}, p_x1, p_y0, r90=True)
    p_diff = rotated_r90(pfet.diff, p_x1, p_y0)
    p_gate = rotated_r90(pfet.gates[0], p_x1, p_y0)
    p_drn, p_src = (span([rotated_r90(c, p_x1, p_y0) for c in col]) for col in pfet.licons)

    # Poly, nout: g0 and g1 joined by a bar over the NMOS end caps; the nout pad (two licons side
    # by side) sits on it, its npc (0.1 around the licons, up from the row's band) 0.275 from the
    # cell edge.
    bar_out = Box(g0.x0, snap(g0.y1 - 0.005), g1.x1, snap(g0.y1 - 0.005 + yield_space(RULES.poly_width)))
    paint(cell, "poly", bar_out)
    out_x0 = snap(NPC_EDGE + npc)
    out_row = Box(out_x0, PAD_LICON_Y, snap(out_x0 + size + pitch), snap(PAD_LICON_Y + size))
    out_cuts = licon_array(cell, out_row, 0.0, 0.0, max_rows=1)
    if len(out_cuts) != 2:
        raise RuntimeError(f"{NAME}: the nout pad holds {len(out_cuts)} licons, the yield style needs 2")
    out_s = span(out_cuts)
    out_pad = Box(snap(out_s.x0 - enc_dir), bar_out.y0, snap(out_s.x1 + enc_dir), snap(out_s.y1 + enc_side))
    paint(cell, "poly", out_pad)
    paint(cell, "npc", Box(snap(out_s.x0 - npc), ROW.npc_bottom, snap(out_s.x1 + npc), snap(out_s.y1 + npc)))
    if out_pad.x0 < POLY_EDGE - 1e-9 or p_gate.y0 - out_pad.y1 < poly_space - 1e-9:
        raise RuntimeError(f"{NAME}: the nout pad does not fit")

    # li1 of the upper half first (the nin pad's place follows from it).
    # VPWR: XMP1's source row up onto the rail (its licons enclosed in y at the bottom).
    vpwr = Box(p_src.x0, snap(p_src.y0 - enc), p_src.x1, snap(ROW.height + half_li))
    paint(cell, "li1", vpwr)
    # nout: XMP1's drain row (enclosed sideways), down to the nout pad's li1, right to an ascent that
    # keeps the li1 spacing from VPWR, along the top over the nin pad and down the right edge to c4.
    ascent = Box(snap(vpwr.x1 + li_space), p_drn.y0, snap(vpwr.x1 + li_space + RULES.li_width), li_high)
    drain = Box(snap(p_drn.x0 - enc), p_drn.y0, ascent.x1, p_drn.y1)
    if vpwr.y0 - drain.y1 < li_space - 1e-9:
        raise RuntimeError(f"{NAME}: XMP1's drain li1 is too close to VPWR")
    out_li = Box(snap(out_s.x0 - enc), out_s.y0, snap(out_s.x1 + enc), out_s.y1)
    link = Box(p_drn.x0, out_li.y1, p_drn.x1, p_drn.y0)
    top = Box(ascent.x0, snap(li_high - RULES.li_width), c4.x1, li_high)
    rise = Box(c4.x0, c4.y1, c4.x1, li_high)
    c4_li = Box(snap(c4.x0 - enc), c4.y0, snap(c4.x1 + enc), c4.y1)
    for box in (drain, link, out_li, ascent, top, rise, c4_li):
        paint(cell, "li1", box)

    # Poly, nin: g2 and g3 joined by a bar over the NMOS end caps; the nin pad (two licons stacked,
    # the lower one level with the nout pad's) rises from it between the nout ascent and the right
    # edge's rise, and runs up into XMP1's gate.
    pi_lo = snap(ascent.x1 + li_space + enc)
    pi_x0 = snap(rise.x0 - li_space - enc - size)
    in_col = Box(pi_x0, PAD_LICON_Y, snap(pi_x0 + size), snap(PAD_LICON_Y + size + pitch))
    in_cuts = licon_array(cell, in_col, 0.0, 0.0, max_cols=1)
    if len(in_cuts) != 2 or pi_x0 < pi_lo - 1e-9:
        raise RuntimeError(f"{NAME}: the nin pad holds {len(in_cuts)} licons, the yield style needs 2")
    in_s = span(in_cuts)
    bar_in = Box(g2.x0, bar_out.y0, g3.x1, bar_out.y1)
    paint(cell, "poly", bar_in)
    in_pad = Box(snap(in_s.x0 - enc_side), bar_in.y0, snap(in_s.x1 + enc_side), p_gate.y1)
    paint(cell, "poly", in_pad)
    paint(cell, "poly", Box(snap(p_gate.x1 - 0.005), p_gate.y0, in_pad.x1, p_gate.y1))   # XMP1's gate on
    in_npc = Box(snap(in_s.x0 - npc), ROW.npc_bottom, snap(in_s.x1 + npc), snap(in_s.y1 + npc))
    paint(cell, "npc", in_npc)
    if (in_pad.x0 - bar_out.x1 < poly_space - 1e-9 or in_pad.x0 - out_pad.x1 < poly_space - 1e-9
            or box_gap(in_s, p_diff) < yield_space(RULES.polycont_pdiff_space) - 1e-9
            or in_s.y0 - n_diff.y1 < yield_space(RULES.polycont_diff_space) - 1e-9
            or in_npc.x0 - (out_s.x1 + npc) < yield_space(RULES.npc_width) - 1e-9):
        raise RuntimeError(f"{NAME}: the nin pad does not fit")

    # li1 of the lower half. nin: c2 (enclosed sideways: the rail's li1 is too near below for 0.08
    # in y), up its right side into the band (the li1 spacing from the nout pad's li1), right along
    # the band to the nin pad (its licons enclosed sideways).
    c2_li = Box(snap(c2.x0 - enc), c2.y0, snap(c2.x1 + enc), c2.y1)
    riser = Box(snap(c2_li.x1 - RULES.li_width), c2.y1, c2_li.x1, snap(PAD_LICON_Y + size))
    in_li = Box(snap(in_s.x0 - enc), in_s.y0, snap(in_s.x1 + enc), in_s.y1)
    band = Box(riser.x0, PAD_LICON_Y, in_li.x1, snap(PAD_LICON_Y + size))
    for box in (c2_li, riser, band, in_li):
        paint(cell, "li1", box)
    if (top.y0 - in_li.y1 < li_space - 1e-9 or in_li.x0 - ascent.x1 < li_space - 1e-9
            or rise.x0 - in_li.x1 < li_space - 1e-9 or riser.x0 - out_li.x1 < li_space - 1e-9
            or drain.y0 - band.y1 < li_space - 1e-9):
        raise RuntimeError(f"{NAME}: nin's li1 is too close to nout's")
    # VGND: c1, c3 down onto the rail.
    for c in (c1, c3):
        vgnd = Box(c.x0, -half_li, c.x1, snap(c.y1 + enc))
        paint(cell, "li1", vgnd)
        if band.y0 - vgnd.y1 < li_space - 1e-9:
            raise RuntimeError(f"{NAME}: VGND's li1 is too close to the band")
    # LO: c0 alone, its licons enclosed sideways (the rail's li1 is too near below for 0.08 in y),
    # up to track y 0.85's pin.
    lo = Box(snap(c0.x0 - enc), li_low, snap(c0.x1 + enc), snap(track_y(2) + size / 2))
    paint(cell, "li1", lo)
    if out_li.y0 - lo.y1 < li_space - 1e-9:
        raise RuntimeError(f"{NAME}: LO's li1 is too close to the nout pad's")

    power_pins(cell, SITES, wells=True)
    for j in (1, 2):
        pin(cell, "LO", "li1", track_x(0), track_y(j))
    return flatten(cell)
