"""Tie topology: constant outputs come from a FET's diffusion, and no gate sits on a rail.

Rules (check "tie_topology"), judged on a device-level netlist (DeviceNetlist: FETs with their
drain/gate/source nets, nets with their label names), so that one cell's GDS and a whole routed
block GDS go through the same code:

1.  Tie cells. A cell is a tie when an output pin's function is a constant ("1" or "0"): for our
    cells from the registry (cells.kind(cell) == "tie", cells.function(cell)), for the kit's from
    its Liberty (tech.pdk_paths()["kit_lib_tt"]). For each such output O:
      tie_output_on_rail     O is one net with VPWR or VGND (joined directly, no device between;
                             the two rules below are then not judged);
      tie_output_on_gate     O is the gate of a FET of the cell (one finding per FET);
      tie_output_not_driven  no FET has one source/drain on O and the other on the rail: a pfet to
                             VPWR for "1", an nfet to VGND for "0";
      tie_output_unlabelled  no label of the cell names O (nothing else can be judged).
2.  Any cell, and a routed block: a FET gate on a VPWR or VGND net, with no tie between, is
    gate_on_rail (one finding per FET). A gate on the output of a tie (a net one device away from
    the rail) is fine: that net is not the rail's.
    In a block (check_block) the rails are every net named VPWR or VGND at any level of the
    hierarchy (the top's labels and the cells' own power pin labels), and each instance of a tie
    cell whose output net is a rail is tie_output_on_rail.

Device extraction (extract()): klayout.db LayoutToNetlist, flat for a cell without sub-cells (the
kit's cells, ours: about 5 s for the kit's 446 cells) and hierarchical (deep mode) for a cell with
sub-cells and for a block, with the layers of tech.LAYERS only:
    gate  = diff AND poly; in nsdm -> "nfet", else in psdm or nwell -> "pfet" (a gate in neither
            implant is not extracted); DeviceExtractorMOS4Transistor, terminals
    SD    = diff NOT poly, one conductor for both kinds (as kontaktlint.layout_nets draws it);
    P     = poly; W = nwell (pfet) or areaid.sc NOT nwell plus the pwell pin shapes (nfet).
Connections as layout_nets: sd/poly/tap - licon - li1 - mcon - met1, tap - nwell; pin shapes join
their drawing layers; labels on 67/5 (li1), 68/5 (met1), 64/5 (nwell) and 64/59 (pwell) name nets.
Bulk nets are kept but not judged. The extracted hierarchy is walked top down and every net is
joined through the subcircuit pins (a union-find), giving one flat DeviceNetlist with instance paths.

What the check cannot see: any layer tech.LAYERS lacks. A poly resistor (the kit's conb_1: HI and
LO each reach their rail through a poly resistor whose marker layer is not in tech.LAYERS) reads as
poly, i.e. a short: such an output is tie_output_on_rail with a detail saying that the only join
is through poly (found by a second extraction with poly left out of the connections). A routed
block is judged through its whole routing stack (tech.ROUTING_LAYERS: via .. met5, their pins
and labels), where the layout has it.
"""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from kontaktlint import layout_nets, tech
from kontaktlint.checks import Finding

CHECK = "tie_topology"
POWER = ("VPWR",)
GROUND = ("VGND",)
KINDS = {
    "tie_output_on_rail": "a tie's constant output is one net with its rail (no device between)",
    "tie_output_on_gate": "a tie's constant output drives a gate inside its own cell",
    "tie_output_not_driven": "no FET joins the tie output to its rail (pfet to VPWR for 1, nfet to VGND for 0)",
    "tie_output_unlabelled": "no label of the cell names the tie's output",
    "gate_on_rail": "a FET gate on a VPWR or VGND net, with no tie between",
}
LABELS = layout_nets.LABELS
TERMINAL_S = db.DeviceClassMOS4Transistor.TERMINAL_S
TERMINAL_G = db.DeviceClassMOS4Transistor.TERMINAL_G
TERMINAL_D = db.DeviceClassMOS4Transistor.TERMINAL_D


# --------------------------------------------------------------------------------------------
# Device-level netlist
# --------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Fet:
    kind: str              # "nfet" or "pfet"
    d: int                 # net ids
    g: int
    s: int
    x: float               # gate centre, um, in the coordinates of the checked (top) cell
    y: float
    path: str = ""         # instance path of the cell the FET is drawn in ("" at the top)


