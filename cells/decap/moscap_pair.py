"""The decap family's construction, shared by kontakt_sc__decap_3/_4/_8/_12: two MOS capacitors
from our `moscap` PCell, cross-coupled (no gate on a rail). The nfet_01v8's gate is node `nb`, which
the pfet_01v8_hvt's right source/drain drives to VPWR; the pfet's gate is node `na`, which the
nfet's left source/drain drives to VGND. Each device is one finger across the cell: a licon column
at each end of its diffusion (0.14 from the side edges), the gate between them as long as the width
allows (L = cell width - 0.83: 2 x 0.14 to the edges, 2 x 0.275 for the end columns, licon.5a +
licon + licon.11 each at the yield spacing). A longer gate rather than more fingers: each finger
would add a licon column (0.29) that stores nothing.

Two arrangements of the two gate pads in the gap between the diffusions:
  staggered (decap_4, 8, 12): the pfet's pad (na) at the left, the nfet's pad (nb) at the right
     edge, 0.215 or more apart in x, overlapping in y. The nfet's pad sits 0.195 above the n-diff
     (licon.14), the pfet's pad 0.215 above the nfet's gate end cap (poly.2), the p-diff 0.24
     above the pfet's pad licons (licon.9 + psdm.5a): p-diff 1.70-2.475, W_P 0.775.
  stacked (decap_3): two pads of 0.685 (two licons, licon.8a) and a poly space do not fit side by
     side, so the pfet's pad stands 0.215 above the nfet's pad (poly.2), overlapping it in x:
     p-diff 1.985-2.475, W_P 0.49, one licon a p source/drain (two need 0.59 of diffusion height).
The n-diff is the row's NMOS band (0.245-0.885, W_N 0.64) in both.

npc (npc_clear, every cell but decap_4): the row's band 0.975-1.345 full width, which holds the
nfet's pad licons as it holds inv_2's, plus a box 0.1 around the pfet's pad licons (above the band),
kept NPC_EDGE (npc.2 + one grid step) from the side edges: kit cells draw npc outside the band at
their edge or up to 0.255 inside (conb_1), so any other distance can violate npc.2 across the edge.
For that the pfet's pad starts at x 0.29, not at the poly edge 0.11. decap_4 (npc_clear False)
keeps its first drawing: npc 0.98 to 0.1 past the pfet's pad licons (1.56), full width.
"""
from __future__ import annotations

import klayout.db as db

from kontaktlint.tech import ROW, RULES, yield_space
from cells.row import SIGNAL_LI_Y0, SIGNAL_LI_Y1, cell_width, draw_frame, draw_logic_implants, flatten, power_pins
from pcells.draw import paint
from pcells.geometry import Box, fet_geometry, moscap_geometry, snap
from pcells.library import place

DIFF_X0 = 0.14
W_N = 0.64
N_Y = 0.245
P_TOP = 2.475           # p-diff top: the row's PMOS band
POLY_EDGE_X = 0.11
PAD_WIDTH = 0.685       # two licons at the yield spacing with licon.8a (+ one grid step) each side
N_LICON_GAP = yield_space(RULES.polycont_diff_space)     # 0.195 above the n-diff
P_LICON_GAP = yield_space(RULES.polycont_pdiff_space)    # 0.24 below the p-diff
PAD_ENC_Y = yield_space(RULES.poly_licon_enc)            # 0.055: pad poly past its licons in y
POLY_SPACE = yield_space(RULES.poly_space)               # 0.215
ENDCAP = yield_space(RULES.poly_endcap)                  # 0.135: gate past the diffusion
NPC_EDGE = yield_space(RULES.npc_space)                  # 0.275: npc above the row's band from the side edges
# the pfet's pad where its npc (0.1 around the licons) keeps NPC_EDGE from the left edge
P_PAD_X0_CLEAR = snap(NPC_EDGE + RULES.npc_polycont_enc - yield_space(RULES.poly_licon_enc_dir))   # 0.29

# y of the nfet's pad (licons 0.195 above the n-diff) and of its poly
N_PAD_LICON_Y0 = snap(N_Y + W_N + N_LICON_GAP)                                  # 1.08
N_PAD_TOP = snap(N_PAD_LICON_Y0 + RULES.licon_size + PAD_ENC_Y)                  # 1.305


def _p_y(pad_poly_bottom: float) -> float:
    """p-diff bottom when the pfet's pad poly starts at pad_poly_bottom."""
    return snap(pad_poly_bottom + PAD_ENC_Y + RULES.licon_size + P_LICON_GAP)


