"""Redundant-contact count: a landing shape held by one contact where two would fit.

For every electrical node of a cell (kontaktlint.layout_nets) and every landing shape of that node
(each separate source/drain piece, tap piece or poly piece a licon lands on, each li1 island an
mcon lands on) the contacts landing on it are counted. A landing shape with exactly one contact is
a finding when a second contact would fit, judged as follows (all numbers from tech.RULES):

1.  A contact of size s (licon 0.17, mcon 0.17) may stand at centre c when its square lies inside
    both layers it joins, each shrunk by its enclosure rule:
      licon on source/drain: diff enclosure 0.04 on all sides and 0.06 on two opposite sides
                             (licon.5a/5c), and at least 0.055 from every gate (licon.11);
      licon on tap:          tap enclosure 0.04 on all sides and 0.12 on two opposite sides (licon.7);
      licon on poly:         poly enclosure 0.05 on all sides and 0.08 on two opposite sides
                             (licon.8/8a), at least 0.19 from diff (licon.14) and 0.235 from
                             p+ diff (diff AND psdm);
      licon under li1:       inside the li1 island it touches, 0.08 on two opposite sides (li.5);
      mcon on li1:           inside the li1 island (no margin, LI_MCON_ENC);
      mcon under met1:       met1 enclosure 0.03 on all sides, 0.06 on two opposite sides (met1.4/5).
    "Two opposite sides" may be left/right or bottom/top; either choice is allowed, for each
    layer on its own. The allowed centres form the region V (Minkowski erosion of the landing
    shape and of the upper island, intersected, minus the keep-out around gates/diff).
2.  Two contacts fit when V holds two centres at least one contact pitch (size + spacing: licon
    0.17 + 0.17, mcon 0.17 + 0.19) apart along x or along y, i.e. V's extent along x or y reaches
    a pitch (V may be several pieces). The existing contact may move; only the room is judged.

The second contact must land on the same landing shape and join it to the same node: under any
island of the node's upper layer, not only the one the existing contact touches (a node whose li1
is in two islands joined above, in met1, has two paths when each island holds a licon). The test is exact for Manhattan shapes: the geometry is scaled by SCALE so that a
quarter-nanometre margin turns the closed centre sets (which may be a line or a point when a
contact fits exactly) into regions of positive area without changing any yes/no answer. The
keep-out around gates and diff is grown with square corners (a little stricter than a Euclidean
distance at gate corners). Landing shapes with no contact are not this check's business.
"""
from __future__ import annotations

import klayout.db as db

from kontaktlint import layout_nets, tech
from kontaktlint.checks import Finding

R = tech.RULES
SCALE = 4                 # sub-nm margin, see the docstring
LI_MCON_ENC = 0.0         # ct.4: mcon inside li1, no extra margin


def _d(um: float) -> int:
    """Micrometres to scaled database units."""
    return tech.um(um) * SCALE


def _centres(shape: db.Region, half: float, enc: float, enc_dir: float) -> db.Region:
    """Centres of a contact of half size `half` whose square lies in `shape` with the enclosure."""
    long = max(enc, enc_dir)
    out = db.Region()
    for ex, ey in ((long, enc), (enc, long)):
        out += shape.sized(-_d(ex + half) + 1, -_d(ey + half) + 1, 2)
    return out.merged()


def _keepout(shape: db.Region, half: float, space: float) -> db.Region:
    """Centres whose contact would come closer than `space` to `shape`."""
    return shape.sized(_d(space + half) - 1) if not shape.is_empty() else db.Region()


def _two_fit(valid: db.Region, pitch: float) -> str:
    """"x" or "y" when two centres at least one pitch apart along it fit in `valid`, else "": the
    extent of `valid` along x (or y) reaches a pitch. `valid` may be several pieces (the node's
    upper layer in several islands), so its extent, not a shifted copy of it, is what counts."""
    if valid.is_empty():
        return ""
    box = valid.bbox()
    if box.width() > _d(pitch):
        return "x"
    if box.height() > _d(pitch):
        return "y"
    return ""


def check(nets: layout_nets.CellNets) -> list[Finding]:
    scale = db.ICplxTrans(float(SCALE))
    L = {k: v.transformed(scale) for k, v in nets.layers.items()}
    pdiff = L["diff"] & L["psdm"]
    half_l = R.licon_size / 2
    half_m = R.mcon_size / 2
    findings: list[Finding] = []

    for node in nets.nodes:
        S = {k: v.transformed(scale) for k, v in node.shapes.items()}
        # (landing key, cut, upper, kind)
        plans = (("sd", "licon", "li1", "single_licon_diff"),
                 ("tap", "licon", "li1", "single_licon_tap"),
                 ("poly", "licon", "li1", "single_licon_poly"),
                 ("li1", "mcon", "met1", "single_mcon_li1"))
        for landing, cut, upper, kind in plans:
            if landing not in S or cut not in S:
                continue
            for poly in S[landing].each():
                piece = db.Region(poly)
                cuts = S[cut].overlapping(piece)
                if cuts.count() != 1:
                    continue
                above = S.get(upper, db.Region())      # any island of the node's upper layer
                if landing == "sd":
                    diff = L["diff"].interacting(piece)
                    valid = (_centres(diff, half_l, R.diff_licon_enc, R.diff_licon_enc_dir) & piece) \
                        - _keepout(L["gate"], half_l, R.licon_gate_space)
                elif landing == "tap":
                    valid = _centres(piece, half_l, R.diff_licon_enc, R.tap_licon_enc_dir)
                elif landing == "poly":
                    valid = _centres(piece, half_l, R.poly_licon_enc, R.poly_licon_enc_dir) \
                        - _keepout(L["diff"], half_l, R.polycont_diff_space) \
                        - _keepout(pdiff, half_l, R.polycont_pdiff_space)
                else:
                    valid = _centres(piece, half_m, LI_MCON_ENC, LI_MCON_ENC)
                if cut == "licon":
                    valid &= _centres(above, half_l, 0.0, R.li_licon_enc_dir)
                    pitch = R.licon_size + R.licon_space
                else:
                    valid &= _centres(above, half_m, R.met1_mcon_enc, R.met1_mcon_enc_dir)
                    pitch = R.mcon_size + R.mcon_space
                direction = _two_fit(valid, pitch)
                if direction:
                    c = cuts.bbox().center()
                    findings.append(Finding(
                        "contact_count", kind, nets.cell, node.name, landing,
                        c.x * nets.dbu / SCALE, c.y * nets.dbu / SCALE, 1,
                        f"one {cut} where two fit along {direction}"))
    return findings


def check_layout(layout: db.Layout, cells: list[str] | None = None) -> tuple[int, list[Finding]]:
    """Run over `cells` (default: every cell with areaid.sc, else every top cell).

    Returns (number of cells checked, findings)."""
    names = cells if cells is not None else layout_nets.standard_cells(layout)
    findings: list[Finding] = []
    for name in names:
        findings += check(layout_nets.extract(layout, name))
    return len(names), findings
