"""DRC edge structures: one grid step under each rule the PCells draw to, and exactly at it.

`write_edge_layouts(out_dir)` writes two GDS files from kontaktlint.tech (RULES, LAYERS, GRID_UM):

* `drc_edges_under.gds` (top `drc_edges_under`): every case drawn at rule - GRID_UM (0.005 um);
* `drc_edges_at.gds` (top `drc_edges_at`): every case drawn exactly at the rule.

Both layouts put the cases on the same grid of sites, SITE_PITCH_UM apart, so one Magic run and one
KLayout run per layout suffice; an error is attributed to a case by its box overlapping the case's
`focus` box (the feature under test, grown by FOCUS_HALO_UM). Every "at" value is the rule itself:
no rule here needed rule + one step to be unambiguous (all eight materials are drawn on the 5 nm
grid, so rule - 0.005 and rule are both exact on it).

Each structure is legal in full context apart from the one dimension under test: n diffusion has
nsdm and a contacted p tap within reach (LU.2), p diffusion and n taps sit in an nwell with a
contacted n tap (nwell.4, LU.3), taps are contacted (licon.16), every licon and mcon is covered by
li1 (and mcon by met1), poly contacts have npc, and li1/met1 are drawn large enough for their area
rules (li.6, met1.6). Everything not under test is drawn with at least the rule (from RULES).

Cases (name: material, kind, rule of tech.RULES; Magic message tag; KLayout deck rule)::

    diff_width            diff   width      difftap_width         (diff/tap.1)   difftap.1_a
    diff_space            diff   spacing    difftap_space         (diff/tap.3)   difftap.3
    diff_licon_enc        diff   enclosure  diff_licon_enc        (licon.5a)     -- (no rule in deck)
    diff_licon_enc_dir    diff   enclosure  diff_licon_enc_dir    (licon.5c)     -- (no rule in deck)
    tap_width             tap    width      difftap_width         (diff/tap.1)   difftap.1_c
    tap_space             tap    spacing    difftap_space         (diff/tap.3)   difftap.3
    tap_licon_enc_dir     tap    enclosure  tap_licon_enc_dir     (licon.7)      -- (no rule in deck)
    poly_width            poly   width      poly_width            (poly.1a)      poly.1a
    poly_space            poly   spacing    poly_space            (poly.2)       poly.2
    poly_licon_enc        poly   enclosure  poly_licon_enc        (licon.8)      -- (no rule in deck)
    poly_licon_enc_dir    poly   enclosure  poly_licon_enc_dir    (licon.8a)     -- (no rule in deck)
    licon_size            licon  width      licon_size            (licon.1)      licon.3
    licon_space           licon  spacing    licon_space           (licon.2)      licon.2
    li_width              li1    width      li_width              (li.1)         li.1
    li_space              li1    spacing    li_space              (li.3)         li.3
    li_licon_enc_dir      li1    enclosure  li_licon_enc_dir      (li.5)         li.5
    mcon_size             mcon   width      mcon_size             (mcon.1)       ct.1_a
    mcon_space            mcon   spacing    mcon_space            (mcon.2)       ct.2
    met1_width            met1   width      met1_width            (met1.1)       m1.1
    met1_space            met1   spacing    met1_space            (met1.2)       m1.2
    met1_mcon_enc         met1   enclosure  met1_mcon_enc         (met1.4)       791_m1.4
    met1_mcon_enc_dir     met1   enclosure  met1_mcon_enc_dir     (met1.5)       m1.5
    nwell_width           nwell  width      nwell_width           (nwell.1)      nwell.1
    nwell_space           nwell  spacing    nwell_space           (nwell.2a)     nwell.2a
    li_mcon_enc           li1    enclosure  li_mcon_enc           -- (none)      ct.4
    nwell_pdiff_enc       nwell  enclosure  nwell_pdiff_enc       (diff/tap.8)   -- (no rule in deck)
    nwell_ntap_enc        nwell  enclosure  nwell_ntap_enc        (diff/tap.10)  -- (no rule in deck)

Not covered, because tech.RULES has no value to draw it from (rules are never retyped here): tap
licon enclosure on all sides. Magic has no li1-enclosure-of-mcon rule (its GDS reader makes an mcon
contact only where li1 is): that case is KLayout-only (`magic` is None). The KLayout deck (sky130A_mr.drc) has no diff/tap/poly enclosure of licon and no
nwell enclosure of diff/tap rules: those cases are Magic-only (`klayout` is None).

Directional rules ("in one direction") are drawn with the other direction at the all-round rule
(licon.5a for licon.5c, licon.8 for licon.8a, met1.4 for met1.5) or, where tech.RULES has none
(li.5, licon.7), at half the directional rule snapped to the grid: so in the "under" structure
neither direction reaches the directional rule and in the "at" structure exactly one does.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db

from kontaktlint.tech import DBU_UM, GRID_UM, LAYERS, RULES

SITE_PITCH_UM = 12.0      # sites far apart: no rule of the eight materials reaches across
SITE_COLUMNS = 5
FOCUS_HALO_UM = 0.1       # an error box counts for a case if it touches its focus grown by this
LONG_UM = 1.0             # length of stripes whose width or spacing is under test
WIDE_UM = 0.5             # width of the neighbours in a spacing structure
SUPPORT_GAP_UM = 2.0      # support taps stand this far from the structure (well inside LU reach)

UNDER, AT = "under", "at"
TOPS = {UNDER: "drc_edges_under", AT: "drc_edges_at"}

Box = tuple[float, float, float, float]


def snap(value: float) -> float:
    return round(round(value / GRID_UM) * GRID_UM, 3)


def grow(b: Box, dx: float, dy: float | None = None) -> Box:
    dy = dx if dy is None else dy
    return (snap(b[0] - dx), snap(b[1] - dy), snap(b[2] + dx), snap(b[3] + dy))


def half(rule: float) -> float:
    return snap(rule / 2)


class Canvas:
    """Draws boxes in um into one cell, relative to a site origin."""

    def __init__(self, cell: db.Cell, x0: float, y0: float):
        self.cell, self.x0, self.y0 = cell, x0, y0
        self.layout = cell.layout()

    def box(self, layer: str, b: Box) -> Box:
        idx = self.layout.layer(*LAYERS[layer])
        x0, y0, x1, y1 = (snap(v) for v in b)
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} box {b}")
        self.cell.shapes(idx).insert(db.DBox(self.x0 + x0, self.y0 + y0, self.x0 + x1, self.y0 + y1))
        return (x0, y0, x1, y1)

    def absolute(self, b: Box) -> Box:
        return (round(self.x0 + b[0], 3), round(self.y0 + b[1], 3),
                round(self.x0 + b[2], 3), round(self.y0 + b[3], 3))

    # -- legal building blocks ---------------------------------------------------------------
    def implant(self, layer: str, b: Box) -> Box:
        """nsdm/psdm over b with the diff enclosure, widened to the implant width rule."""
        ib = grow(b, RULES.implant_diff_enc)
        w, h = ib[2] - ib[0], ib[3] - ib[1]
        ex = max(0.0, snap((RULES.implant_width - w) / 2 + GRID_UM))
        ey = max(0.0, snap((RULES.implant_width - h) / 2 + GRID_UM))
        return self.box(layer, grow(ib, ex, ey))

    def ndiff(self, b: Box) -> Box:
        self.box("diff", b)
        self.implant("nsdm", b)
        return b

    def pdiff(self, b: Box) -> Box:
        self.box("diff", b)
        self.implant("psdm", b)
        return b

    def licon_with_li(self, cut: Box, li_ex: float | None = None, li_ey: float | None = None) -> Box:
        """A licon and the li1 over it (li.5 met in both directions unless told otherwise)."""
        self.box("licon", cut)
        ex = RULES.li_licon_enc_dir if li_ex is None else li_ex
        ey = RULES.li_licon_enc_dir if li_ey is None else li_ey
        self.box("li1", grow(cut, ex, ey))
        return cut

    def tap(self, x: float, y: float, implant: str | None) -> Box:
        """A contacted tap with its lower-left corner at (x, y): licon.7 met all round
        (implant None: the caller draws the implant)."""
        s, e = RULES.licon_size, RULES.tap_licon_enc_dir
        t = self.box("tap", (x, y, x + s + 2 * e, y + s + 2 * e))
        if implant:
            self.implant(implant, t)
        self.licon_with_li((x + e, y + e, x + e + s, y + e + s))
        return t

    def ptap(self, x: float, y: float) -> Box:
        return self.tap(x, y, "psdm")

    def ntap(self, x: float, y: float) -> Box:
        return self.tap(x, y, "nsdm")

    def ptap_left_of(self, b: Box) -> Box:
        """Support: a contacted p tap SUPPORT_GAP_UM to the left of b (LU.2 for n diffusion)."""
        s = RULES.licon_size + 2 * RULES.tap_licon_enc_dir
        return self.ptap(snap(b[0] - SUPPORT_GAP_UM - s), b[1])

    def mcon_stack(self, cut: Box, m1_ex: float, m1_ey: float, m1_extra_right: float = 0.0) -> Box:
        """mcon on li1 (li1 enclosing by li.5's value) under met1 with the given enclosures;
        m1_extra_right lengthens met1 on the right only (met1.6 area)."""
        self.box("mcon", cut)
        self.box("li1", grow(cut, RULES.li_licon_enc_dir))
        m = grow(cut, m1_ex, m1_ey)
        return self.box("met1", (m[0], m[1], m[2] + m1_extra_right, m[3]))


# ------------------------------------------------------------------------------------------------
# Cases: build(canvas, value) draws the structure with the dimension under test = value and
# returns the focus box (site coordinates) where the error of the under structure must lie.
# ------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    name: str
    material: str
    kind: str
    rule: str                    # attribute of tech.RULES
    magic: str | None            # tag in Magic's message, e.g. "(li.3)"; None where Magic has no such rule
    klayout: str | None          # KLayout deck rule name, None where the deck has no such rule
    build: Callable[[Canvas, float], Box]

    @property
    def value(self) -> float:
        return getattr(RULES, self.rule)

    def drawn(self, which: str) -> float:
        return snap(self.value - GRID_UM) if which == UNDER else self.value


def _diff_width(c: Canvas, v: float) -> Box:
    d = c.ndiff((0, 0, v, LONG_UM))
    c.ptap_left_of(d)
    return d


def _diff_space(c: Canvas, v: float) -> Box:
    a, b = (0, 0, WIDE_UM, LONG_UM), (WIDE_UM + v, 0, 2 * WIDE_UM + v, LONG_UM)
    c.box("diff", a)
    c.box("diff", b)
    c.implant("nsdm", (0, 0, b[2], LONG_UM))
    c.ptap_left_of(a)
    return (a[2], 0, b[0], LONG_UM)


def _diff_licon(c: Canvas, ex: float, ey: float) -> Box:
    s = RULES.licon_size
    cut = (ex, ey, ex + s, ey + s)
    d = c.ndiff((0, 0, s + 2 * ex, s + 2 * ey))
    c.licon_with_li(cut)
    c.ptap_left_of(d)
    return cut


def _diff_licon_enc(c: Canvas, v: float) -> Box:
    return _diff_licon(c, v, RULES.diff_licon_enc_dir)


def _diff_licon_enc_dir(c: Canvas, v: float) -> Box:
    return _diff_licon(c, RULES.diff_licon_enc, v)


def _tap_width(c: Canvas, v: float) -> Box:
    pad = c.ptap(0, 0)                       # contacted (licon.16), with a narrow arm on top
    arm = (pad[0], pad[3], pad[0] + v, pad[3] + LONG_UM)
    c.box("tap", arm)
    c.implant("psdm", arm)
    return arm


def _tap_space(c: Canvas, v: float) -> Box:
    a = c.tap(0, 0, None)
    b = c.tap(a[2] + v, 0, None)
    c.implant("psdm", (a[0], a[1], b[2], b[3]))          # one implant: no psdm.1 in the gap
    return (a[2], a[1], b[0], a[3])


def _tap_licon_enc_dir(c: Canvas, v: float) -> Box:
    s, ex = RULES.licon_size, half(RULES.tap_licon_enc_dir)
    t = c.box("tap", (0, 0, s + 2 * ex, s + 2 * v))
    c.implant("psdm", t)
    return c.licon_with_li((ex, v, ex + s, v + s))


def _poly_width(c: Canvas, v: float) -> Box:
    return c.box("poly", (0, 0, v, LONG_UM))


def _poly_space(c: Canvas, v: float) -> Box:
    c.box("poly", (0, 0, WIDE_UM, LONG_UM))
    c.box("poly", (WIDE_UM + v, 0, 2 * WIDE_UM + v, LONG_UM))
    return (WIDE_UM, 0, WIDE_UM + v, LONG_UM)


def _poly_licon(c: Canvas, ex: float, ey: float) -> Box:
    s = RULES.licon_size
    cut = (ex, ey, ex + s, ey + s)
    c.box("poly", (0, 0, s + 2 * ex, s + 2 * ey))
    c.box("npc", grow(cut, RULES.npc_polycont_enc))
    c.licon_with_li(cut)
    return cut


def _poly_licon_enc(c: Canvas, v: float) -> Box:
    return _poly_licon(c, v, RULES.poly_licon_enc_dir)


def _poly_licon_enc_dir(c: Canvas, v: float) -> Box:
    return _poly_licon(c, RULES.poly_licon_enc, v)


def _licon_size(c: Canvas, v: float) -> Box:
    e = RULES.diff_licon_enc_dir             # enclosure met in both directions
    d = c.ndiff((0, 0, v + 2 * e, v + 2 * e))
    c.ptap_left_of(d)
    return c.licon_with_li((e, e, e + v, e + v))


def _licon_space(c: Canvas, v: float) -> Box:
    s, e = RULES.licon_size, RULES.diff_licon_enc_dir
    a = (e, e, e + s, e + s)
    b = (a[2] + v, e, a[2] + v + s, e + s)
    d = c.ndiff((0, 0, b[2] + e, s + 2 * e))
    c.box("licon", a)
    c.box("licon", b)
    c.box("li1", grow((a[0], a[1], b[2], b[3]), RULES.li_licon_enc_dir))
    c.ptap_left_of(d)
    return (a[2], a[1], b[0], a[3])


def _li_width(c: Canvas, v: float) -> Box:
    return c.box("li1", (0, 0, v, LONG_UM))


def _li_space(c: Canvas, v: float) -> Box:
    c.box("li1", (0, 0, WIDE_UM, LONG_UM))
    c.box("li1", (WIDE_UM + v, 0, 2 * WIDE_UM + v, LONG_UM))
    return (WIDE_UM, 0, WIDE_UM + v, LONG_UM)


def _li_licon_enc_dir(c: Canvas, v: float) -> Box:
    s, e = RULES.licon_size, RULES.diff_licon_enc_dir
    cut = (e, e, e + s, e + s)
    d = c.ndiff((0, 0, s + 2 * e, s + 2 * e))
    c.licon_with_li(cut, li_ex=half(RULES.li_licon_enc_dir), li_ey=v)
    c.ptap_left_of(d)
    return cut


def _mcon_size(c: Canvas, v: float) -> Box:
    cut = (0, 0, v, v)
    c.mcon_stack(cut, RULES.met1_mcon_enc_dir, RULES.met1_mcon_enc_dir, m1_extra_right=WIDE_UM)
    return cut


def _mcon_space(c: Canvas, v: float) -> Box:
    s = RULES.mcon_size
    a, b = (0, 0, s, s), (s + v, 0, 2 * s + v, s)
    c.box("mcon", a)
    c.box("mcon", b)
    both = (a[0], a[1], b[2], b[3])
    c.box("li1", grow(both, RULES.li_licon_enc_dir))
    c.box("met1", grow(both, RULES.met1_mcon_enc_dir))
    return (a[2], a[1], b[0], a[3])


def _met1_width(c: Canvas, v: float) -> Box:
    return c.box("met1", (0, 0, v, LONG_UM))


def _met1_space(c: Canvas, v: float) -> Box:
    c.box("met1", (0, 0, WIDE_UM, LONG_UM))
    c.box("met1", (WIDE_UM + v, 0, 2 * WIDE_UM + v, LONG_UM))
    return (WIDE_UM, 0, WIDE_UM + v, LONG_UM)


def _met1_mcon(c: Canvas, ex: float, ey: float) -> Box:
    """met1 enclosing the mcon by ex on the left, ey above and below, lengthened on the right."""
    s = RULES.mcon_size
    cut = (ex, ey, ex + s, ey + s)
    c.box("mcon", cut)
    c.box("li1", grow(cut, RULES.li_licon_enc_dir))
    c.box("met1", (0, 0, cut[2] + WIDE_UM, cut[3] + ey))
    return cut


def _met1_mcon_enc(c: Canvas, v: float) -> Box:
    return _met1_mcon(c, v, RULES.met1_mcon_enc_dir)


def _met1_mcon_enc_dir(c: Canvas, v: float) -> Box:
    return _met1_mcon(c, RULES.met1_mcon_enc, v)


def _li_mcon_enc(c: Canvas, v: float) -> Box:
    """li1 under the mcon, its left edge v from the cut's (negative: the cut sticks out of li1)."""
    s = RULES.mcon_size
    cut = (0, 0, s, s)
    c.box("mcon", cut)
    e = RULES.li_licon_enc_dir
    c.box("li1", (-v, -e, s + e + WIDE_UM, s + e))
    c.box("met1", grow(cut, RULES.met1_mcon_enc_dir))
    return cut


def _ntap_size() -> float:
    return RULES.licon_size + 2 * RULES.tap_licon_enc_dir


def _nwell_width(c: Canvas, v: float) -> Box:
    height = 3 * LONG_UM
    well = c.box("nwell", (0, 0, v, height))
    c.ntap(snap((v - _ntap_size()) / 2), LONG_UM)           # nwell.4: the well holds its tap
    return well


def _nwell_space(c: Canvas, v: float) -> Box:
    height = 3 * LONG_UM
    left = c.box("nwell", (0, 0, RULES.nwell_width + LONG_UM, height))
    right = c.box("nwell", (left[2] + v, 0, 2 * left[2] + v, height))
    for well in (left, right):                               # nwell.4: each well holds its tap
        c.ntap(snap((well[0] + well[2] - _ntap_size()) / 2), LONG_UM)
    return (left[2], 0, right[0], height)


def _nwell_pdiff_enc(c: Canvas, v: float) -> Box:
    d = c.pdiff((0, 0, WIDE_UM, WIDE_UM))
    t = c.ntap(WIDE_UM + SUPPORT_GAP_UM, 0)                  # nwell.4 and LU.3
    margin = 2 * RULES.nwell_pdiff_enc
    c.box("nwell", (-v, -margin, t[2] + margin, max(d[3], t[3]) + margin))
    return (-v, d[1], d[0], d[3])


def _nwell_ntap_enc(c: Canvas, v: float) -> Box:
    t = c.ntap(0, 0)
    margin = 2 * RULES.nwell_ntap_enc + LONG_UM
    c.box("nwell", (-v, -margin, t[2] + margin, t[3] + margin))
    return (-v, t[1], t[0], t[3])


CASES: tuple[Case, ...] = (
    Case("diff_width", "diff", "width", "difftap_width", "(diff/tap.1)", "difftap.1_a", _diff_width),
    Case("diff_space", "diff", "spacing", "difftap_space", "(diff/tap.3)", "difftap.3", _diff_space),
    Case("diff_licon_enc", "diff", "enclosure", "diff_licon_enc", "(licon.5a)", None, _diff_licon_enc),
    Case("diff_licon_enc_dir", "diff", "enclosure", "diff_licon_enc_dir", "(licon.5c)", None,
         _diff_licon_enc_dir),
    Case("tap_width", "tap", "width", "difftap_width", "(diff/tap.1)", "difftap.1_c", _tap_width),
    Case("tap_space", "tap", "spacing", "difftap_space", "(diff/tap.3)", "difftap.3", _tap_space),
    Case("tap_licon_enc_dir", "tap", "enclosure", "tap_licon_enc_dir", "(licon.7)", None,
         _tap_licon_enc_dir),
    Case("poly_width", "poly", "width", "poly_width", "(poly.1a)", "poly.1a", _poly_width),
    Case("poly_space", "poly", "spacing", "poly_space", "(poly.2)", "poly.2", _poly_space),
    Case("poly_licon_enc", "poly", "enclosure", "poly_licon_enc", "(licon.8)", None, _poly_licon_enc),
    Case("poly_licon_enc_dir", "poly", "enclosure", "poly_licon_enc_dir", "(licon.8a)", None,
         _poly_licon_enc_dir),
    Case("licon_size", "licon", "width", "licon_size", "(licon.1)", "licon.3", _licon_size),
    Case("licon_space", "licon", "spacing", "licon_space", "(licon.2)", "licon.2", _licon_space),
    Case("li_width", "li1", "width", "li_width", "(li.1)", "li.1", _li_width),
    Case("li_space", "li1", "spacing", "li_space", "(li.3)", "li.3", _li_space),
    Case("li_licon_enc_dir", "li1", "enclosure", "li_licon_enc_dir", "(li.5)", "li.5", _li_licon_enc_dir),
    Case("mcon_size", "mcon", "width", "mcon_size", "(mcon.1)", "ct.1_a", _mcon_size),
    Case("mcon_space", "mcon", "spacing", "mcon_space", "(mcon.2)", "ct.2", _mcon_space),
    Case("met1_width", "met1", "width", "met1_width", "(met1.1)", "m1.1", _met1_width),
    Case("met1_space", "met1", "spacing", "met1_space", "(met1.2)", "m1.2", _met1_space),
    Case("met1_mcon_enc", "met1", "enclosure", "met1_mcon_enc", "(met1.4)", "791_m1.4", _met1_mcon_enc),
    Case("met1_mcon_enc_dir", "met1", "enclosure", "met1_mcon_enc_dir", "(met1.5)", "m1.5",
         _met1_mcon_enc_dir),
    Case("nwell_width", "nwell", "width", "nwell_width", "(nwell.1)", "nwell.1", _nwell_width),
    Case("nwell_space", "nwell", "spacing", "nwell_space", "(nwell.2a)", "nwell.2a", _nwell_space),
    Case("li_mcon_enc", "li1", "enclosure", "li_mcon_enc", None, "ct.4", _li_mcon_enc),
    Case("nwell_pdiff_enc", "nwell", "enclosure", "nwell_pdiff_enc", "(diff/tap.8)", None,
         _nwell_pdiff_enc),
    Case("nwell_ntap_enc", "nwell", "enclosure", "nwell_ntap_enc", "(diff/tap.10)", None,
         _nwell_ntap_enc),
)

MATERIALS = ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "nwell")
CASE_BY_NAME = {c.name: c for c in CASES}


