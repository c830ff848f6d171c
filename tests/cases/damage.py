"""Damaged copies of the built views, each to be caught by the check named for it (tests/test_99_damage.py).

Every function reads a built view and writes a damaged copy into `out`, returning its path.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from kontaktlint.tech import LAYERS, ROW, RULES


def load(gds: Path) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def save(layout: db.Layout, path: Path) -> Path:
    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    layout.write(str(path), opts)
    return path


def _shapes(cell: db.Cell, name: str) -> list[db.Shape]:
    return list(cell.shapes(cell.layout().layer(*LAYERS[name])).each())


def li1_spacing_below_rule(inv_gds: Path, out: Path) -> Path:
    """DRC: widen inv_2's Y strip over its n drain towards the li1 on its right until the li1 spacing
    is 0.16 um (li.3: 0.17)."""
    layout, cell = load(inv_gds)
    li = db.Region(cell.shapes(layout.layer(*LAYERS["li1"]))).merged()
    labels = [t.text for t in cell.shapes(layout.layer(*LAYERS["li1_label"])).each(db.Shapes.STexts)
              if t.text.string == "Y"]
    assert labels, "no Y label on li1"
    at = min(labels, key=lambda t: t.y)                         # the lowest Y pin: over the n drain
    y_strip = [p for p in li.each() if p.inside(db.Point(at.x, at.y))]
    assert len(y_strip) == 1, "expected one li1 shape under the Y label"
    band = db.Box(at.x, at.y - 100, at.x, at.y + 100)           # 0.2 um of the strip around the pin
    right = max(e.p1.x for e in y_strip[0].each_edge() if e.dx() == 0 and
                min(e.p1.y, e.p2.y) <= band.bottom and max(e.p1.y, e.p2.y) >= band.top and e.p1.x > at.x)
    others = (li - db.Region(y_strip[0])) & db.Region(db.Box(right, band.bottom, right + 2000, band.top))
    assert not others.is_empty(), "no li1 to the right of Y's strip"
    gap_to = others.bbox().left
    cut = round((RULES.li_space - 0.01) / layout.dbu)
    cell.shapes(layout.layer(*LAYERS["li1"])).insert(db.Box(right - 5, band.bottom, gap_to - cut, band.top))
    return save(layout, out / inv_gds.name)


def only_ptap_licon_removed(tap_gds: Path, out: Path) -> Path:
    """LVS: tap_1's p tap has one licon (one fits); without it VGND no longer ties the substrate."""
    layout, cell = load(tap_gds)
    tap = db.Region(cell.shapes(layout.layer(*LAYERS["tap"])))
    lowest = min(tap.each(), key=lambda p: p.bbox().bottom)
    licons = [s for s in _shapes(cell, "licon") if lowest.bbox().contains(s.bbox().center())]
    assert len(licons) == 1, f"p tap should hold exactly one licon, holds {len(licons)}"
    licons[0].delete()
    return save(layout, out / tap_gds.name)


def one_of_two_poly_licons_removed(inv_gds: Path, out: Path) -> Path:
    """Contact count: drop one of A's two poly licons; DRC stays clean, the node keeps one contact."""
    layout, cell = load(inv_gds)
    npc = db.Region(cell.shapes(layout.layer(*LAYERS["npc"])))
    poly_licons = [s for s in _shapes(cell, "licon") if npc.interacting(db.Region(s.bbox())).count()]
    assert len(poly_licons) == 2, f"A should have two poly licons, has {len(poly_licons)}"
    max(poly_licons, key=lambda s: s.bbox().left).delete()
    return save(layout, out / inv_gds.name)


def lef_pin_moved_off_li1(lef: Path, out: Path, pin: str = "A", dx_um: float = 1.0, dy_um: float = 0.0) -> Path:
    """LEF check: shift every RECT of one pin by (dx_um, dy_um), off its li1 shape (even one 0.005 um
    grid step leaves part of the pin off its metal and a sliver of that metal outside the LEF)."""
    text = lef.read_text()
    start = text.index(f"PIN {pin}\n")
    end = text.index(f"END {pin}\n", start)

    def shift(m: re.Match) -> str:
        x0, y0, x1, y1 = (float(v) for v in m.group(2, 3, 4, 5))
        return f"{m.group(1)}RECT {x0 + dx_um:.3f} {y0 + dy_um:.3f} {x1 + dx_um:.3f} {y1 + dy_um:.3f} ;"

    body = re.sub(r"(\s*)RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;", shift, text[start:end])
    assert body != text[start:end], f"pin {pin} has no RECT"
    path = out / lef.name
    path.write_text(text[:start] + body + text[end:])
    return path


