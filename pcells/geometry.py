"""Pure geometry of our PCells: where cuts, gates and contact columns go, in micrometres.

The drawing functions (pcells/draw.py) and the cell builders (cells/*) both read these, so a
cell can route to a FET's contact columns without re-deriving its layout.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from kontaktlint.tech import GRID_UM, RULES, yield_space


def snap(value: float) -> float:
    """Snap to the 0.005 um manufacturing grid."""
    return round(round(value / GRID_UM) * GRID_UM, 3)


def snap_half_up(value: float) -> float:
    """Snap to the grid, a half step rounding up (a centred array lands the same way every time)."""
    return round(math.floor(value / GRID_UM + 0.5 + 1e-9) * GRID_UM, 3)


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self) -> float:
        return round(self.x1 - self.x0, 3)

    @property
    def height(self) -> float:
        return round(self.y1 - self.y0, 3)

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(snap(self.x0 + dx), snap(self.y0 + dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def grown(self, dx: float, dy: float) -> "Box":
        return Box(snap(self.x0 - dx), snap(self.y0 - dy), snap(self.x1 + dx), snap(self.y1 + dy))


def span(boxes) -> Box:
    """The bounding box of a group of boxes (a contact column, a row of cuts)."""
    boxes = list(boxes)
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
               max(b.x1 for b in boxes), max(b.y1 for b in boxes))


def box_gap(a: Box, b: Box) -> float:
    """How far apart two boxes are: the larger of the x and y gaps (negative when they overlap)."""
    return round(max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1), 3)


def cuts_that_fit(length: float, size: float, space: float, enclosure: float) -> int:
    """How many cuts of `size` at `space` fit in `length` with `enclosure` at both ends."""
    room = length - 2 * enclosure
    if room < size - 1e-9:
        return 0
    return int(math.floor((room + space) / (size + space) + 1e-9))


def cut_array(region: Box, size: float, space: float, enc_x: float, enc_y: float,
              max_cols: int | None = None, max_rows: int | None = None) -> list[Box]:
    """Cuts (licon or mcon) centred in `region`, as many as fit at `space` with the enclosures."""
    cols = cuts_that_fit(region.width, size, space, enc_x)
    rows = cuts_that_fit(region.height, size, space, enc_y)
    if max_cols is not None:
        cols = min(cols, max_cols)
    if max_rows is not None:
        rows = min(rows, max_rows)
    if cols == 0 or rows == 0:
        return []
    span_x = cols * size + (cols - 1) * space
    span_y = rows * size + (rows - 1) * space
    x0 = snap_half_up(region.cx - span_x / 2)
    y0 = snap_half_up(region.cy - span_y / 2)
    return [Box(snap(x0 + i * (size + space)), snap(y0 + j * (size + space)),
                snap(x0 + i * (size + space) + size), snap(y0 + j * (size + space) + size))
            for i in range(cols) for j in range(rows)]


# ------------------------------------------------------------------------------------------
# Fingered FET
# ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class FetGeometry:
    """A fingered FET with its diffusion's lower-left corner at (0, 0)."""
    diff: Box
    gates: tuple[Box, ...]          # poly over the diffusion plus end caps
    sd_regions: tuple[Box, ...]     # contact columns' footprint of each source/drain, left to right
    licons: tuple[tuple[Box, ...], ...]   # licons per source/drain region
    li_strips: tuple[Box, ...]      # li1 over each source/drain's licons


def fet_geometry(w: float, l: float, fingers: int, contact_columns: int = 1,
                 gate_space: float | None = None, end_enc: float | None = None) -> FetGeometry:
    """S G D G S ... : fingers + 1 source/drain regions, each with `contact_columns` licon columns.

    Two spacings may be given where a cell's frame has no room for the yield step: `gate_space`,
    licon to gate (licon.11), and `end_enc`, the diffusion's enclosure of the outer licon columns
    (licon.5a); by default (None) each is its yield spacing. Neither may go below its rule or off the
    grid; the diffusion still runs at least poly.7 past the outer gates."""
    if fingers < 1 or contact_columns < 1:
        raise ValueError("fingers and contact_columns must be at least 1")
    if w < RULES.difftap_width or l < RULES.poly_width:
        raise ValueError(f"W={w} and L={l} must be at least {RULES.difftap_width}/{RULES.poly_width} um")
    gate_space = yield_space(RULES.licon_gate_space) if gate_space is None else gate_space
    end_enc = yield_space(RULES.diff_licon_enc) if end_enc is None else end_enc   # licon.5a, at the ends
    if gate_space < RULES.licon_gate_space - 1e-9 or end_enc < RULES.diff_licon_enc - 1e-9:
        raise ValueError(f"gate_space {gate_space} / end_enc {end_enc} below the rule "
                         f"{RULES.licon_gate_space} / {RULES.diff_licon_enc} um")
    if abs(snap(gate_space) - gate_space) > 1e-9 or abs(snap(end_enc) - end_enc) > 1e-9:
        raise ValueError(f"gate_space {gate_space} / end_enc {end_enc} off the {GRID_UM} um grid")
    size, space = RULES.licon_size, yield_space(RULES.licon_space)
    col_width = snap(contact_columns * size + (contact_columns - 1) * space)
    end_len = max(snap(end_enc + col_width + gate_space), RULES.diff_past_gate)
    rows = cuts_that_fit(w, size, space, RULES.diff_licon_enc_dir)  # licon.5c along the width
    if rows == 0:
        raise ValueError(f"W={w} um holds no licon with {RULES.diff_licon_enc_dir} um enclosure")
    endcap = yield_space(RULES.poly_endcap)

    x = 0.0
    sd, gates = [], []
    cursor = snap(end_len - gate_space - col_width)           # first column starts here
    for k in range(fingers + 1):
        sd.append(Box(cursor, 0.0, snap(cursor + col_width), w))
        if k < fingers:
            gx = snap(cursor + col_width + gate_space)
            gates.append(Box(gx, -endcap, snap(gx + l), snap(w + endcap)))
            cursor = snap(gx + l + gate_space)
    diff = Box(x, 0.0, snap(sd[-1].x1 + (end_len - gate_space - col_width)), w)
    licons = tuple(tuple(cut_array(r, size, space, 0.0, RULES.diff_licon_enc_dir)) for r in sd)
    li = []
    for cuts in licons:
        y0 = min(c.y0 for c in cuts)
        y1 = max(c.y1 for c in cuts)
        li.append(Box(min(c.x0 for c in cuts), snap(y0 - RULES.li_licon_enc_dir),
                      max(c.x1 for c in cuts), snap(y1 + RULES.li_licon_enc_dir)))
    return FetGeometry(diff, tuple(gates), tuple(sd), licons, tuple(li))