# staggered: the pfet's pad a poly space above the nfet's gate end cap
P_Y_STAGGERED = _p_y(snap(N_Y + W_N + ENDCAP + POLY_SPACE))                      # 1.70
# stacked: the pfet's pad a poly space above the nfet's pad
P_Y_STACKED = _p_y(snap(N_PAD_TOP + POLY_SPACE))                                 # 1.985
W_P_STAGGERED = snap(P_TOP - P_Y_STAGGERED)                                      # 0.775
W_P_STACKED = snap(P_TOP - P_Y_STACKED)                                          # 0.49


def gate_length(sites: int) -> float:
    """The one gate of each device across a cell `sites` wide."""
    ends = fet_geometry(W_N, RULES.poly_width, 1).diff.width - RULES.poly_width   # 0.55
    return snap(cell_width(sites) - 2 * DIFF_X0 - ends)


def _pads(sites: int, npc_clear: bool) -> tuple[tuple[float, float], tuple[float, float]]:
    """x extents of the pfet's pad (left) and the nfet's pad (right edge) in cell coordinates."""
    w = cell_width(sites)
    p_x0 = P_PAD_X0_CLEAR if npc_clear else POLY_EDGE_X
    return (p_x0, snap(p_x0 + PAD_WIDTH)), (snap(w - POLY_EDGE_X - PAD_WIDTH), snap(w - POLY_EDGE_X))


def stacked(sites: int, npc_clear: bool = True) -> bool:
    """The two pads side by side (a poly space apart) do not fit in the width."""
    p_pad, n_pad = _pads(sites, npc_clear)
    return p_pad[1] + POLY_SPACE > n_pad[0] + 1e-9


def widths(sites: int, npc_clear: bool = True) -> tuple[float, float, float]:
    """(W_N, W_P, L) of a cell `sites` wide."""
    return W_N, (W_P_STACKED if stacked(sites, npc_clear) else W_P_STAGGERED), gate_length(sites)