def site_origin(index: int) -> tuple[float, float]:
    return ((index % SITE_COLUMNS) * SITE_PITCH_UM, (index // SITE_COLUMNS) * SITE_PITCH_UM)


def write_edge_layouts(out_dir: Path) -> dict[str, tuple[Path, str, dict[str, Box]]]:
    """Write both layouts; return {which: (gds, top cell, {case name: focus box in um, absolute})}."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = {}
    for which, top_name in TOPS.items():
        layout = db.Layout()
        layout.dbu = DBU_UM
        top = layout.create_cell(top_name)
        focus = {}
        for index, case in enumerate(CASES):
            canvas = Canvas(top, *site_origin(index))
            focus[case.name] = canvas.absolute(case.build(canvas, case.drawn(which)))
        path = out_dir / f"{top_name}.gds"
        opts = db.SaveLayoutOptions()
        opts.gds2_write_timestamps = False
        layout.write(str(path), opts)
        written[which] = (path, top_name, focus)
    return written


def touches(error: Box, focus: Box, halo: float = FOCUS_HALO_UM) -> bool:
    """True when the error box overlaps or touches the focus box grown by halo."""
    f = grow(focus, halo)
    return error[0] <= f[2] and error[2] >= f[0] and error[1] <= f[3] and error[3] >= f[1]
