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

    pwell   the substrate under the cell: areaid.sc NOT nwell, plus the pwell pin shapes (122/16)

Connections: poly-licon-li1, sd-licon-li1, tap-licon-li1, li1-mcon-met1, tap-nwell (n tap).
Labels on the pin purposes name the nets: 67/5 on li1, 68/5 on met1, 64/5 on nwell, 64/59 on pwell.
A net with no label gets a generated name "$<id>". Every layer number comes from kontaktlint.tech.LAYERS
(a routed block's via..met5 from tech.ROUTING_LAYERS, where the layout has them).

The same extraction finds the FETs (DeviceExtractorMOS4Transistor): a gate (diff AND poly) in nsdm
is an "nfet" (bulk: pwell), one in psdm or nwell and not nsdm a "pfet" (bulk: nwell). One
extraction a cell serves every check: extract() returns the nodes with their shapes (CellNets), and
keeps the LayoutToNetlist whose netlist the tie topology reads (CellNets.l2n); extract_l2n() is
the extraction itself, hierarchical for a block.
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
    l2n: db.LayoutToNetlist | None = None                        # the extraction, devices included
                                                                 # (the tie topology reads its netlist)

    def node_named(self, name: str) -> Node | None:
        for node in self.nodes:
            if name in node.names():
                return node
        return None

    def is_rail(self, node: Node) -> bool:
        """A rail: the node's met1 touches both side edges of the cell box (VPWR, VGND, KAPWR ...)."""
        met1 = node.shapes.get("met1")
        if met1 is None or met1.is_empty():
            return False
        box = met1.bbox()
        return box.left <= self.bbox.left and box.right >= self.bbox.right

    def signal_pins(self) -> list[tuple[str, Node]]:
        """(pin name, node) for every label on li1 or met1 whose node is not a rail, one per name."""
        out: dict[str, Node] = {}
        for label in self.labels:
            if label.layer not in ("li1_label", "met1_label") or label.text in out:
                continue
            node = self.node_named(label.text)
            if node is not None and not self.is_rail(node):
                out[label.text] = node
        return sorted(out.items())

    def pin_shapes(self, label: Label) -> db.Region:
        """The pin-purpose shapes under a label (the LEF port Magic writes), merged; empty if none."""
        pins = self.drawn.get(PIN_PURPOSE.get(label.layer, ""), db.Region())
        at = db.Point(label.x, label.y)
        return db.Region([p for p in pins.merged().each() if p.inside(at) or p.sized(1).inside(at)])


# conductor -> the label purpose naming its nets
LABELS = (("li1", "li1_label"), ("met1", "met1_label"), ("nwell", "nwell_label"), ("pwell", "pwell_label"))


def _spec(key: str) -> tuple[int, int]:
    return tech.LAYERS[key] if key in tech.LAYERS else tech.ROUTING_LAYERS[key]


def _index(layout: db.Layout, key: str) -> int:
    index = layout.find_layer(*_spec(key))
    return layout.layer(*_spec(key)) if index is None else index   # empty: keeps connect() uniform


def extract_l2n(layout: db.Layout, cell: db.Cell, poly_contacts: bool = True,
                flat: bool = False) -> tuple[db.LayoutToNetlist, dict[str, db.Region]]:
    """Devices and nets of `cell`, and the conductor layers by name (module docstring): hierarchical
    (deep) extraction, or flat (flat=True: one circuit, faster for a single small cell).
    poly_contacts=False leaves poly out of the connections (to tell a join through poly alone)."""
    if flat:
        l2n = db.LayoutToNetlist(cell.name, layout.dbu)

        def mk(key: str) -> db.Region:
            return db.Region(cell.begin_shapes_rec(_index(layout, key)))

        def mk_text(key: str) -> db.Texts:
            texts = db.Texts(cell.begin_shapes_rec(_index(layout, key)))
            l2n.register(texts, key)
            return texts
    else:
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def mk(key: str) -> db.Region:
            return l2n.make_polygon_layer(_index(layout, key))

        def mk_text(key: str) -> db.Texts:
            return l2n.make_text_layer(_index(layout, key))
    nwell = mk("nwell") + mk("nwell_pin")
    diff = mk("diff")
    tap = mk("tap")
    poly = mk("poly")
    licon = mk("licon")
    li1 = mk("li1") + mk("li1_pin")
    mcon = mk("mcon")
    met1 = mk("met1") + mk("met1_pin")
    nsdm = mk("nsdm")
    psdm = mk("psdm")
    pwell = (mk("areaid_sc") - nwell) + mk("pwell_pin")
    gate = diff & poly
    ngate = gate & nsdm
    pgate = (gate & (psdm + nwell)) - nsdm
    sd = diff - poly
    conductors = {"nwell": nwell, "pwell": pwell, "sd": sd, "tap": tap, "poly": poly, "licon": licon,
                  "li1": li1, "mcon": mcon, "met1": met1}
    for name, region in conductors.items():
        if not l2n.is_persisted(region):
            l2n.register(region, name)
    if flat:
        l2n.register(ngate, "ngate")
        l2n.register(pgate, "pgate")
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("nfet"), {"SD": sd, "G": ngate, "P": poly, "W": pwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("pfet"), {"SD": sd, "G": pgate, "P": poly, "W": nwell})
    for region in conductors.values():
        l2n.connect(region)
    lowers = (sd, tap, poly) if poly_contacts else (sd, tap)
    for lower in lowers:
        l2n.connect(lower, licon)
    l2n.connect(licon, li1)
    l2n.connect(li1, mcon)
    l2n.connect(mcon, met1)
    l2n.connect(tap, nwell)
    for conductor, label in LABELS:
        l2n.connect(conductors[conductor], mk_text(label))
    # the routing stack above met1 (tech.ROUTING_LAYERS), where the layout has it (a routed block)
    if any(layout.find_layer(*tech.ROUTING_LAYERS[k]) is not None for k in tech.ROUTING_STACK[1:]):
        lower = met1
        for cut_key, metal_key in zip(tech.ROUTING_STACK[1::2], tech.ROUTING_STACK[2::2]):
            cut, metal = mk(cut_key), mk(metal_key) + mk(f"{metal_key}_pin")
            for region, name in ((cut, cut_key), (metal, metal_key)):
                if not l2n.is_persisted(region):
                    l2n.register(region, name)
                l2n.connect(region)
            l2n.connect(lower, cut)
            l2n.connect(cut, metal)
            l2n.connect(metal, mk_text(f"{metal_key}_label"))
            lower = metal
    l2n.extract_netlist()
    return l2n, conductors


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
    """Extract the nodes (and devices) of `cell` (a db.Cell or its name) of `layout`, flat."""
    if isinstance(cell, str):
        found = layout.cell(cell)
        if found is None:
            raise KeyError(f"no cell {cell!r} in the layout")
        cell = found
    l2n, conductors = extract_l2n(layout, cell, flat=True)
    layers = {k: conductors[k] for k in CONDUCTORS}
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
    drawn, labels = drawn_layers(layout, cell)
    flat["diff"] = drawn["diff"].merged()
    flat["gate"] = flat["diff"] & drawn["poly"].merged()
    flat["psdm"] = drawn["psdm"].merged()
    nets = CellNets(cell.name, cell_bbox(layout, cell), layout.dbu, flat, nodes, drawn, labels)
    nets.l2n = l2n
    return nets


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
        region = db.Region()            # a copy: it outlives the layout it was read from
        if index is not None:
            region.insert(db.RecursiveShapeIterator(layout, cell, index))
        drawn[key] = region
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


# --------------------------------------------------------------------------------------------
# A placed block: its standard-cell instances, and its rows
# --------------------------------------------------------------------------------------------
def top_cell(layout: db.Layout, top: str | None = None) -> db.Cell:
    """The cell named `top`, or the layout's only top cell (several: name one)."""
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise KeyError(f"no cell {top!r} in the layout")
        return cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells: name one ({', '.join(c.name for c in tops[:5])} ...)")
    return tops[0]


@dataclass(frozen=True)
class Placed:
    """A standard cell placed in a block: its master, instance path, placement and placed box."""

    cell: str
    path: str
    trans: db.ICplxTrans
    box: db.Box            # the master's areaid.sc box as placed, top coordinates (dbu)


def _inst_name(inst: db.Instance) -> str:
    """The instance's name where the GDS carries one as a property (KLayout's DEF reader, property 1)."""
    if not inst.has_prop_id():
        return ""
    props = inst.properties()
    return str(props.get(1, next(iter(props.values()), ""))) if props else ""


def placed_cells(layout: db.Layout, top: str | None = None) -> list[Placed]:
    """Every standard-cell instance under `top` (top_cell()): at any depth, an instance of a cell
    drawing areaid.sc among its own shapes; the walk does not descend into such a cell, and descends
    into any other that holds one below. Arrays are taken element by element. The path names the
    parents and instance indices from the top, with the instance's name property where there is one."""
    index = layout.find_layer(*tech.LAYERS["areaid_sc"])
    if index is None:
        return []
    root = top_cell(layout, top)
    own: dict[int, db.Box | None] = {}
    below: dict[int, bool] = {}

    def own_box(ci: int) -> db.Box | None:
        if ci not in own:
            shapes = layout.cell(ci).shapes(index)
            own[ci] = None if shapes.is_empty() else db.Region(shapes).bbox()
        return own[ci]

    def holds(ci: int) -> bool:
        if ci not in below:
            below[ci] = not layout.cell(ci).bbox_per_layer(index).empty()
        return below[ci]

    out: list[Placed] = []

    def walk(cell: db.Cell, trans: db.ICplxTrans, path: str) -> None:
        for n, inst in enumerate(cell.each_inst()):
            ci = inst.cell_index
            if not holds(ci):
                continue
            child = layout.cell(ci)
            name = _inst_name(inst)
            label = f"{path}/{child.name}[{n}]" + (f" {name!r}" if name else "")
            arr = inst.cell_inst
            for k, t in enumerate(arr.each_cplx_trans()):
                full = trans * t
                step = label if arr.size() == 1 else f"{label}<{k}>"
                box = own_box(ci)
                if box is not None:
                    out.append(Placed(child.name, step, full, full * box))
                else:
                    walk(child, full, step)

    walk(root, db.ICplxTrans(), root.name)
    return out


def rows(placed: list, height: int) -> dict[tuple[int, int], list]:
    """{(bottom, top) of a row: the placed items (anything with a placed `box`) standing in it, left
    to right}. A multi-row item stands in each row it spans; an item whose height is not a whole
    number of rows stands in a row of its own box."""
    out: dict[tuple[int, int], list] = {}
    for p in placed:
        n = max(1, round(p.box.height() / height))
        if p.box.height() != n * height:
            out.setdefault((p.box.bottom, p.box.top), []).append(p)
            continue
        for k in range(n):
            out.setdefault((p.box.bottom + k * height, p.box.bottom + (k + 1) * height), []).append(p)
    for members in out.values():
        members.sort(key=lambda p: (p.box.left, p.box.right))
    return dict(sorted(out.items()))
