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

Rails (check_rails, run by check): the mcon row joining the li1 under a rail to its met1. A rail is
a node whose met1 touches both side edges of the cell (layout_nets.CellNets.is_rail); its row runs
along the cell's bottom (y = 0) or top (y = height) edge, where the row centres the rails. The rail
is shared with the cells either side and, flipped, with the next row, so its mcons must stand where
every cell's may: one a site, on the site's track (tech.rail_mcon_tracks: a cell n sites wide fits
n, 0.29 um apart, 0.145 um from each edge; two a site would need 0.36 um pitch in 0.46 um):
  rail_mcon_missing    a track point of the row where an mcon fits (its square inside li1 under the
                       rail, ct.4, whatever node that li1 is, and inside the rail's met1 with
                       met1.4/met1.5) but none stands;
                       one finding per rail, count = mcons standing, the detail says how many fit;
  rail_mcon_off_track  an mcon of the rail's row (its square crossing the row's line) that is not
                       centred on a track point: an abutting or flipped neighbour's track mcon may
                       come within ct.2 of it.
A rail with no li1 under it (a filler's met1-only rail) has no row: nothing fits, nothing is judged.
"""
from __future__ import annotations

import klayout.db as db

from kontaktlint import layout_nets, tech
from kontaktlint.checks import Finding, over_cells

CHECK = "contact_count"
KINDS = {
    "single_licon_diff": "a source/drain held by one licon where two fit",
    "single_licon_tap": "a tap held by one licon where two fit",
    "single_licon_poly": "a poly gate contact of one licon where two fit",
    "single_mcon_li1": "an li1 island joined to met1 by one mcon where two fit",
    "rail_mcon_missing": "a rail's mcon row lacks an mcon on a site track where one fits",
    "rail_mcon_off_track": "a rail mcon off the site track, where a neighbour's may come within ct.2",
}
KIT_VERDICT = {
    "single_licon_diff": "Not a fault by the DRC: the kit draws one licon on narrow source/drains where "
                         "a second fits; the yield style this check holds to asks for two.",
    "single_licon_tap": "Not a fault by the DRC; the yield style asks for a second tap contact.",
    "single_licon_poly": "Not a fault by the DRC; the yield style asks for a second gate contact.",
    "single_mcon_li1": "Not a fault by the DRC; the yield style asks for a second mcon.",
}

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
    return findings + check_rails(nets)


def check_rails(nets: layout_nets.CellNets) -> list[Finding]:
    """The rail mcon rows (module docstring): rail_mcon_missing, rail_mcon_off_track."""
    findings: list[Finding] = []
    box = nets.bbox
    half = tech.um(R.mcon_size / 2)
    tracks = [box.left + tech.um(x) for x in tech.rail_mcon_tracks((box.right - box.left) * nets.dbu)]
    li1 = nets.layers["li1"]        # any li1 under the rail: li1 left without an mcon is a node of its own
    for node in nets.nodes:
        if not nets.is_rail(node):
            continue
        met1 = node.shapes["met1"]
        mcons = node.shapes.get("mcon", db.Region())
        met1_ok = _centres(met1.transformed(db.ICplxTrans(float(SCALE))), R.mcon_size / 2,
                           R.met1_mcon_enc, R.met1_mcon_enc_dir)
        for y in (box.bottom, box.top):
            row = db.Region(db.Box(box.left, y - half, box.right, y + half))
            if not met1.interacting(row).bbox().contains(db.Point(box.left, y)):
                continue            # this node's met1 does not run along this edge
            on_row = mcons.interacting(row)
            centres = {(p.bbox().center().x, p.bbox().center().y) for p in on_row.each()}
            fit = standing = 0
            for x in tracks:
                square = db.Region(db.Box(x - half, y - half, x + half, y + half))
                if (square - li1).is_empty() and met1_ok.interacting(
                        db.Region(db.Box(x * SCALE, y * SCALE, x * SCALE, y * SCALE).enlarged(1))).count():
                    fit += 1
                    standing += (x, y) in centres
            where = (box.left * nets.dbu, y * nets.dbu)
            if standing < fit:
                findings.append(Finding("contact_count", "rail_mcon_missing", nets.cell, node.name, "mcon",
                                        *where, standing, f"{standing} of the {fit} rail mcons that fit"))
            for cx, cy in sorted(centres):
                if cy != y or cx not in tracks:
                    findings.append(Finding("contact_count", "rail_mcon_off_track", nets.cell, node.name,
                                            "mcon", cx * nets.dbu, cy * nets.dbu, None,
                                            "rail mcon off the site track: a neighbour's may come too close"))
    return findings


def check_layout(layout: db.Layout, cells: list[str] | None = None) -> tuple[int, list[Finding]]:
    """check() over `cells` (default: every cell with areaid.sc): (cells checked, findings)."""
    return over_cells(check, layout, cells)

