"""Hand-written layouts for the tie topology check (tests/test_87_tie_topology.py).

`write_fets(path, name, fets, joins)` draws a one-cell GDS from a device list, with the layers of
kontaktlint.tech.LAYERS only, so that each case states its circuit and nothing else:

- every FET (kind, d, g, s) stands in one row, 1.4 um apart: diff 0.8 x 0.5 um in nsdm (nfet) or in
  psdm and nwell (pfet), a 0.15 um poly gate across it that rises to a poly pad with a licon, and a
  licon on each source/drain;
- every net has a met1 bus of its own above the row (0.5 um apart), labelled with the net's name
  on met1's label purpose; each terminal reaches its net's bus by a vertical li1 strip and one mcon;
  strips stand at distinct x and buses at distinct y, so the only joins are the ones drawn;
- joins = {net: other net}: the first net is drawn onto the other's bus, its terminals and its label
  too (e.g. {"HI": "VPWR"}: the tie output wired onto the rail, one net with two names).

CASES: name -> Case(fets, joins, outputs {pin: "1"/"0"}, expected finding kinds). A tie-high and a
tie-low drawn as the classic pair (a diode-connected device holds the output device's gate one
threshold from its rail; the output device's diffusion drives the output), damaged copies of them,
and logic cells with a gate on a rail, just inside (one device away, through a tie) and just past.

`write_tie_block(...)` places one of our ties beside our inverter, A on the tie's output, and
optionally that output wired onto its rail. `tie_output_on_gate(...)` writes a damaged copy of one of
our built ties: its output wired (met1) to the gate of the FET that drives it.

`write_block(inv_gds, path, wire)` places two of our inverters (the built kontakt_sc__inv_2) side
by side in a top cell, with a wire in the top cell from the first one's input A down to the VGND
rail (wire="vgnd"), or from the first one's output Y to the second one's input A (wire="chain", a
plain signal: no finding), or none.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kontaktlint.tech import DBU_UM, LAYERS, ROW, um

PITCH = 1.4          # FET to FET in the row
DIFF_W, DIFF_H = 0.8, 0.5
Y0 = 0.4             # diff bottom
BUS_Y0 = 2.0         # first bus
BUS_PITCH = 0.5
LICON = 0.17


@dataclass(frozen=True)
class Case:
    fets: tuple[tuple[str, str, str, str], ...]            # (kind, d, g, s)
    joins: dict[str, str] = field(default_factory=dict)    # net -> net it is drawn onto
    outputs: dict[str, str] = field(default_factory=dict)  # constant outputs of the cell
    expect: tuple[str, ...] = ()                           # finding kinds, sorted


def _box(cell: db.Cell, key: str, x1: float, y1: float, x2: float, y2: float) -> None:
    cell.shapes(cell.layout().layer(*LAYERS[key])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def _text(cell: db.Cell, key: str, text: str, x: float, y: float) -> None:
    cell.shapes(cell.layout().layer(*LAYERS[key])).insert(db.Text(text, um(x), um(y)))


def draw_fets(cell: db.Cell, fets, joins: dict[str, str] | None = None) -> None:
    joins = dict(joins or {})
    nets: list[str] = []
    for _, d, g, s in fets:
        for n in (d, g, s):
            n = joins.get(n, n)
            if n not in nets:
                nets.append(n)
    bus_y = {n: BUS_Y0 + BUS_PITCH * i for i, n in enumerate(nets)}
    for extra, net in joins.items():
        bus_y[extra] = bus_y[net]                 # the joined net's terminals land on `net`'s bus
    right = PITCH * max(len(fets), 1)
    for n in nets:
        y = bus_y[n]
        _box(cell, "met1", -0.3, y - 0.03, right, y + LICON + 0.03)
        _text(cell, "met1_label", n, -0.2, y + LICON / 2)
    for extra, net in joins.items():
        _text(cell, "met1_label", extra, -0.1, bus_y[net] + LICON / 2)

    def strip(x: float, y_from: float, net: str) -> None:
        y = bus_y[net]
        _box(cell, "li1", x, y_from, x + LICON, y + LICON)
        _box(cell, "mcon", x, y, x + LICON, y + LICON)

    for i, (kind, d, g, s) in enumerate(fets):
        x0 = PITCH * i
        _box(cell, "diff", x0, Y0, x0 + DIFF_W, Y0 + DIFF_H)
        if kind == "nfet":
            _box(cell, "nsdm", x0 - 0.125, Y0 - 0.125, x0 + DIFF_W + 0.125, Y0 + DIFF_H + 0.125)
        else:
            _box(cell, "psdm", x0 - 0.125, Y0 - 0.125, x0 + DIFF_W + 0.125, Y0 + DIFF_H + 0.125)
            _box(cell, "nwell", x0 - 0.2, Y0 - 0.2, x0 + DIFF_W + 0.2, Y0 + DIFF_H + 0.2)
        gx = x0 + (DIFF_W - 0.15) / 2
        _box(cell, "poly", gx, Y0 - 0.13, gx + 0.15, Y0 + DIFF_H + 0.5)               # gate, rising
        _box(cell, "poly", gx - 0.06, Y0 + DIFF_H + 0.3, gx + 0.21, Y0 + DIFF_H + 0.57)  # pad
        _box(cell, "licon", gx - 0.01, Y0 + DIFF_H + 0.35, gx + 0.16, Y0 + DIFF_H + 0.52)
        strip(gx - 0.01, Y0 + DIFF_H + 0.35, g)
        for x, net in ((x0 + 0.06, d), (x0 + DIFF_W - 0.06 - LICON, s)):
            _box(cell, "licon", x, Y0 + 0.165, x + LICON, Y0 + 0.165 + LICON)
            strip(x, Y0 + 0.1, net)


def write_fets(path: Path, name: str, fets, joins: dict[str, str] | None = None) -> Path:
    layout = db.Layout()
    layout.dbu = DBU_UM
    draw_fets(layout.create_cell(name), fets, joins)
    layout.write(str(path))
    return path


# Correct ties: the output device's gate is held by a diode-connected device on the other rail.
TIEHI = (("nfet", "nlo", "nlo", "VGND"), ("pfet", "HI", "nlo", "VPWR"))
TIELO = (("pfet", "nhi", "nhi", "VPWR"), ("nfet", "LO", "nhi", "VGND"))
# Our ties as their hand-written schematics draw them (cells/tie/*.spice): a diode-connected device
# holds nin, an inverter stage makes nout, the output device's diffusion drives HI / LO.
KONTAKT_TIEHI = (("pfet", "nin", "nin", "VPWR"), ("pfet", "nout", "nin", "VPWR"), ("nfet", "nout", "nin", "VGND"),
                 ("pfet", "HI", "nout", "VPWR"))
KONTAKT_TIELO = (("nfet", "nin", "nin", "VGND"), ("nfet", "nout", "nin", "VGND"), ("pfet", "nout", "nin", "VPWR"),
                 ("nfet", "LO", "nout", "VGND"))
INV_ON = lambda net: (("nfet", "Y", net, "VGND"), ("pfet", "Y", net, "VPWR"))   # noqa: E731

CASES: dict[str, Case] = {
    # correct ties: pass
    "tiehi_ok": Case(TIEHI, outputs={"HI": "1"}),
    "tielo_ok": Case(TIELO, outputs={"LO": "0"}),
    "kontakt_tiehi_schematic": Case(KONTAKT_TIEHI, outputs={"HI": "1"}),
    "kontakt_tielo_schematic": Case(KONTAKT_TIELO, outputs={"LO": "0"}),
    # the damaged copy: the output device's gate moved from nlo onto the tie's own output
    "tiehi_output_on_gate": Case((("nfet", "nlo", "nlo", "VGND"), ("pfet", "HI", "HI", "VPWR")),
                                 outputs={"HI": "1"}, expect=("tie_output_on_gate",)),
    "tielo_output_on_gate": Case((("pfet", "nhi", "nhi", "VPWR"), ("nfet", "LO", "nhi", "VGND"),
                                  ("nfet", "nhi", "LO", "VGND")),
                                 outputs={"LO": "0"}, expect=("tie_output_on_gate",)),
    # the output drawn onto its rail
    "tiehi_output_on_rail": Case(TIEHI, joins={"HI": "VPWR"}, outputs={"HI": "1"}, expect=("tie_output_on_rail",)),
    "tielo_output_on_rail": Case(TIELO, joins={"LO": "VGND"}, outputs={"LO": "0"}, expect=("tie_output_on_rail",)),
    # a tie-low's layout declared a tie-high: no pfet between HI and VPWR
    "tiehi_not_driven": Case((("pfet", "nhi", "nhi", "VPWR"), ("nfet", "HI", "nhi", "VGND")),
                             outputs={"HI": "1"}, expect=("tie_output_not_driven",)),
    # logic: an inverter's input on a rail
    "inv_gate_on_vgnd": Case(INV_ON("VGND"), expect=("gate_on_rail", "gate_on_rail")),
    "inv_gate_on_vpwr": Case(INV_ON("VPWR"), expect=("gate_on_rail", "gate_on_rail")),
    # just inside: the inverter's input one device away from VGND, on a tie-low's output
    "inv_on_tie_inside": Case(TIELO + INV_ON("LO")),
    # just past: the same with the tie's output drawn onto VGND (the tie bypassed by one wire)
    "inv_on_tie_past": Case(TIELO + INV_ON("LO"), joins={"LO": "VGND"},
                            expect=("gate_on_rail", "gate_on_rail")),
}


# --------------------------------------------------------------------------------------------
# A small hierarchical block: two of our inverters in a top cell
# --------------------------------------------------------------------------------------------
INV_A = (0.23, 1.19)        # input A label of kontakt_sc__inv_2 (um, cell coordinates)
INV_Y = (1.15, 1.19)        # output Y label


def write_block(inv_gds: Path, path: Path, wire: str | None, top: str = "tie_block") -> Path:
    """Two kontakt_sc__inv_2 side by side in `top` (rails abutting) and, in the top cell, one wire:
    wire="vgnd": li1 from the first inverter's A pad straight down to the VGND rail li1 (x 0.145 to
                 0.315, clear of the source strip at 0.605);
    wire="chain": met1 from the first inverter's Y to the second one's A, an mcon on each pad (the
                 inverter's only met1 are its rails): a gate one device away from each rail;
    None: no wire. The top cell labels its rails VPWR and VGND on met1."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    layout.read(str(inv_gds))
    inv = layout.cell("kontakt_sc__inv_2")
    width = inv.dbbox_per_layer(layout.layer(*LAYERS["areaid_sc"])).width()
    cell = layout.create_cell(top)
    for i in range(2):
        cell.insert(db.DCellInstArray(inv.cell_index(), db.DTrans(i * width, 0.0)))
    half = LICON / 2
    ax, ay = INV_A
    if wire == "vgnd":
        _box(cell, "li1", ax - half, 0.0, ax + half, ay + half)
    elif wire == "chain":
        x1, x2 = INV_Y[0], INV_A[0] + width
        for cx in (x1, x2):
            _box(cell, "mcon", cx - half, ay - half, cx + half, ay + half)
        _box(cell, "met1", x1 - half - 0.06, ay - half - 0.03, x2 + half + 0.06, ay + half + 0.03)
    elif wire is not None:
        raise ValueError(f"wire {wire!r}: one of 'vgnd', 'chain', None")
    _text(cell, "met1_label", "VGND", width, 0.0)
    _text(cell, "met1_label", "VPWR", width, ROW.height)
    layout.write(str(path))
    return path


# --------------------------------------------------------------------------------------------
# A damaged copy of one of our built tie cells: its output joined to its output device's gate
# --------------------------------------------------------------------------------------------
def _mcon_spots(node, half: int) -> list[db.Point]:
    """Where an mcon may join `node`'s li1: its own mcons, then for each polygon of its li1 eroded
    by the mcon's half size (one nm less: an exact fit stays) the centre if it lies inside, and
    the corners (on the eroded edge)."""
    spots = [p.bbox().center() for p in node.shapes.get("mcon", db.Region()).each()]
    for poly in node.shapes.get("li1", db.Region()).merged().sized(-half + 1).each():
        centre = poly.bbox().center()
        spots += ([centre] if poly.inside(centre) else []) + list(poly.each_point_hull())
    return spots


def _wire(layout: db.Layout, cell: db.Cell, a, b) -> tuple[db.Region, list[db.Box]]:
    """A met1 wire joining the li1 of two kontaktlint.layout_nets nodes of `cell` (flat): an mcon
    on each node's li1 and a met1 L between them (either way round) that touches no met1 of another
    net. Returns (met1, mcons); ValueError when there is no such wire."""
    half = um(LICON / 2)
    met1_index = layout.layer(*LAYERS["met1"])
    others = db.Region(cell.begin_shapes_rec(met1_index)) - a.shapes.get("met1", db.Region()) \
        - b.shapes.get("met1", db.Region())
    w = half + um(0.06)
    for p1 in _mcon_spots(a, half):
        for p2 in _mcon_spots(b, half):
            for corner in (db.Point(p2.x, p1.y), db.Point(p1.x, p2.y)):
                wire = db.Region()
                for u, v in ((p1, corner), (corner, p2)):
                    wire.insert(db.Box(min(u.x, v.x) - w, min(u.y, v.y) - w, max(u.x, v.x) + w, max(u.y, v.y) + w))
                if wire.interacting(others).is_empty():
                    return wire.merged(), [db.Box(p.x - half, p.y - half, p.x + half, p.y + half) for p in (p1, p2)]
    raise ValueError(f"{cell.name}: no met1 L from {a.name} to {b.name} that keeps off another net's met1")


def _insert(cell: db.Cell, wire: tuple[db.Region, list[db.Box]]) -> None:
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS["met1"])).insert(wire[0])
    for box in wire[1]:
        cell.shapes(layout.layer(*LAYERS["mcon"])).insert(box)


