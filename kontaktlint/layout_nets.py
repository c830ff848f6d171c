"""Electrical nodes of one standard cell, read from its GDS with klayout.db.

The cell is flattened (LayoutToNetlist in flat mode) and cut into these conductors:

    nwell   n well (64/20, pin shapes 64/16)
    sd      source/drain: diff NOT poly
    gate    poly AND diff (not a conductor of its own; kept for the checks)
    tap     tap (65/44)
    poly    poly (66/20)
    licon   local contact (66/44)
    li1     local interconnect (67/20, pin shapes 67/16)
    mcon    li1-met1 contact (67/44)
    met1    metal 1 (68/20, pin shapes 68/16)

Connections: poly-licon-li1, sd-licon-li1, tap-licon-li1, li1-mcon-met1, tap-nwell (n tap).
Labels on the pin purposes name the nets: 67/5 on li1, 68/5 on met1, 64/5 on nwell. A net with no
label gets a generated name "$<id>". Every layer number comes from kontaktlint.tech.LAYERS.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from kontaktlint import tech

CONDUCTORS = ("nwell", "sd", "tap", "poly", "licon", "li1", "mcon", "met1")


@dataclass
class Node:
    """One electrical node: its name and its shapes per conductor layer (merged Regions)."""

    name: str
    labelled: bool
    shapes: dict[str, db.Region] = field(default_factory=dict)

    def names(self) -> set[str]:
        """Every label on the node (KLayout joins several labels of one net with commas)."""
        return set(self.name.split(",")) if self.labelled else set()


@dataclass(frozen=True)
class Label:
    """A text on a label purpose (tech.LAYERS key "li1_label", "met1_label", ...), position in dbu."""

    text: str
    layer: str
    x: int
    y: int


PIN_PURPOSE = {"li1_label": "li1_pin", "met1_label": "met1_pin", "nwell_label": "nwell_pin",
               "pwell_label": "pwell_pin"}


@dataclass
class CellNets:
    cell: str
    bbox: db.Box                     # areaid.sc bbox, else prBoundary, else the cell bbox (dbu)
    dbu: float
    layers: dict[str, db.Region]     # every derived layer, flat and merged (CONDUCTORS + gate, diff, psdm)
    nodes: list[Node]
    drawn: dict[str, db.Region] = field(default_factory=dict)   # every polygon layer of tech.LAYERS,
                                                                # flat, as drawn (not merged)
    labels: list[Label] = field(default_factory=list)            # every text of the label purposes

    def node_named(self, name: str) -> Node | None:
        for node in self.nodes:
            if name in node.names():
                return node
        return None

    def pin_shapes(self, label: Label) -> db.Region:
        """The pin-purpose shapes under a label (the LEF port Magic writes), merged; empty if none."""
        pins = self.drawn.get(PIN_PURPOSE.get(label.layer, ""), db.Region())
        at = db.Point(label.x, label.y)
        return db.Region([p for p in pins.merged().each() if p.inside(at) or p.sized(1).inside(at)])


def _input(layout: db.Layout, cell: db.Cell, l2n: db.LayoutToNetlist, key: str, kind: str = "polygon"):
    layer, datatype = tech.LAYERS[key]
    index = layout.find_layer(layer, datatype)
    if index is None:
        index = layout.layer(layer, datatype)   # empty layer: keeps the connect() calls uniform
    if kind == "text":
        return l2n.make_text_layer(index)
    return l2n.make_polygon_layer(index)


def cell_bbox(layout: db.Layout, cell: db.Cell) -> db.Box:
    """The cell's placement box: areaid.sc, else prBoundary, else the drawn bbox."""
    for key in ("areaid_sc", "prboundary"):
        index = layout.find_layer(*tech.LAYERS[key])
        if index is not None:
            box = cell.bbox_per_layer(index)
            if not box.empty():
                return box
    return cell.bbox()


def _own(region: db.Region) -> db.Region:
    """A merged copy that does not depend on the LayoutToNetlist object's shape store."""
    out = db.Region()
    out.insert(region)
    return out.merged()


