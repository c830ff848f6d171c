"""kontakt_sc__decap_4: decoupling capacitor, 4 sites, with no gate on a rail. Two MOS capacitors
from our `moscap` PCell, cross-coupled as the tie cells are: the nfet_01v8's gate is node `nb`, which
the pfet_01v8_hvt drives to VPWR; the pfet's gate is node `na`, which the nfet drives to VGND. At DC
each gate sits at the opposite rail through the other device's channel, so the cell stores the gate
capacitance of both devices between the rails while no gate oxide is wired straight to a rail (the
QA kit's tie topology check flags that, as it does in the kit's decap cells).

Floor plan (um, origin at the cell's lower-left corner):
  x: both diffusions 0.14-1.70 (0.14 from the side edges: difftap.3 across abutment plus one grid
     step), one licon column (two licons) per source/drain, gate length 1.01 between them.
  y: n-diff 0.245-0.885 (poly end cap 0.11 from the edge; nsdm.5a under the row's nsdm top 1.015),
     p-diff 1.70-2.475. Between them the two gate pads, staggered: the nfet's pad (nb) on the
     right, its licons 0.195 above the n-diff (licon.14) and its poly 0.26 below the pfet's end cap;
     the pfet's pad (na) on the left, its poly 0.215 above the nfet's end cap (poly.2) and its
     licons 0.24 below the p-diff (licon.9 + psdm.5a). The gap of 0.815 between the diffusions is
     what these two pads need; every other micrometre of height is gate.
  li1: the nfet's right source/drain column runs to VGND, the pfet's left one to VPWR. The nfet's
     left column (na) rises to the pfet's pad; the pfet's right column (nb) falls to the nfet's pad;
     both keep 0.175 from the rail li1 and enclose their licons 0.08 sideways there (li.5).
     Pad li1 encloses its licons sideways (li.5), so it keeps 0.175 from the li1 of the other net.
"""
from __future__ import annotations

import klayout.db as db

from kontaktlint.tech import ROW, RULES, yield_space
from cells.row import SIGNAL_LI_Y0, SIGNAL_LI_Y1, cell_width, draw_frame, flatten, power_pins
from pcells.draw import paint
from pcells.geometry import Box, moscap_geometry, snap
from pcells.library import place

NAME = "kontakt_sc__decap_4"
SITES = 4
DIFF_X0 = 0.14
L = 1.01
W_N = 0.64
W_P = 0.775
N_Y = 0.245
P_Y = 1.70
POLY_EDGE_X = 0.11
PAD_WIDTH = 0.685       # two licons at the yield spacing with licon.8a (+ one grid step) each side
N_LICON_GAP = yield_space(RULES.polycont_diff_space)     # 0.195 above the n-diff
P_LICON_GAP = yield_space(RULES.polycont_pdiff_space)    # 0.24 below the p-diff

KIND = "decap"
PINS = {"VPWR": ("inout", "power"), "VGND": ("inout", "ground"),
        "VPB": ("inout", "power"), "VNB": ("inout", "ground")}
FUNCTION: dict[str, str] = {}
LEF_CLASS = "CORE SPACER"
FOOTPRINT = "kontakt_decap"
KIT_EQUIVALENT = "sky130_fd_sc_hd__decap_4"


def _geometry():
    w = cell_width(SITES)
    # pads in cell coordinates: pfet's at the left edge, nfet's at the right edge
    p_pad = (POLY_EDGE_X, snap(POLY_EDGE_X + PAD_WIDTH))
    n_pad = (snap(w - POLY_EDGE_X - PAD_WIDTH), snap(w - POLY_EDGE_X))
    n = moscap_geometry(W_N, L, snap(n_pad[0] - DIFF_X0), snap(n_pad[1] - DIFF_X0), N_LICON_GAP, True)
    p = moscap_geometry(W_P, L, snap(p_pad[0] - DIFF_X0), snap(p_pad[1] - DIFF_X0), P_LICON_GAP, False)
    return n, p


def build(layout: db.Layout) -> db.Cell:
    cell = layout.create_cell(NAME)
    w = cell_width(SITES)
    draw_frame(cell, SITES)
    n, p = _geometry()
    place(cell, "moscap", {"w": W_N, "l": L, "pad_x0": n.pad.x0, "pad_x1": n.pad.x1,
                           "licon_gap": N_LICON_GAP, "pad_up": True}, DIFF_X0, N_Y)
    place(cell, "moscap", {"w": W_P, "l": L, "pad_x0": p.pad.x0, "pad_x1": p.pad.x1,
                           "licon_gap": P_LICON_GAP, "pad_up": False}, DIFF_X0, P_Y)
    n_pad = n.pad.moved(DIFF_X0, N_Y)
    p_pad = p.pad.moved(DIFF_X0, P_Y)
    n_cuts = [c.moved(DIFF_X0, N_Y) for c in n.pad_licons]
    p_cuts = [c.moved(DIFF_X0, P_Y) for c in p.pad_licons]
    n_sd = [[c.moved(DIFF_X0, N_Y) for c in col] for col in n.fet.licons]
    p_sd = [[c.moved(DIFF_X0, P_Y) for c in col] for col in p.fet.licons]

    # Implants as the row draws them; npc around both pads' licons (npc.5), full width.
    paint(cell, "nsdm", Box(0.0, ROW.nsdm_bottom, w, ROW.nsdm_top))
    paint(cell, "psdm", Box(0.0, ROW.psdm_bottom, w, ROW.psdm_top))
    npc_enc = RULES.npc_polycont_enc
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

    # VGND: the nfet's right column to the rail. na: the nfet's left column up to the pfet's pad.
    nl, nr = column(n_sd[0]), column(n_sd[1])
    na_pad = pad_li(p_cuts)
    paint(cell, "li1", Box(nr.x0, -half_li, nr.x1, nr.y1))
    # na and nb keep the li1 spacing from the rail li1, so there their li1 encloses the licons by
    # 0.08 um sideways (li.5), as the inverter's drain strip does.
    paint(cell, "li1", Box(snap(nl.x0 - enc), SIGNAL_LI_Y0, snap(nl.x1 + enc), na_pad.y1))
    paint(cell, "li1", na_pad)
    # VPWR: the pfet's left column to the rail. nb: the pfet's right column down to the nfet's pad.
    pl, pr = column(p_sd[0]), column(p_sd[1])
    nb_pad = pad_li(n_cuts)
    paint(cell, "li1", Box(pl.x0, pl.y0, pl.x1, top_li))
    paint(cell, "li1", Box(snap(pr.x0 - enc), nb_pad.y0, snap(pr.x1 + enc), SIGNAL_LI_Y1))
    paint(cell, "li1", nb_pad)

    power_pins(cell, SITES, wells=True)
    return flatten(cell)