def liberty_delay_halved(lib: Path, out: Path, cell: str = "kontakt_sc__inv_2", table: str = "cell_rise") -> Path:
    """Liberty regeneration check: halve every value of one delay table of one cell."""
    text = lib.read_text()
    start = re.compile(rf'cell\s*\(\s*"?{cell}"?\s*\)').search(text).start()
    t0 = text.index(f"{table} (", start)
    v0 = re.compile(r"values\s*\(").search(text, t0).start()
    v1 = text.index(");", v0)

    def half(m: re.Match) -> str:
        return f"{float(m.group(0)) / 2:.6g}"

    values = re.sub(r"-?\d+\.\d+(?:[eE][-+]?\d+)?", half, text[v0:v1])
    path = out / lib.name
    path.write_text(text[:v0] + values + text[v1:])
    return path


def nwell_bottom_moved(gds: Path, out: Path, dy_um: float = 0.005, name: str | None = None) -> Path:
    """Abutment: a copy of a built cell whose nwell bottom edge is moved by dy_um (one grid step up by
    default), renamed (`name`) so that it can stand beside the intact cell: their nwell bands miss."""
    layout, cell = load(gds)
    index = layout.layer(*LAYERS["nwell"])
    nwell = db.Region(cell.shapes(index)).merged()
    box = nwell.bbox()
    assert nwell.count() == 1 and next(nwell.each()).is_box(), "expected one nwell rectangle"
    cell.shapes(index).clear()
    cell.shapes(index).insert(db.Box(box.left, box.bottom + round(dy_um / layout.dbu), box.right, box.top))
    if name:
        cell.name = name
    return save(layout, out / f"{cell.name}.gds")


def one_rail_mcon_removed(gds: Path, out: Path, rail: str = "VPWR") -> Path:
    """Contact count (rails): drop the leftmost mcon of one rail's row (VPWR on top, VGND at the bottom)."""
    layout, cell = load(gds)
    height = round(ROW.height / layout.dbu)
    y = height if rail == "VPWR" else 0
    row = [s for s in _shapes(cell, "mcon") if s.bbox().center().y == y]
    assert len(row) >= 2, f"{rail} rail should hold two or more mcons, holds {len(row)}"
    min(row, key=lambda s: s.bbox().left).delete()
    return save(layout, out / gds.name)


# ---------------------------------------------------------------------------------------------
# Logic cells: schematic and layout damages (tests/test_93_logic_damage.py)
# ---------------------------------------------------------------------------------------------
def schematic_edit(spice: Path, out: Path, element: str, gate: str | None = None,
                   width_um: float | None = None, remove: bool = False) -> Path:
    """A copy of a hand-written schematic with one element changed: its gate moved to net `gate`,
    its w= set to `width_um`, or the element removed."""
    pattern = re.compile(rf"^{re.escape(element)}\s+(\S+)\s+(\S+)\s+(.*?\bw=)([\d.]+)(.*)$", re.M)
    text = Path(spice).read_text()
    m = pattern.search(text)
    assert m, f"{spice}: no element {element}"
    if remove:
        new = text[:m.start()] + f"* {element} removed (damage)" + text[m.end():]
    else:
        g = gate if gate is not None else m.group(2)
        w = f"{width_um:g}" if width_um is not None else m.group(4)
        new = text[:m.start()] + f"{element} {m.group(1)} {g} {m.group(3)}{w}{m.group(5)}" + text[m.end():]
    assert new != text
    path = out / Path(spice).name
    path.write_text(new)
    return path


def labels_swapped(gds: Path, out: Path, a: str, b: str) -> Path:
    """The cell with the texts of pins a and b exchanged (li1 and met1 label purposes): the
    extraction gives each port the other's net."""
    layout, cell = load(gds)
    seen = set()
    for name in ("li1_label", "met1_label"):
        shapes = cell.shapes(layout.layer(*LAYERS[name]))
        for shape in list(shapes.each(db.Shapes.STexts)):
            text = shape.text
            if text.string in (a, b):
                seen.add(text.string)
                shape.text = db.Text(b if text.string == a else a, text.trans)
    assert seen == {a, b}, f"labels {a}, {b} not both found: {seen}"
    return save(layout, out / gds.name)


def met1_cut(gds: Path, out: Path, box_um: tuple[float, float, float, float]) -> Path:
    """The cell with a slot box_um (x0, y0, x1, y1) cut out of its met1: where the slot crosses a
    wire, the wire's net is cut in two (the damage asserts that a polygon was split)."""
    layout, cell = load(gds)
    layer = layout.layer(*LAYERS["met1"])
    before = db.Region(cell.shapes(layer)).merged()
    slot = db.Region(db.DBox(*box_um).to_itype(layout.dbu))
    after = before - slot
    assert after.count() > before.count(), f"the slot {box_um} cuts no met1 wire in two"
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(after)
    return save(layout, out / gds.name)