def build_decap(layout: db.Layout, name: str, sites: int, npc_clear: bool = True) -> db.Cell:
    """npc_clear False: decap_4 as first drawn (npc 0.98 up to 0.1 past the pfet's pad licons, full
    width, pad at the left poly edge); True: the row's npc band plus a box around the pfet's pad
    licons kept NPC_EDGE from the side edges."""
    cell = layout.create_cell(name)
    w = cell_width(sites)
    _, w_p, l = widths(sites, npc_clear)
    stack = stacked(sites, npc_clear)
    p_y = P_Y_STACKED if stack else P_Y_STAGGERED
    draw_frame(cell, sites)
    p_pad, n_pad = _pads(sites, npc_clear)
    n = moscap_geometry(W_N, l, snap(n_pad[0] - DIFF_X0), snap(n_pad[1] - DIFF_X0), N_LICON_GAP, True)
    p = moscap_geometry(w_p, l, snap(p_pad[0] - DIFF_X0), snap(p_pad[1] - DIFF_X0), P_LICON_GAP, False)
    place(cell, "moscap", {"w": W_N, "l": l, "pad_x0": n.pad.x0, "pad_x1": n.pad.x1,
                           "licon_gap": N_LICON_GAP, "pad_up": True}, DIFF_X0, N_Y)
    place(cell, "moscap", {"w": w_p, "l": l, "pad_x0": p.pad.x0, "pad_x1": p.pad.x1,
                           "licon_gap": P_LICON_GAP, "pad_up": False}, DIFF_X0, p_y)
    n_cuts = [c.moved(DIFF_X0, N_Y) for c in n.pad_licons]
    p_cuts = [c.moved(DIFF_X0, p_y) for c in p.pad_licons]
    n_sd = [[c.moved(DIFF_X0, N_Y) for c in col] for col in n.fet.licons]
    p_sd = [[c.moved(DIFF_X0, p_y) for c in col] for col in p.fet.licons]

    npc_enc = RULES.npc_polycont_enc
    if npc_clear:
        # The row's implants and npc band (0.975-1.345, full width), which holds the nfet's pad
        # licons as it holds the inverter's (0.105 below, 0.095 above). The pfet's pad licons stand
        # above the band: npc 0.1 around them, down to the band, NPC_EDGE from the side edges, so
        # that no neighbour's npc (kit cells draw it at the edge or up to 0.255 in) comes within npc.2.
        draw_logic_implants(cell, sites)
        box = Box(snap(min(c.x0 for c in p_cuts) - npc_enc), ROW.npc_bottom,
                  snap(max(c.x1 for c in p_cuts) + npc_enc), snap(max(c.y1 for c in p_cuts) + npc_enc))
        if box.x0 < NPC_EDGE - 1e-9 or box.x1 > w - NPC_EDGE + 1e-9:
            raise ValueError(f"{name}: the pfet pad's npc {box} comes within {NPC_EDGE} of a side edge")
        paint(cell, "npc", box)
    else:
        # Implants as the row draws them; npc around both pads' licons (npc.5), full width.
        paint(cell, "nsdm", Box(0.0, ROW.nsdm_bottom, w, ROW.nsdm_top))
        paint(cell, "psdm", Box(0.0, ROW.psdm_bottom, w, ROW.psdm_top))
        paint(cell, "npc", Box(0.0, snap(min(c.y0 for c in n_cuts + p_cuts) - npc_enc),
                               w, snap(max(c.y1 for c in n_cuts + p_cuts) + npc_enc)))

    half_li = ROW.li_rail_width / 2
    top_li = snap(ROW.height + half_li)
    enc = RULES.li_licon_enc_dir

    def column(cuts):
        return Box(cuts[0].x0, snap(min(c.y0 for c in cuts) - enc), cuts[0].x1, snap(max(c.y1 for c in cuts) + enc))

    def pad_li(cuts):
        return Box(snap(min(c.x0 for c in cuts) - enc), min(c.y0 for c in cuts),
                   snap(max(c.x1 for c in cuts) + enc), max(c.y1 for c in cuts))

    nl, nr = column(n_sd[0]), column(n_sd[1])
    pl, pr = column(p_sd[0]), column(p_sd[1])
    nb_pad = pad_li(n_cuts)
    # VGND: the nfet's right column to the rail. na: the nfet's left column up to the pfet's pad.
    # VPWR: the pfet's left column to the rail. nb: the pfet's right column down to the nfet's pad.
    if not stack:
        # na and nb keep the li1 spacing from the rail li1, so there their li1 encloses the licons
        # by 0.08 um sideways (li.5), as the inverter's drain strip does.
        na_pad = pad_li(p_cuts)
        paint(cell, "li1", Box(nr.x0, -half_li, nr.x1, nr.y1))
        paint(cell, "li1", Box(snap(nl.x0 - enc), SIGNAL_LI_Y0, snap(nl.x1 + enc), na_pad.y1))
        paint(cell, "li1", na_pad)
        paint(cell, "li1", Box(pl.x0, pl.y0, pl.x1, top_li))
        paint(cell, "li1", Box(snap(pr.x0 - enc), nb_pad.y0, snap(pr.x1 + enc), SIGNAL_LI_Y1))
        paint(cell, "li1", nb_pad)
    else:
        # The pads overlap in x: na rises past the nfet's pad, 0.17 wide (0.235 from its li1), its
        # foot 0.33 wide over its licons (0.26 keeps the spacing from the rail li1), into a bar
        # from its column over the pfet's pad licons, enclosing them 0.08 along y (li.5). nb falls past the pfet's
        # pad 0.175 right of that bar, from its one p-diff licon (enclosed 0.08 along y, 0.24 below
        # the rail li1) to the nfet's pad li1 (licons enclosed 0.08 sideways).
        na_x1 = max(c.x1 for c in p_cuts)
        bar = Box(nl.x0, min(c.y0 for c in p_cuts), na_x1, max(c.y1 for c in p_cuts))
        riser_x0 = max(pr.x0, snap(na_x1 + yield_space(RULES.li_space)))
        if snap(riser_x0 + RULES.li_width) > snap(w - RULES.li_space / 2):
            raise ValueError(f"{name}: nb's riser does not fit beside the pfet's pad")
        paint(cell, "li1", Box(nr.x0, -half_li, nr.x1, nr.y1))
        paint(cell, "li1", Box(snap(nl.x0 - enc), SIGNAL_LI_Y0, snap(nl.x1 + enc), nl.y1))
        paint(cell, "li1", Box(nl.x0, nl.y1, nl.x1, bar.y1))
        paint(cell, "li1", Box(bar.x0, snap(bar.y0 - enc), bar.x1, snap(bar.y1 + enc)))
        paint(cell, "li1", Box(pl.x0, pl.y0, pl.x1, top_li))
        paint(cell, "li1", Box(pr.x0, pr.y0, pr.x1, pr.y1))
        paint(cell, "li1", Box(riser_x0, nb_pad.y0, snap(riser_x0 + RULES.li_width), pr.y1))
        paint(cell, "li1", nb_pad)

    power_pins(cell, sites, wells=True)
    return flatten(cell)