@dataclass
class DeviceNetlist:
    """FETs with drain/gate/source net ids, and for each net id its label names.

    `top_names[n]` are the labels of net n in the checked cell itself (the cell's ports);
    `names[n]` adds the labels the net carries inside instances (a cell's own VPWR pin label)."""

    cell: str
    fets: list[Fet] = field(default_factory=list)
    names: dict[int, set[str]] = field(default_factory=dict)
    top_names: dict[int, set[str]] = field(default_factory=dict)
    display: dict[int, str] = field(default_factory=dict)
    labels: dict[str, tuple[float, float]] = field(default_factory=dict)   # top label -> first position
    instances: list[tuple[str, str, dict[str, int], float, float]] = field(default_factory=list)
    #            (instance path, cell, its pin labels -> net, origin x, y in um)
    errors: list[str] = field(default_factory=list)

    def net(self, name: str) -> int | None:
        """The net a top-level label names (the first, when the label stands on several)."""
        got = self.nets_labelled(name)
        return min(got) if got else None

    def nets_labelled(self, name: str) -> set[int]:
        """Every net a top-level label names (one, unless the label stands on disjoint shapes)."""
        return {n for n, names in self.top_names.items() if name in names}

    def nets_named(self, names: tuple[str, ...] | set[str]) -> set[int]:
        wanted = set(names)
        return {n for n, have in self.names.items() if have & wanted}

    def label(self, n: int) -> str:
        return self.display.get(n, f"${n}")


# --------------------------------------------------------------------------------------------
# Extraction
# --------------------------------------------------------------------------------------------
class _UnionFind:
    def __init__(self) -> None:
        self.parent: list[int] = []

    def new(self) -> int:
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def find(self, a: int) -> int:
        while self.parent[a] != a:
            self.parent[a] = self.parent[self.parent[a]]
            a = self.parent[a]
        return a

    def union(self, a: int, b: int) -> int:
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)
        return min(a, b)


def _top_labels(layout: db.Layout, cell: db.Cell) -> dict[str, tuple[float, float]]:
    out: dict[str, tuple[float, float]] = {}
    for _, key in LABELS:
        index = layout.find_layer(*tech.LAYERS[key])
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            t = shape.dtext
            out.setdefault(t.string, (t.x, t.y))
    return out


def _l2n(layout: db.Layout, cell: db.Cell, poly_contacts: bool = True, flat: bool = False) -> db.LayoutToNetlist:
    """Devices and nets of `cell` (layout_nets.extract_l2n: the one extraction every check shares)."""
    return layout_nets.extract_l2n(layout, cell, poly_contacts, flat)[0]


def _names(net: db.Net) -> set[str]:
    return {n for n in net.name.split(",") if n} if net.name else set()


def _cell(layout: db.Layout, cell: db.Cell | str) -> db.Cell:
    if isinstance(cell, str):
        found = layout.cell(cell)
        if found is None:
            raise KeyError(f"no cell {cell!r} in the layout")
        return found
    return cell


def _errors(l2n: db.LayoutToNetlist) -> dict[str, list[str]]:
    """Extraction errors (e.g. a gate with one source/drain), per cell name."""
    out: dict[str, list[str]] = {}
    for entry in l2n.each_log_entry():
        if entry.severity == db.LogEntryData.Error:
            out.setdefault(entry.cell_name, []).append(entry.message)
    return out


def extract(layout: db.Layout, cell: db.Cell | str, poly_contacts: bool = True,
            flat: bool | None = None) -> DeviceNetlist:
    """The FETs and nets of `cell` and everything below it, flattened into one DeviceNetlist.

    flat: None extracts a cell without sub-cells flat (fast) and one with sub-cells hierarchically
    (instance paths in the findings, sub-cell labels kept inside their instances).
    poly_contacts=False leaves poly out of the connections (to tell a join through poly alone)."""
    cell = _cell(layout, cell)
    if flat is None:
        flat = cell.child_cells() == 0
    l2n = _l2n(layout, cell, poly_contacts, flat)
    netlist = l2n.netlist()
    circuit = netlist.circuit_by_name(cell.name) or next(netlist.each_circuit_top_down(), None)
    errors = [m for ms in _errors(l2n).values() for m in ms]
    return _flatten(circuit, cell.name, _top_labels(layout, cell), errors)