def tie_output_on_gate(tie_gds: Path, cell_name: str, pin: str, out: Path) -> Path:
    """The built tie with a met1 wire (two mcons) from the output `pin`'s li1 to the li1 of the gate
    of the FET that drives `pin`: the tie's output joined to a gate of its own cell."""
    from kontaktlint import layout_nets
    from kontaktlint.checks import tie_topology

    layout = db.Layout()
    layout.read(str(tie_gds))
    cell = layout.cell(cell_name)
    netlist = tie_topology.extract(layout, cell_name)
    outs = netlist.nets_labelled(pin)
    drivers = [f for f in netlist.fets if f.d in outs or f.s in outs]
    if not drivers:
        raise ValueError(f"{cell_name}: no FET on {pin}")
    nodes = layout_nets.extract(layout, cell_name).nodes
    gx, gy = um(drivers[0].x), um(drivers[0].y)
    gate_at = db.Region(db.Box(gx - 1, gy - 1, gx + 1, gy + 1))
    gate_node = next(n for n in nodes if "poly" in n.shapes and not n.shapes["poly"].interacting(gate_at).is_empty())
    out_node = next(n for n in nodes if pin in n.names())
    _insert(cell, _wire(layout, cell, out_node, gate_node))
    layout.write(str(out))
    return out


