"""Damaged copies of the routed block for tests/test_92_block_damage.py.

Each function reads an intact product of the shared flow run (never changes it) and writes a damaged
copy to the path given; what was done is returned so the test can say where to look.

  cut_routed_wire      the longest routed met2 wire between cells (not reaching a block pin at the die
                       edge) loses a 0.5 um piece in its middle
  swap_instance_pins   two pins of one instance swap their nets in pwr.v (the LVS schematic)
  plant_met2_spacing   a met2 box beside a routed met2 wire, half the met2 spacing rule away
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

# sky130 met2 (GDS 69/20 drawing, 69/16 pin) and its spacing rule m2.2 (0.14 um)
MET2 = (69, 20)
MET2_PIN = (69, 16)
MET2_SPACE_UM = 0.14
CUT_UM = 0.5            # length of the piece cut out of the wire
PLANT_UM = (1.0, 0.3)   # planted box: length along the wire, width (met2 min width 0.14)


def _load(gds: Path, top: str) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(top):
        raise ValueError(f"{top} is not in {gds}")
    return layout, layout.cell(top)


def _um(layout: db.Layout, box: db.Box) -> list[float]:
    return [round(v * layout.dbu, 4) for v in (box.left, box.bottom, box.right, box.top)]


def _top_wires(layout: db.Layout, top: db.Cell) -> list[db.Box]:
    """The top cell's routed met2 rectangles, longest first (ties: by position)."""
    boxes = [s.bbox() for s in top.shapes(layout.layer(*MET2)).each() if not s.is_text()]
    return sorted(boxes, key=lambda b: (-max(b.width(), b.height()), b.left, b.bottom))


def _inner_wires(layout: db.Layout, top: db.Cell, edge_um: float = 2.0) -> list[db.Box]:
    """_top_wires that keep edge_um from the die edge: wires between cells, not to a block pin."""
    inner = top.bbox().enlarged(-int(round(edge_um / layout.dbu)), -int(round(edge_um / layout.dbu)))
    return [w for w in _top_wires(layout, top) if inner.contains(w.p1) and inner.contains(w.p2)]


def _sub_cell_met2(layout: db.Layout, top: db.Cell) -> db.Region:
    """met2 of the instances under the top cell (via cells, standard cells)."""
    it = top.begin_shapes_rec(layout.layer(*MET2))
    it.min_depth = 1
    return db.Region(it)


def cut_routed_wire(gds: Path, top: str, out: Path) -> dict:
    """Cut CUT_UM out of the middle of the longest top-level met2 wire between cells (drawing and pin
    shapes), where no via or cell met2 lies; write the copy to `out`."""
    layout, cell = _load(gds, top)
    dbu = layout.dbu
    below = _sub_cell_met2(layout, cell)
    half = int(round(CUT_UM / dbu / 2))
    for wire in _inner_wires(layout, cell):
        vertical = wire.height() > wire.width()
        c = wire.center()
        margin = int(round(0.05 / dbu))
        if vertical:
            gap = db.Box(wire.left - margin, c.y - half, wire.right + margin, c.y + half)
        else:
            gap = db.Box(c.x - half, wire.bottom - margin, c.x + half, wire.top + margin)
        if max(wire.width(), wire.height()) < 4 * 2 * half or not (below & db.Region(gap)).is_empty():
            continue
        for layer in (MET2, MET2_PIN):
            li = layout.layer(*layer)
            shapes = cell.shapes(li)
            region = db.Region(shapes) - db.Region(gap)
            texts = [s.text for s in shapes.each() if s.is_text()]
            shapes.clear()
            shapes.insert(region)
            for t in texts:
                shapes.insert(t)
        layout.write(str(out))
        return {"wire_um": _um(layout, wire), "gap_um": _um(layout, gap)}
    raise ValueError(f"no top-level met2 wire of {top} long enough to cut")


def first_instance_of(pwr_v: Path, master: str, pins: tuple[str, ...] = ()) -> str:
    """The first instance (by name) of master in a structural Verilog netlist that has every pin of
    `pins` connected (a spare cell's output is open)."""
    text = Path(pwr_v).read_text()
    found = sorted(re.findall(rf"^\s*{re.escape(master)}\s+(\S+)\s*\((.*?)\);", text, re.M | re.S))
    names = [name for name, body in found if all(re.search(rf"\.{p}\([^()]+\)", body) for p in pins)]
    if not names:
        raise ValueError(f"no instance of {master} with {', '.join(pins) or 'any pin'} connected in {pwr_v}")
    return names[0]


def swap_instance_pins(pwr_v: Path, instance: str, pins: tuple[str, str], out: Path) -> dict:
    """Swap the nets of two pins of one instance in a write_verilog netlist; write the copy to `out`."""
    text = Path(pwr_v).read_text()
    m = re.search(rf"^\s*\S+\s+{re.escape(instance)}\s*\((.*?)\);", text, re.M | re.S)
    if not m:
        raise ValueError(f"instance {instance} is not in {pwr_v}")
    body = m.group(1)
    nets = {}
    for pin in pins:
        pm = re.search(rf"\.{pin}\(([^()]*)\)", body)
        if not pm:
            raise ValueError(f"{instance} has no pin {pin} in {pwr_v}")
        nets[pin] = pm.group(1)
    a, b = pins
    if nets[a] == nets[b]:
        raise ValueError(f"{instance}.{a} and .{b} are on one net: swapping changes nothing")
    swapped = re.sub(rf"\.({a}|{b})\(([^()]*)\)",
                     lambda pm: f".{pm.group(1)}({nets[b] if pm.group(1) == a else nets[a]})", body)
    Path(out).write_text(text[:m.start(1)] + swapped + text[m.end(1):])
    return {"instance": instance, "before": nets, "after": {a: nets[b], b: nets[a]}}


def plant_met2_spacing(gds: Path, top: str, out: Path) -> dict:
    """A PLANT_UM met2 box beside the middle of a routed met2 wire, MET2_SPACE_UM / 2 away, on a
    side where nothing else of met2 is within 1 um; write the copy to `out`."""
    layout, cell = _load(gds, top)
    dbu = layout.dbu
    li = layout.layer(*MET2)
    everything = db.Region(cell.begin_shapes_rec(li))
    gap = int(round(MET2_SPACE_UM / 2 / dbu))
    length, width = (int(round(v / dbu)) for v in PLANT_UM)
    halo = int(round(1.0 / dbu))
    for wire in _top_wires(layout, cell):
        if max(wire.width(), wire.height()) < 4 * length:
            continue
        c = wire.center()
        if wire.height() > wire.width():
            sides = [db.Box(wire.right + gap, c.y - length // 2, wire.right + gap + width, c.y + length // 2),
                     db.Box(wire.left - gap - width, c.y - length // 2, wire.left - gap, c.y + length // 2)]
        else:
            sides = [db.Box(c.x - length // 2, wire.top + gap, c.x + length // 2, wire.top + gap + width),
                     db.Box(c.x - length // 2, wire.bottom - gap - width, c.x + length // 2, wire.bottom - gap)]
        for box in sides:
            near = everything & db.Region(box.enlarged(halo, halo))
            if (near - db.Region(wire)).is_empty():
                cell.shapes(li).insert(box)
                layout.write(str(out))
                return {"wire_um": _um(layout, wire), "planted_um": _um(layout, box),
                        "gap_um": round(gap * dbu, 4)}
    raise ValueError(f"no free side of a met2 wire of {top} to plant a box")