def device_netlist(nets: layout_nets.CellNets) -> DeviceNetlist:
    """The DeviceNetlist of a cell from the shared extraction (layout_nets.extract keeps its l2n):
    no second extraction. Flat: a cell with sub-cells gets no instance paths this way."""
    l2n = nets.l2n
    if l2n is None:
        raise ValueError(f"{nets.cell}: CellNets without its extraction (layout_nets.extract keeps it)")
    circuit = next(l2n.netlist().each_circuit_top_down(), None)
    labels: dict[str, tuple[float, float]] = {}
    for _, key in LABELS:
        for label in nets.labels:
            if label.layer == key:
                labels.setdefault(label.text, (label.x * nets.dbu, label.y * nets.dbu))
    errors = [m for ms in _errors(l2n).values() for m in ms]
    return _flatten(circuit, nets.cell, labels, errors)


def _flatten(top: db.Circuit | None, name: str, labels: dict[str, tuple[float, float]],
             errors: list[str]) -> DeviceNetlist:
    """Walk the circuit hierarchy below `top`, joining nets through subcircuit pins."""
    out = DeviceNetlist(name, labels=labels, errors=list(errors))
    if top is None:
        return out
    uf = _UnionFind()
    names: list[set[str]] = []
    top_names: list[set[str]] = []
    display: list[str] = []
    raw_fets: list[tuple[str, int, int, int, float, float, str]] = []
    raw_instances: list[tuple[str, str, dict[str, int], float, float]] = []

    def new_net() -> int:
        names.append(set())
        top_names.append(set())
        display.append("")
        return uf.new()

    def walk(circuit: db.Circuit, path: str, trans: db.DCplxTrans, pins: dict[int, int]) -> None:
        local: dict[int, int] = {}
        for net in circuit.each_net():
            gid = None
            for ref in net.each_pin():
                outer = pins.get(ref.pin_id())
                if outer is not None:
                    gid = outer if gid is None else uf.union(gid, outer)
            if gid is None:
                gid = new_net()
            got = _names(net)
            names[gid] |= got
            if not path:
                top_names[gid] |= got
            if got and not display[gid]:
                display[gid] = (path + "/" if path else "") + sorted(got)[0]
            local[net.cluster_id] = gid

        def of(net: db.Net | None) -> int:
            return new_net() if net is None else local[net.cluster_id]

        for dev in circuit.each_device():
            kind = dev.device_class().name
            if kind not in ("nfet", "pfet"):
                continue
            at = trans * db.DPoint(dev.trans.disp.x, dev.trans.disp.y)
            raw_fets.append((kind, of(dev.net_for_terminal(TERMINAL_D)), of(dev.net_for_terminal(TERMINAL_G)),
                             of(dev.net_for_terminal(TERMINAL_S)), at.x, at.y, path))
        for sub in circuit.each_subcircuit():
            child = sub.circuit_ref()
            name = (path + "/" if path else "") + (sub.name or f"{child.name}#{sub.id()}")
            child_pins = {}
            pin_nets = {}
            for pin in child.each_pin():
                outer = sub.net_for_pin(pin.id())
                if outer is not None:
                    child_pins[pin.id()] = local[outer.cluster_id]
                    inner = child.net_for_pin(pin.id())
                    for n in (_names(inner) if inner is not None else ()):
                        pin_nets.setdefault(n, local[outer.cluster_id])
            placed = trans * sub.trans
            raw_instances.append((name, child.name, pin_nets, placed.disp.x, placed.disp.y))
            walk(child, name, placed, child_pins)

    walk(top, "", db.DCplxTrans(), {})
    root = {}
    for gid in range(len(names)):
        r = uf.find(gid)
        root[gid] = r
        if r != gid:
            names[r] |= names[gid]
            top_names[r] |= top_names[gid]
    for gid in range(len(names)):
        r = root[gid]
        if r not in out.names:
            out.names[r] = names[r]
            out.top_names[r] = top_names[r]
        if display[gid] and (r not in out.display or (top_names[r] and "/" in out.display[r])):
            out.display[r] = ",".join(sorted(top_names[r])) if top_names[r] else display[gid]
    out.fets = [Fet(k, root[d], root[g], root[s], x, y, p) for k, d, g, s, x, y, p in raw_fets]
    out.instances = [(p, c, {n: root[v] for n, v in pins.items()}, x, y) for p, c, pins, x, y in raw_instances]
    return out