def write_tie_block(tie_gds: Path, tie: str, pin: str, inv_gds: Path, path: Path, past_to: str | None,
                    top: str = "tie_block_tie") -> Path:
    """One of our ties and our inverter side by side in `top`, the inverter's A wired (met1, in the
    top cell) to the tie's output `pin`: a gate one device away from the rail. past_to="VGND" (or
    "VPWR") also wires the tie's output onto that rail: the gate is then on the rail, and so is the
    tie's output."""
    from kontaktlint import layout_nets

    layout = db.Layout()
    layout.dbu = DBU_UM
    layout.read(str(tie_gds))
    layout.read(str(inv_gds))
    cell = layout.create_cell(top)
    x = 0.0
    for name in (tie, "kontakt_sc__inv_2"):
        child = layout.cell(name)
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, 0.0)))
        x += child.dbbox_per_layer(layout.layer(*LAYERS["areaid_sc"])).width()
    _text(cell, "met1_label", "VGND", 0.23, 0.0)
    _text(cell, "met1_label", "VPWR", 0.23, ROW.height)
    joins = [("A", pin)] + ([(pin, past_to)] if past_to else [])
    for a, b in joins:
        flat = db.Layout()
        flat.dbu = DBU_UM
        flat_top = flat.create_cell(top)
        flat_top.copy_tree(cell)
        flat_top.flatten(-1, True)
        nodes = layout_nets.extract(flat, top).nodes
        node = lambda name: next(n for n in nodes if name in n.names())   # noqa: E731
        _insert(cell, _wire(flat, flat_top, node(a), node(b)))
    layout.write(str(path))
    return path