def extract(layout: db.Layout, cell: db.Cell | str) -> CellNets:
    """Extract the nodes of `cell` (a db.Cell or its name) of `layout`."""
    if isinstance(cell, str):
        found = layout.cell(cell)
        if found is None:
            raise KeyError(f"no cell {cell!r} in the layout")
        cell = found
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))   # flat mode

    nwell = _input(layout, cell, l2n, "nwell") + _input(layout, cell, l2n, "nwell_pin")
    diff = _input(layout, cell, l2n, "diff")
    tap = _input(layout, cell, l2n, "tap")
    poly = _input(layout, cell, l2n, "poly")
    licon = _input(layout, cell, l2n, "licon")
    li1 = _input(layout, cell, l2n, "li1") + _input(layout, cell, l2n, "li1_pin")
    mcon = _input(layout, cell, l2n, "mcon")
    met1 = _input(layout, cell, l2n, "met1") + _input(layout, cell, l2n, "met1_pin")
    sd = diff - poly
    gate = diff & poly

    layers = {"nwell": nwell, "sd": sd, "tap": tap, "poly": poly, "licon": licon,
              "li1": li1, "mcon": mcon, "met1": met1}
    for name, region in layers.items():
        if not l2n.is_persisted(region):
            l2n.register(region, name)
    for region in layers.values():
        l2n.connect(region)
    for lower in (poly, sd, tap):
        l2n.connect(lower, licon)
    l2n.connect(licon, li1)
    l2n.connect(li1, mcon)
    l2n.connect(mcon, met1)
    l2n.connect(tap, nwell)
    for conductor, label in ((li1, "li1_label"), (met1, "met1_label"), (nwell, "nwell_label")):
        l2n.connect(conductor, _input(layout, cell, l2n, label, "text"))
    l2n.extract_netlist()

    circuit = next(l2n.netlist().each_circuit_top_down())
    nodes = []
    for net in circuit.each_net():
        labelled = bool(net.name)
        name = net.name if labelled else f"${net.cluster_id}"
        shapes = {}
        for key, region in layers.items():
            got = l2n.shapes_of_net(net, region, True)
            if not got.is_empty():
                shapes[key] = _own(got)
        if shapes:
            nodes.append(Node(name, labelled, shapes))
    flat = {k: _own(v) for k, v in layers.items()}
    flat["gate"] = _own(gate)
    flat["diff"] = _own(diff)
    drawn, labels = drawn_layers(layout, cell)
    flat["psdm"] = drawn["psdm"].merged()
    return CellNets(cell.name, cell_bbox(layout, cell), layout.dbu, flat, nodes, drawn, labels)


def drawn_layers(layout: db.Layout, cell: db.Cell) -> tuple[dict[str, db.Region], list[Label]]:
    """Every polygon layer of tech.LAYERS of `cell`, flat and as drawn, and every label-purpose text."""
    drawn: dict[str, db.Region] = {}
    labels: list[Label] = []
    for key, spec in tech.LAYERS.items():
        index = layout.find_layer(*spec)
        if key.endswith("_label"):
            if index is None:
                continue
            it = db.RecursiveShapeIterator(layout, cell, index)
            it.shape_flags = db.Shapes.STexts
            while not it.at_end():
                t = it.shape().text.transformed(it.trans())
                labels.append(Label(t.string, key, t.x, t.y))
                it.next()
            continue
        drawn[key] = db.Region() if index is None else db.Region(db.RecursiveShapeIterator(layout, cell, index))
    return drawn, labels


def standard_cells(layout: db.Layout) -> list[str]:
    """Cells carrying areaid.sc (else prBoundary); when none does, the top cells."""
    for key in ("areaid_sc", "prboundary"):
        index = layout.find_layer(*tech.LAYERS[key])
        if index is None:
            continue
        names = [c.name for c in layout.each_cell() if not c.bbox_per_layer(index).empty()]
        if names:
            return sorted(names)
    return sorted(c.name for c in layout.top_cells())


def read(gds_path: str) -> db.Layout:
    layout = db.Layout()
    layout.read(str(gds_path))
    return layout