# --------------------------------------------------------------------------------------------
# Which cells are ties
# --------------------------------------------------------------------------------------------
_CONST = re.compile(r'^\(?\s*([01])\s*\)?$')


def constant(function: str) -> str | None:
    """'1' or '0' when a Liberty function is a constant, else None."""
    m = _CONST.match(function.strip())
    return m.group(1) if m else None


@lru_cache(maxsize=4)
def _liberty(lib_path: str) -> tuple[dict[str, dict[str, str]], dict[str, dict[str, str]]]:
    """({cell: {pin: "1" | "0"}} for outputs with a constant function, {cell: {pg_pin: pg_type}})."""
    text = Path(lib_path).read_text(errors="replace")
    token = re.compile(r'^\s*(cell|pin|pg_pin)\s*\(\s*"?([^")\s]+)"?\s*\)'
                       r'|^\s*(function|pg_type)\s*:\s*"?([^";]*)"?\s*;', re.M)
    ties: dict[str, dict[str, str]] = {}
    supplies: dict[str, dict[str, str]] = {}
    cell = pin = group = None
    for m in token.finditer(text):
        if m.group(1) == "cell":
            cell, pin, group = m.group(2), None, None
            supplies.setdefault(cell, {})
        elif m.group(1):
            pin, group = m.group(2), m.group(1)
        elif cell and pin and m.group(3) == "function" and group == "pin":
            value = constant(m.group(4))
            if value is not None:
                ties.setdefault(cell, {})[pin] = value
        elif cell and pin and m.group(3) == "pg_type" and group == "pg_pin":
            supplies.setdefault(cell, {})[pin] = m.group(4).strip()
    return ties, supplies


def liberty_ties(lib_path: str) -> dict[str, dict[str, str]]:
    """Cells of a Liberty file with a constant output: {cell: {pin: "1" | "0"}}."""
    return _liberty(lib_path)[0]


def liberty_supplies(lib_path: str) -> dict[str, dict[str, str]]:
    """Supply pins of each cell of a Liberty file: {cell: {pg_pin: pg_type}} (every cell, {} without any)."""
    return _liberty(lib_path)[1]


def kit_ties() -> dict[str, dict[str, str]]:
    return liberty_ties(str(tech.pdk_paths()["kit_lib_tt"]))


def our_ties() -> dict[str, dict[str, str]]:
    """Our tie cells from the cell registry (kind "tie"); {} when the registry is not importable."""
    try:
        import cells
    except ImportError:
        return {}
    out = {}
    for name in cells.CELLS:
        if cells.kind(name) == "tie":
            consts = {p: v for p, f in cells.function(name).items() if (v := constant(f)) is not None}
            out[name] = consts
    return out


def tie_outputs(cell: str, kit: dict[str, dict[str, str]] | None = None) -> dict[str, str]:
    """Constant outputs of `cell`: from our registry for our cells, else from the kit's Liberty (pass
    `kit` = kit_ties() to avoid reading it; without it, read when the kit is at hand)."""
    ours = our_ties()
    if cell in ours:
        return ours[cell]
    try:
        import cells
        if cell in cells.CELLS:
            return {}
    except ImportError:
        pass
    if kit is None:
        try:
            kit = kit_ties()
        except tech.NoKit:
            kit = {}
    return dict(kit.get(cell, {}))


# --------------------------------------------------------------------------------------------
# The rules, on a DeviceNetlist
# --------------------------------------------------------------------------------------------
def _where(fet: Fet) -> str:
    return f"{fet.kind}" + (f" in {fet.path}" if fet.path else "")