# ------------------------------------------------------------------------------------------
# Well tap
# ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class TapGeometry:
    tap: Box
    licons: tuple[Box, ...]
    li: Box


def tap_geometry(width: float, length: float) -> TapGeometry:
    """A tap stripe with its lower-left corner at (0, 0), licons along its length (licon.7 at the ends)."""
    size, space = RULES.licon_size, yield_space(RULES.licon_space)
    tap = Box(0.0, 0.0, width, length)
    cuts = cut_array(tap, size, space, 0.0, RULES.tap_licon_enc_dir, max_cols=1)
    if not cuts:
        raise ValueError(f"tap {width} x {length} um holds no licon")
    li = Box(min(c.x0 for c in cuts), snap(min(c.y0 for c in cuts) - RULES.li_licon_enc_dir),
             max(c.x1 for c in cuts), snap(max(c.y1 for c in cuts) + RULES.li_licon_enc_dir))
    return TapGeometry(tap, tuple(cuts), li)


# ------------------------------------------------------------------------------------------
# MOS capacitor (decap): one wide-gate FET and a poly contact pad beside its diffusion
# ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class MoscapGeometry:
    """A one-finger FET (fet_geometry) whose gate runs into a poly pad above or below the
    diffusion; the pad holds one row of licons. Diffusion lower-left corner at (0, 0)."""
    fet: FetGeometry
    pad: Box                  # poly pad around the gate licons
    neck: Box                 # poly joining the gate's end cap and the pad
    pad_licons: tuple[Box, ...]


def moscap_geometry(w: float, l: float, pad_x0: float, pad_x1: float, licon_gap: float,
                    pad_up: bool) -> MoscapGeometry:
    """pad_x0..pad_x1: the pad's extent in x (relative to the diffusion); licon_gap: from the
    diffusion edge (top when pad_up, else bottom) to the near edge of the pad's licon row. The neck
    is the pad's overlap with the gate in x; the pad must overlap the gate."""
    fet = fet_geometry(w, l, 1)
    gate = fet.gates[0]
    size = RULES.licon_size
    enc_y = yield_space(RULES.poly_licon_enc)
    enc_x = yield_space(RULES.poly_licon_enc_dir)
    if pad_up:
        ly0 = snap(w + licon_gap)
    else:
        ly0 = snap(-licon_gap - size)
    row = Box(pad_x0, ly0, pad_x1, snap(ly0 + size))
    pad = Box(pad_x0, snap(ly0 - enc_y), pad_x1, snap(ly0 + size + enc_y))
    cuts = cut_array(row, size, yield_space(RULES.licon_space), enc_x, 0.0, max_rows=1)
    if len(cuts) < 2:
        raise ValueError(f"moscap pad {pad_x0}..{pad_x1} holds {len(cuts)} licons, the yield style needs 2")
    nx0, nx1 = max(pad_x0, gate.x0), min(pad_x1, gate.x1)
    if nx1 - nx0 < RULES.poly_width - 1e-9:
        raise ValueError("moscap pad does not overlap the gate by a poly width")
    if pad_up:
        neck = Box(nx0, snap(gate.y1 - GRID_UM), nx1, snap(pad.y0 + GRID_UM))
    else:
        neck = Box(nx0, snap(pad.y1 - GRID_UM), nx1, snap(gate.y0 + GRID_UM))
    return MoscapGeometry(fet, pad, neck, tuple(cuts))


def rotated_r90(box: Box, x: float, y: float) -> Box:
    """`box` of a PCell placed by pcells.library.place(..., r90=True) at (x, y): (u, v) -> (x - v, y + u)."""
    return Box(snap(x - box.y1), snap(y + box.x0), snap(x - box.y0), snap(y + box.x1))