def check_netlist(nl: DeviceNetlist, outputs: dict[str, str] | None = None,
                  power: tuple[str, ...] = POWER, ground: tuple[str, ...] = GROUND) -> list[Finding]:
    """Rules 1 (for each constant output in `outputs`, pin -> "1"/"0") and 2 on a DeviceNetlist."""
    findings: list[Finding] = []
    power_nets = nl.nets_named(power)
    ground_nets = nl.nets_named(ground)
    rails = power_nets | ground_nets

    def rail_name(n: int) -> str:
        got = sorted(nl.names.get(n, set()) & (set(power) | set(ground)))
        return ",".join(got) or nl.label(n)

    for fet in nl.fets:
        if fet.g in rails:
            findings.append(Finding(CHECK, "gate_on_rail", nl.cell, rail_name(fet.g), "poly", fet.x, fet.y, None,
                                    f"{_where(fet)} gate wired straight to {rail_name(fet.g)}, no tie between"))

    for pin, value in sorted((outputs or {}).items()):
        x, y = nl.labels.get(pin, (0.0, 0.0))
        outs = nl.nets_labelled(pin)          # one net, unless the label stands on disjoint shapes
        if not outs:
            findings.append(Finding(CHECK, "tie_output_unlabelled", nl.cell, pin, "", x, y, None,
                                    f"constant output {pin} = {value}: no label names it in the layout"))
            continue
        want_kind, want_rail, rail_word = ("pfet", power_nets, "VPWR") if value == "1" else ("nfet", ground_nets, "VGND")
        if outs & rails:
            findings.append(Finding(CHECK, "tie_output_on_rail", nl.cell, pin, "", x, y, None,
                                    f"tie output {pin} = {value} is one net with "
                                    f"{rail_name(min(outs & rails))}"))
            continue
        for fet in nl.fets:
            if fet.g in outs:
                findings.append(Finding(CHECK, "tie_output_on_gate", nl.cell, pin, "poly", fet.x, fet.y, None,
                                        f"tie output {pin} = {value} drives the gate of a {_where(fet)}"))
        drivers = [f for f in nl.fets if f.kind == want_kind
                   and ((f.d in outs and f.s in want_rail) or (f.s in outs and f.d in want_rail))]
        if not drivers:
            on_out = Counter(f"{f.kind} source/drain" for f in nl.fets if f.d in outs or f.s in outs)
            seen = ", ".join(f"{n} {k}" for k, n in sorted(on_out.items())) or "no FET terminal"
            findings.append(Finding(CHECK, "tie_output_not_driven", nl.cell, pin, "sd", x, y, None,
                                    f"tie output {pin} = {value}: no {want_kind} between {pin} and {rail_word} "
                                    f"(on {pin}: {seen})"))
    return findings


# --------------------------------------------------------------------------------------------
# Cells, libraries, blocks
# --------------------------------------------------------------------------------------------
def _poly_only(layout: db.Layout, cell: str, pin: str, rails: tuple[str, ...]) -> bool:
    """True when `pin` and its rail are one net only through poly (extraction without poly)."""
    nl = extract(layout, cell, poly_contacts=False)
    outs = nl.nets_labelled(pin)
    return bool(outs) and not outs & nl.nets_named(rails)


def _annotate(layout: db.Layout, nl: DeviceNetlist, findings: list[Finding],
              rails: tuple[str, ...]) -> list[Finding]:
    """Say which tie_output_on_rail findings join output and rail through poly alone."""
    out = []
    for f in findings:
        if f.kind == "tie_output_on_rail" and _poly_only(layout, nl.cell, f.node, rails):
            fets = f"{len(nl.fets)} FETs" if nl.fets else "no FET"
            f = Finding(f.check, f.kind, f.cell, f.node, "poly", f.x, f.y, f.count,
                        f.detail + f" through poly only ({fets} in the cell): a poly resistor, whose "
                        "marker layer is not in tech.LAYERS, reads as a short")
        out.append(f)
    return out


def check(layout: db.Layout, cell: str, outputs: dict[str, str] | None = None,
          power: tuple[str, ...] = POWER, ground: tuple[str, ...] = GROUND,
          kit: dict[str, dict[str, str]] | None = None) -> list[Finding]:
    """Tie topology of one cell of `layout` (its hierarchy flattened into one netlist).

    outputs: its constant outputs {pin: "1"/"0"}; None looks the cell up (tie_outputs())."""
    if outputs is None:
        outputs = tie_outputs(cell, kit)
    nl = extract(layout, cell)
    return _annotate(layout, nl, check_netlist(nl, outputs, power, ground), power + ground)


def check_nets(layout: db.Layout, nets: layout_nets.CellNets, outputs: dict[str, str] | None = None,
               kit: dict[str, dict[str, str]] | None = None,
               supplies: dict[str, str] | None = None) -> tuple[list[Finding], int, list[tuple[str, int]]]:
    """check() on the shared extraction of one cell; returns (findings, FETs, gates on other supply
    pins). `layout` is only read again for a tie output on its rail (is the join through poly alone?).
    supplies: the cell's supply pins from a Liberty {pin: "primary_power" ...}; gates on a supply pin
    that is not a rail by the rules (KAPWR ...) are counted, not judged."""
    if outputs is None:
        outputs = tie_outputs(nets.cell, kit)
    nl = device_netlist(nets)
    other = []
    extra = {p for p, t in (supplies or {}).items() if t.endswith(("power", "ground"))} - set(POWER + GROUND)
    for pin in sorted(extra):
        n = sum(1 for f in nl.fets if f.g in nl.nets_named((pin,)))
        if n:
            other.append((pin, n))
    return _annotate(layout, nl, check_netlist(nl, outputs), POWER + GROUND), len(nl.fets), other


def check_layout(layout: db.Layout, cells: list[str] | None = None,
                 kit: dict[str, dict[str, str]] | None = None,
                 outputs: dict[str, dict[str, str]] | None = None) -> tuple[int, list[Finding]]:
    """Run over `cells` (default: every cell with areaid.sc, else every top cell).
    outputs: {cell: {pin: "1"/"0"}} for cells the registry and
    the kit's Liberty do not know (hand-written cases); else tie_outputs() per cell.

    Returns (number of cells checked, findings)."""
    names = cells if cells is not None else layout_nets.standard_cells(layout)
    findings: list[Finding] = []
    for name in names:
        nl = extract(layout, name)
        got = (outputs or {}).get(name)
        if got is None:
            got = tie_outputs(name, kit)
        findings += _annotate(layout, nl, check_netlist(nl, got), POWER + GROUND)
    return len(names), findings


@dataclass
class BlockResult:
    top: str
    fets: int
    nets: int
    instances: int
    power_nets: int
    ground_nets: int
    findings: list[Finding]


def check_block(layout: db.Layout, top: str | None = None, power: tuple[str, ...] = POWER,
                ground: tuple[str, ...] = GROUND, kit: dict[str, dict[str, str]] | None = None) -> BlockResult:
    """Rule 2 over a whole (routed) block: hierarchical extraction of `top` (default: the layout's
    only top cell); the rails are the nets named VPWR/VGND at any level. Each instance of a tie
    cell (ours or the kit's) whose constant output lands on a rail is tie_output_on_rail."""
    top = layout_nets.top_cell(layout, top).name
    nl = extract(layout, top)
    findings = check_netlist(nl, None, power, ground)
    rails = nl.nets_named(power + ground)
    ties: dict[str, dict[str, str]] = {}
    for path, cell, pins, x, y in nl.instances:
        if cell not in ties:
            ties[cell] = tie_outputs(cell, kit)
        for pin, value in ties[cell].items():
            n = pins.get(pin)
            if n is not None and n in rails:
                rail = ",".join(sorted(nl.names[n] & set(power + ground)))
                findings.append(Finding(CHECK, "tie_output_on_rail", top, pin, "", x, y, None,
                                        f"instance {path} ({cell}): tie output {pin} = {value} is on {rail}"))
    return BlockResult(top, len(nl.fets), len(nl.names), len(nl.instances), len(nl.nets_named(power)),
                       len(nl.nets_named(ground)), findings)


def kit_ties_if_any() -> dict[str, dict[str, str]]:
    """kit_ties(), or {} without the kit."""
    try:
        return kit_ties()
    except tech.NoKit:
        return {}


# --------------------------------------------------------------------------------------------
# Kit report
# --------------------------------------------------------------------------------------------
# For each kind: is the kit's layout at fault, or does the check lack a rule? (kit report text)
KIT_VERDICT = {
    "gate_on_rail": "Decap cells (decap_*, ef decap_*, lpflow_decapkapwr_*): the kit's layout is at fault "
                    "by this rule, on purpose: its MOS capacitors have their gates wired straight to "
                    "the opposite rail (our decap_4 is cross-coupled instead). macro_sparecell: the "
                    "check lacks a rule: the spare gates hang on conb_1's LO, which reaches VGND "
                    "through a poly resistor the check reads as a short.",
    "tie_output_on_rail": "The check lacks a rule: conb_1 drives HI and LO through poly resistors "
                          "(res_generic_po) whose marker layer is not in tech.LAYERS, so poly reads as "
                          "a short from the output to its rail (macro_sparecell inherits it from its "
                          "conb_1). There is no FET between, by the kit's design.",
    "tie_output_on_gate": "A tie output that drives a gate inside its own cell.",
    "tie_output_not_driven": "A tie output with no FET between it and its rail.",
    "tie_output_unlabelled": "A constant output the layout does not label.",
}
