"""Independent verification of the committed Liberty (lib/kontakt_sc__<corner>.lib).

A second bench that shares nothing with the characterizer (signoff/characterize.py, its benches
signoff/ngspice/*_bench.sp and the Liberty reader/writer signoff/liberty.py) but the Magic R+C
extracted netlist (signoff.magic.extract_rc) and the kit's model library (tech.pdk_paths()["models"],
the corner's process section, temperature and supply from tech.CORNERS):

- the Liberty is read with the PyPI package liberty-parser, not with our own reader;
- stimulus: PWL sources on one copy of the cell (own supplies, own load); every arc at every checked
  table point its own transient, one after the other in ONE ngspice session per cell and corner;
  DC leakage and the truth table: every input vector its own operating point of one copy, one after
  the other in ONE ngspice session per cell and corner (our cells and what they are compared with:
  the kit's cell of the same function, or the kit cells of a KIT_COMPOSITION wired into one circuit);
- measurement: ngspice `meas` commands inside the decks, run in their .control block (no Python
  post-processing of waveforms); Python only multiplies by Vdd and subtracts 1/2 C Vdd^2;
- timing_sense and function come from the simulated truth table (input vectors), never from the
  Liberty; which input slew and load a table point stands for comes from the Liberty's index and its
  template's variable_1/variable_2, and the Liberty figure at a simulated point is read by bilinear
  interpolation in the (possibly damaged) table, as a timing tool would read it.

Definitions reproduced (Liberty units ns, pF, pJ, nW):
- delay 50 % input to 50 % output; transition 20-80 % of the output, as measured; the input is a linear
  ramp whose 20-80 % time is the table's input slew (0-100 % lasts slew / 0.6);
- internal energy of an output edge: energy drawn from the primary power pin from the start of the
  input edge until the next input edge (the output has settled), minus 1/2 C_load Vdd^2;
- pin capacitance: charge delivered by the input source during its own ramp / Vdd at table point
  [3][3] (rise: the input rising; fall: falling); `capacitance` is the mean of the two;
- leakage: power delivered by every source (supplies, bias pins, inputs) at DC, per input vector, on
  the DC form of the extracted netlist (dc_form: parasitic resistors shorted, capacitors open), read
  at the least gmin of the ladder LEAK_CONTINUATION + LEAK_OPTIONS (ngspice's default gmin of 1e-12 S
  per node would be measured instead of the devices) whose operating point is a Newton solution
  agreeing within LEAK_GMIN_AGREE with the one at the next larger gmin; a vector without such a pair
  is `not resolved` and every figure using it fails; a `when` state is the mean over the vectors
  that satisfy it, cell_leakage_power the mean over all vectors (equally likely);
- well taps (LEF class CORE WELLTAP): Magic extracts no device in a tap, so the n-well/substrate
  junction is added from the layout's merged nwell area and perimeter (um2, um) as the kit's nwell
  junction model of the combined library (JUNCTION_MODEL), anode on the substrate tie (VGND), cathode
  on the n-well tie (VPWR); the kit's tap gets its own junction from its own layout the same way.

CLI: `python3 -m signoff.verify report reports/` writes reports/independent_verification.md.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import klayout.db as db
from liberty.parser import parse_liberty

import cells
from kontaktlint import tech
from kontaktlint.tech import Corner
from signoff.magic import extract_rc

REPO = Path(__file__).resolve().parent.parent
SPICEINIT = Path(__file__).resolve().parent / "ngspice" / ".spiceinit"
REPORT_NAME = "independent_verification.md"


POINTS = ((0, 0), (0, 6), (6, 0), (6, 6), (3, 3))   # table points checked, [index_1][index_2]
MID = (3, 3)                                          # pin capacitance and internal power
TIMING_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")
CAP_KINDS = ("capacitance", "rise_capacitance", "fall_capacitance")

TOL_TIME_REL, TOL_TIME_ABS = 0.02, 0.001     # 2 % or 1 ps (ns), whichever larger
TOL_CAP = 0.05
TOL_POWER = 0.05
TOL_LEAK = 0.10
# A published leakage of 0 (a cell whose DC current is below what a bench resolves: the decaps) must
# simulate below LEAK_ZERO_NW here: 1 fW, ~0.6 fA at 1.8 V (the logic cells and ties leak pW; a
# tap's figure is its n-well junction, an element of its own, compared at TOL_LEAK however small).
LEAK_ZERO_NW = 1e-6

# DC leakage deck: gmin and abstol far below the devices' currents (fA..pA), reltol tight so the
# smaller supply currents are converged too.
LEAK_OPTIONS = {"gmin": 1e-30, "abstol": 1e-30, "reltol": 1e-6}
# Transient deck: ngspice's time step control with a tighter reltol; the largest step of a table
# point's transient is a TRAN_STEPS_PER_RAMP-th of the fastest checked input ramp of the cell plus
# TRAN_STEP_OHMS times the point's load (an output edge into C lasts no less than ~1 kOhm * C: the
# settling into a large load needs no sub-ps steps). The same decks with TRAN_STEPS_PER_RAMP doubled
# and TRAN_RELTOL halved change no figure by more than 0.1 % or 0.1 ps
# (tests/test_65_independent.py::test_bench_is_converged); on the kit's a221oi_1 (R+C, tt, 15 table
# points) the figures stay within 0.012 % or 0.012 ps of the same points run at a 0.42 ps step throughout.
TRAN_RELTOL = 1e-4
TRAN_STEPS_PER_RAMP = 20
TRAN_STEP_OHMS = 1e3

SLEW_LO, SLEW_HI, DELAY_TH = 0.2, 0.8, 0.5

# nwell junction of a well tap: the combined library's n-well diode (its parameters are those of
# the kit's sky130_fd_pr__model__parasitic__diode_ps2nw in libs.tech/ngspice/parasitics).
JUNCTION_MODEL = "sky130_fd_pr__model__parasitic__diode_pd2nw"
NWELL = (64, 20)

POWER_NAMES = ("VPWR", "VPB")        # kit cells: supply and bias pins by the kit's naming
GROUND_NAMES = ("VGND", "VNB")


class VerifyError(RuntimeError):
    """A bench failed, a measurement is missing or an output did not settle."""


# ---------------------------------------------------------------------------------------------
# Liberty, read with liberty-parser
# ---------------------------------------------------------------------------------------------
def read_liberty(source: Path | str):
    """liberty-parser Group of a Liberty file (Path) or text (str)."""
    text = source.read_text() if isinstance(source, Path) else source
    return parse_liberty(text)


def kit_liberty_path(corner: Corner) -> Path:
    return tech.pdk_paths()["kit_ref"] / "lib" / f"{tech.KIT_LIBRARY}__{corner.name}.lib"


def kit_cell_group(corner: Corner, cell: str):
    """The kit Liberty's cell group (liberty-parser), or None if the kit's Liberty has no such cell.
    Only the cell's block is parsed (the whole kit Liberty takes ~7 s)."""
    text = kit_liberty_path(corner).read_text()
    m = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text, re.M)
    if not m:
        return None
    depth, i = 0, m.end() - 1
    while True:
        ch = text[i]
        depth += (ch == "{") - (ch == "}")
        i += 1
        if depth == 0:
            break
    unit = re.search(r'leakage_power_unit\s*:\s*"([^"]+)"', text).group(1)
    if unit != "1nW":
        raise VerifyError(f"{kit_liberty_path(corner)}: leakage_power_unit {unit}, expected 1nW")
    return parse_liberty('library ("kit") {\n' + text[m.start():i] + "\n}\n").get_group("cell", cell)


def _name(value) -> str:
    return str(value).strip().strip('"')


def _floats(attr_value) -> list[float]:
    items = attr_value if isinstance(attr_value, list) else [attr_value]
    out: list[float] = []
    for item in items:
        out += [float(v) for v in str(item).strip().strip('"').replace("\\", "").split(",") if v.strip()]
    return out


def _attrs(group, name: str) -> list:
    return [a.value for a in group.attributes if a.name == name]


def _groups(group, kind: str, arg: str | None = None) -> list:
    return [g for g in group.groups if g.group_name == kind
            and (arg is None or (g.args and _name(g.args[0]) == arg))]


@dataclass
class Table:
    slews: list[float]       # ns, the axis the template names input_net_transition
    loads: list[float]       # pF
    values: list[list[float]]   # values[slew i][load j]

    def at(self, slew: float, load: float) -> float:
        """Bilinear interpolation (linear extrapolation outside), exact at the grid points."""
        def seg(axis, x):
            k = 0
            while k < len(axis) - 2 and x > axis[k + 1]:
                k += 1
            span = axis[k + 1] - axis[k]
            return k, (x - axis[k]) / span if span else 0.0
        i, u = seg(self.slews, slew)
        j, v = seg(self.loads, load)
        q = self.values
        return ((1 - u) * (1 - v) * q[i][j] + u * (1 - v) * q[i + 1][j]
                + (1 - u) * v * q[i][j + 1] + u * v * q[i + 1][j + 1])


def _table(lib, group) -> Table:
    """A 2-D table; which index is the slew and which the load comes from its template."""
    template = _name(group.args[0]) if group.args else ""
    tmpl = None
    for kind in ("lu_table_template", "power_lut_template"):
        found = _groups(lib, kind, template)
        if found:
            tmpl = found[0]
    if tmpl is None:
        raise VerifyError(f"{group.group_name}: template {template!r} not in the library")
    var = {1: _name(_attrs(tmpl, "variable_1")[0]), 2: _name(_attrs(tmpl, "variable_2")[0])}
    index = {}
    for k in (1, 2):
        own = _attrs(group, f"index_{k}") or _attrs(tmpl, f"index_{k}")
        index[k] = _floats(own[0])
    values = _floats(_attrs(group, "values")[0])
    n1, n2 = len(index[1]), len(index[2])
    if len(values) != n1 * n2:
        raise VerifyError(f"{group.group_name}: {len(values)} values for a {n1}x{n2} table")
    grid = [values[i * n2:(i + 1) * n2] for i in range(n1)]
    slew_vars = ("input_net_transition", "input_transition_time")
    load_var = "total_output_net_capacitance"
    if var[1] in slew_vars and var[2] == load_var:
        return Table(index[1], index[2], grid)
    if var[2] in slew_vars and var[1] == load_var:
        return Table(index[2], index[1], [list(col) for col in zip(*grid)])
    raise VerifyError(f"template {template}: variables {var[1]}, {var[2]}")


# ---------------------------------------------------------------------------------------------
# Boolean functions (Liberty syntax), evaluated on input vectors
# ---------------------------------------------------------------------------------------------
def eval_function(expr: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty function/when string: ! and postfix ' (not), & * and juxtaposition (and),
    + | (or), ^ (xor), parentheses, 0/1."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*+|^()]", expr.strip().strip('"'))
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def primary():
        tok = take()
        if tok == "!":
            val = 1 - primary()
        elif tok == "(":
            val = orx()
            if take() != ")":
                raise VerifyError(f"unbalanced {expr!r}")
        elif tok in ("0", "1"):
            val = int(tok)
        elif tok in values:
            val = values[tok]
        else:
            raise VerifyError(f"{expr!r}: unknown name {tok!r}")
        while peek() == "'":
            take()
            val = 1 - val
        return val

    def andx():
        val = primary()
        while peek() is not None and peek() not in ("+", "|", "^", ")"):
            if peek() in ("&", "*"):
                take()
            val &= primary()
        return val

    def xorx():
        val = andx()
        while peek() == "^":
            take()
            val ^= andx()
        return val

    def orx():
        val = xorx()
        while peek() in ("+", "|"):
            take()
            val |= xorx()
        return val

    result = orx()
    if pos != len(tokens):
        raise VerifyError(f"cannot parse {expr!r}")
    return result


# ---------------------------------------------------------------------------------------------
# Netlists: our cells and the kit's, extracted by Magic (R+C)
# ---------------------------------------------------------------------------------------------
def subckt_pins(netlist: Path, cell: str) -> list[str]:
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise VerifyError(f"{netlist}: no .subckt {cell}")


def kit_schematic(kit_cell: str, path: Path) -> Path:
    """The kit cell's subckt from the kit's spice, device sizes in um: its port order for readspice."""
    text = re.sub(r"\n\+", " ", tech.pdk_paths()["kit_spice"].read_text())
    m = re.search(r"^\.subckt %s .*?^\.ends" % re.escape(kit_cell), text, re.M | re.S | re.I)
    if not m:
        raise VerifyError(f"{kit_cell} not in the kit's spice")

    def um(match):
        return f"{match.group(1)}={float(match.group(2)) * 1e-6:g}"
    body = re.sub(r"\b([wl])=([0-9.e+-]+)u\b", um, m.group(0))
    path.write_text(f"* {kit_cell}, from the kit's spice (sizes in um)\n{body}\n")
    return path


def nwell_geometry(gds: Path, cell: str) -> tuple[float, float]:
    """Merged nwell area (um2) and perimeter (um) of cell in gds."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    region = db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged()
    return region.area() * layout.dbu ** 2, region.perimeter() * layout.dbu


def dc_form(netlist: Path) -> Path:
    """The DC form of an R+C extracted netlist, beside it (<name>.dc.spice): the parasitic resistors
    taken as shorts (the nodes each joins are one node, named by the port among them if any; a
    resistor that would join two ports is kept) and the capacitors left out (open at DC). At DC the
    resistors carry the leakage (pA) across at most a few kOhm: nV, nothing a leakage figure shows;
    but with them the supply currents carry the rounding of 0.04 Ohm (25 S) x Vdd: nand2_1 at ff,
    inputs low, R+C: VPWR delivers 1.1e-14 A while 2e-16 A returns (KCL off by 1e-14 A); DC form:
    both 2e-16 A. And our a2o21oi_1's R+C (186 R) found no Newton solution at gmin 1e-18 at tt."""
    netlist = Path(netlist)
    lines = re.sub(r"\n\+", " ", netlist.read_text()).splitlines()
    out, parent, ports = [], {}, set()

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports |= {w for w in words[2:] if "=" not in w}
    kept = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Rr":
            a, b = find(words[1]), find(words[2])
            if a == b:
                continue
            port_a = any(find(q) == a for q in ports)
            port_b = any(find(q) == b for q in ports)
            if port_a and port_b:
                kept.append(words)
                continue
            if port_b:
                a, b = b, a
            parent[b] = a
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*Cc" or words[0][0] in "Rr":
            continue
        if words[0][0] in "Xx":
            k = next((i for i, w in enumerate(words) if "=" in w), len(words))
            out.append(" ".join([words[0]] + [find(n) for n in words[1:k - 1]] + words[k - 1:]))
        elif words[0].startswith("."):
            if words[0].lower() == ".ends":
                out += [f"{w[0]} {find(w[1])} {find(w[2])} {w[3]}" for w in kept]
            out.append(line)
        else:
            raise VerifyError(f"{netlist}: no DC form for the element {words[0]}")
    path = netlist.with_name(netlist.name.replace(".spice", "") + ".dc.spice")
    path.write_text(f"* DC form of {netlist.name} (signoff/verify.py dc_form: resistors shorted, "
                    "capacitors open)\n" + "\n".join(out) + "\n")
    return path


@dataclass
class Dut:
    """One cell on the bench: extracted netlist, port roles, optional n-well junction."""
    cell: str
    netlist: Path
    ports: list[str]
    inputs: list[str]
    outputs: list[str]
    supplies: dict[str, str]          # port -> "power" | "ground"
    primary_power: str
    junction: tuple[str, str, float, float] | None = None   # (anode, cathode, area, perimeter)
    subckt: str = ""                  # the subckt the bench instantiates, if not named `cell`
    dc_netlist: Path | None = None    # the DC form of the netlist (dc_form): the DC deck's
    parts: list[str] = field(default_factory=list)   # a kit composition: its kit cells

    @property
    def instance_of(self) -> str:
        return self.subckt or self.cell


def _roles(cell: str, ports: list[str], pins: dict[str, tuple[str, str]]) -> Dut:
    inputs = [p for p in ports if pins[p][1] == "signal" and pins[p][0] == "input"]
    outputs = [p for p in ports if pins[p][1] == "signal" and pins[p][0] == "output"]
    supplies = {p: pins[p][1] for p in ports if pins[p][1] in ("power", "ground")}
    power = [p for p in supplies if supplies[p] == "power"]
    primary = "VPWR" if "VPWR" in power else power[0]
    return Dut(cell, Path(), ports, inputs, outputs, supplies, primary)


def is_well_tap(cell: str) -> bool:
    if cell in cells.CELLS:
        return "WELLTAP" in cells.lef_class(cell)
    ours = [c for c in cells.CELLS if cells.kit_equivalent(c) == cell]
    return bool(ours) and all(is_well_tap(c) for c in ours)


def prepare_ours(cell: str, gds_dir: Path, run: Path) -> Dut:
    gds = Path(gds_dir) / f"{cell}.gds"
    netlist = extract_rc(gds, cell, cells.view(cell, "spice"), run)
    ports = subckt_pins(netlist, cell)
    dut = _roles(cell, ports, cells.pins(cell))
    dut.netlist, dut.dc_netlist = netlist, dc_form(netlist)
    if is_well_tap(cell):
        dut.junction = ("VGND", "VPWR") + nwell_geometry(gds, cell)
    return dut


def prepare_kit(kit_cell: str, run: Path) -> Dut:
    """Cut kit_cell out of the kit GDS into run/, extract it (R+C) with the kit's port order."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.read(str(tech.pdk_paths()["kit_gds"]))
    opts = db.SaveLayoutOptions()
    opts.add_cell(layout.cell(kit_cell).cell_index())
    gds = run / f"{kit_cell}.gds"
    layout.write(str(gds), opts)
    schematic = kit_schematic(kit_cell, run / f"{kit_cell}.sch.spice")
    netlist = extract_rc(gds, kit_cell, schematic, run / "extract")
    ports = subckt_pins(netlist, kit_cell)
    kit_lib = kit_cell_group(tech.CORNERS[0], kit_cell)
    pins = {}
    for p in ports:
        if p in POWER_NAMES:
            pins[p] = ("inout", "power")
        elif p in GROUND_NAMES:
            pins[p] = ("inout", "ground")
        else:
            found = _groups(kit_lib, "pin", p) if kit_lib is not None else []
            if not found:
                raise VerifyError(f"{kit_cell}: port {p} is neither a supply nor a Liberty pin")
            pins[p] = (_name(_attrs(found[0], "direction")[0]), "signal")
    dut = _roles(kit_cell, ports, pins)
    dut.netlist, dut.dc_netlist = netlist, dc_form(netlist)
    if is_well_tap(kit_cell):
        dut.junction = ("VGND", "VPWR") + nwell_geometry(gds, kit_cell)
    return dut


# ---------------------------------------------------------------------------------------------
# The kit's side of a comparison: the kit cell of the same function, or a composition of kit cells
# ---------------------------------------------------------------------------------------------
def kit_bench_name(cell: str) -> str:
    """What our cell is compared with on the bench: its KIT_EQUIVALENT, or the kit cells of its
    KIT_COMPOSITION joined by '+' (one circuit on the bench, e.g. 'sky130_fd_sc_hd__o21a_1+...')."""
    return "+".join(kit for kit, _ in cells.kit_composition(cell))


def _composition(name: str) -> tuple[str, list[tuple[str, dict[str, str]]]] | None:
    """(our cell, its KIT_COMPOSITION) for a composition's bench name; None for a single kit cell."""
    for cell in cells.CELLS:
        if cells.kit_equivalent(cell) is None and kit_bench_name(cell) == name:
            return cell, cells.kit_composition(cell)
    return None


def prepare_composition(cell: str, parts: dict[str, Dut], run: Path) -> Dut:
    """Our cell's KIT_COMPOSITION as one circuit: a subckt with our cell's ports (its PINS order)
    instantiating every kit cell (each cut from the kit GDS and extracted by prepare_kit) wired as
    declared; a net that is none of our pins is internal to the subckt."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    composition = cells.kit_composition(cell)
    name = kit_bench_name(cell)
    pins = cells.pins(cell)
    ports = list(pins)
    subckt = f"kit_composition__{cell}"
    lower = {p.lower(): p for p in ports}
    body, includes, used = [], [], set()
    for n, (kit, wiring) in enumerate(composition):
        part = parts[kit]
        if set(wiring) != set(part.ports):
            raise VerifyError(f"{cell}: KIT_COMPOSITION wires {sorted(wiring)} of {kit}, its ports are "
                              f"{sorted(part.ports)}")
        nets = []
        for port in part.ports:
            net = wiring[port]
            if net.lower() in lower and lower[net.lower()] != net:
                raise VerifyError(f"{cell}: composition net {net!r} differs from pin {lower[net.lower()]!r} "
                                  "only in case (SPICE names are not case-sensitive)")
            used.add(net)
            nets.append(net if net in pins else f"int_{net}")
        body.append(f"x{n} {' '.join(nets)} {part.instance_of}")
        includes.append(part)
    unwired = [p for p in ports if p not in used]
    if unwired:
        raise VerifyError(f"{cell}: KIT_COMPOSITION leaves {unwired} unconnected")
    written = {}
    for form, suffix in (("netlist", ".spice"), ("dc_netlist", ".dc.spice")):
        written[form] = run / f"{subckt}{suffix}"
        written[form].write_text("\n".join(
            [f"* {name}: the kit cells composing {cell}, wired as its KIT_COMPOSITION (signoff/verify.py)"]
            + [f'.include "{getattr(part, form)}"' for part in includes]
            + [f".subckt {subckt} {' '.join(ports)}", *body, f".ends {subckt}", ""]))
    dut = _roles(name, ports, pins)
    dut.netlist, dut.dc_netlist = written["netlist"], written["dc_netlist"]
    dut.subckt, dut.parts = subckt, [kit for kit, _ in composition]
    return dut


def lef_area(lef: Path, macro: str) -> float:
    """SIZE w BY h of a LEF macro, um2."""
    text = Path(lef).read_text()
    m = re.search(r"^\s*MACRO\s+%s\s*$(.*?)^\s*END\s+%s\s*$" % (re.escape(macro), re.escape(macro)),
                  text, re.M | re.S)
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(1), re.M) if m else None
    if not size:
        raise VerifyError(f"{lef}: no SIZE of MACRO {macro}")
    return float(size.group(1)) * float(size.group(2))


def bench_area(name: str) -> float:
    """Area (um2, LEF SIZE) of one of our cells, a kit cell, or a composition (the sum of its kit
    cells' areas)."""
    if name in cells.CELLS:
        return lef_area(cells.view(name, "lef"), name)
    comp = _composition(name)
    kits = [kit for kit, _ in comp[1]] if comp else [name]
    return sum(lef_area(tech.pdk_paths()["kit_lef"], kit) for kit in kits)


# ---------------------------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------------------------
MEAS_RE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.M)


def run_deck(deck: str, run: Path, name: str) -> tuple[dict[str, float], float]:
    """Run run/name.sp in batch mode (one ngspice session); the .meas results, seconds."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT.read_text())
    (run / f"{name}.sp").write_text(deck)
    env = dict(os.environ, TMPDIR="/tmp", OMP_NUM_THREADS="1")
    start = time.monotonic()
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    seconds = time.monotonic() - start
    log = proc.stdout + proc.stderr
    (run / f"{name}.log").write_text(log)
    # ngspice tries dynamic gmin stepping, then true gmin stepping, then source stepping, then a
    # transient op: a gmin stepping that fails before another method completes is no failure, but a
    # failed source stepping or a transient op is (the transient op can settle off the DC point).
    bad = [l for l in log.splitlines() if re.search(r"\berror\b|failed|transient op", l, re.I)
           and not re.search(r"(dynamic|true) gmin stepping failed", l, re.I)]
    if proc.returncode != 0 or bad:
        raise VerifyError(f"ngspice {run / name}.sp (exit {proc.returncode}):\n" + "\n".join(bad[-20:]))
    return {k: float(v) for k, v in MEAS_RE.findall(proc.stdout)}, seconds


def run_deck_log(deck: str, run: Path, name: str) -> tuple[str, float]:
    """Run run/name.sp in batch mode (one ngspice session) with its output and messages written in
    order to run/name.log (-o); the log, seconds. The deck echoes `OP end` last: a run that does
    not get there fails; errors and last resorts on the way are the caller's to judge."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT.read_text())
    (run / f"{name}.sp").write_text(deck)
    log_path = run / f"{name}.log"
    log_path.unlink(missing_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", OMP_NUM_THREADS="1")
    start = time.monotonic()
    proc = subprocess.run(["ngspice", "-b", "-o", log_path.name, f"{name}.sp"], cwd=run, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    seconds = time.monotonic() - start
    log = (log_path.read_text(errors="replace") if log_path.exists() else "") + proc.stdout + proc.stderr
    if proc.returncode != 0 or "OP end" not in log:
        raise VerifyError(f"ngspice {run / name}.sp (exit {proc.returncode}) did not run to its end:\n"
                          + "\n".join(log.splitlines()[-20:]))
    return log, seconds


def _header(title: str, corner: Corner, duts: list[Dut], dc: bool = False) -> list[str]:
    """Title, models, the duts' netlists (dc: their DC form), temperature."""
    lines = [f"* {title} (signoff/verify.py)",
             f'.lib "{tech.pdk_paths()["models"]}" {corner.process}']
    lines += [f'.include "{(d.dc_netlist or d.netlist) if dc else d.netlist}"' for d in duts]
    lines.append(f".temp {corner.temp_c:g}")
    return lines


def _copy(dut: Dut, tag: str, vdd: float, levels: dict[str, str]) -> tuple[list[str], dict[str, str]]:
    """Lines instantiating one copy of dut with its own supply sources; node of each port.
    levels: input port -> source spec (e.g. 'DC 1.8' or 'PWL(...)')."""
    nodes = {p: f"{p.lower()}_{tag}" for p in dut.ports}
    lines = []
    for p, use in dut.supplies.items():
        lines.append(f"v{tag}_{p.lower()} {nodes[p]} 0 DC {vdd if use == 'power' else 0}")
    for p in dut.inputs:
        lines.append(f"v{tag}_{p.lower()} {nodes[p]} 0 {levels[p]}")
    lines.append(f"x{tag} {' '.join(nodes[p] for p in dut.ports)} {dut.instance_of}")
    if dut.junction:
        anode, cathode, area, perim = dut.junction
        lines.append(f"xj{tag} {nodes[anode]} {nodes[cathode]} {JUNCTION_MODEL} "
                     f"area={area:.6g} perim={perim:.6g}")
    return lines, nodes


def vectors(dut: Dut) -> list[dict[str, int]]:
    return [dict(zip(dut.inputs, bits)) for bits in product((0, 1), repeat=len(dut.inputs))]


# ---------------------------------------------------------------------------------------------
# DC deck: truth table and leakage of one cell (ours or the kit's) at one corner
# ---------------------------------------------------------------------------------------------
# Every input vector gets operating points of its own on ONE copy of the cell, one after the other in
# one ngspice session (the models load once): the inputs are altered, then an operating point is
# solved at every gmin (= abstol) of LEAK_CONTINUATION and at LEAK_OPTIONS, the same steps for every
# vector. (One copy per vector in one operating point, 32 copies of a 5-input cell, did not converge
# at all.) ngspice starts every `op` from its own initial guess (two identical `op` in a row took the
# same 17 Newton iterations each): the steps are no continuation of one solution but the ladder a
# vector's figures are read from (LEAK_GMIN_AGREE). A decade a step down to 1e-21 (where the stacks
# at ff find their last Newton solutions), then 1e-24 and 1e-27.
LEAK_CONTINUATION = tuple(float(f"1e-{k}") for k in list(range(12, 22)) + [24, 27])
# Newton iterations an operating point may take (ngspice's itl1, default 100) before ngspice's own
# gmin stepping: at gmin 1e-30 the R+C extracted 5-input cells need up to thousands; an op that does
# not converge costs ~itl1 x 40 (ngspice's fallbacks), so not more.
DC_ITERATIONS = 1000
# A vector's figures are read at the least gmin whose operating point is a Newton solution (not one
# of ngspice's last resorts: source stepping, transient op) and agrees within LEAK_GMIN_AGREE (or
# LEAK_AGREE_FLOOR_W) with the Newton solution at the next larger gmin of the steps: gmin no longer
# moves it. At tt and ss that is gmin 1e-30 or a few decades above. At ff (-40 C) the node between
# two off devices of a stack (nand2_1, nor2_1, the AOI, the kit's) carries aA and its junctions
# ~nothing: below gmin ~1e-19 S the Newton iteration goes to NaN there at some vectors (measured:
# `Last Node Voltages` nan), whatever abstol, reltol, iteration limit or solver (KLU).
LEAK_GMIN_AGREE = 0.02
LEAK_AGREE_FLOOR_W = 1e-16     # 0.1 fW: the resolution of this bench (a few aA at 1.8 V), 10x below LEAK_ZERO_NW
DC_TAG = "dc"
# The ladder's current tolerance stops at DC_ABSTOL_FLOOR and its reltol is DC_RELTOL, and every
# vector starts from a reset circuit (an op starts from the solution before it). With abstol = gmin
# down to 1e-30 and reltol 1e-6, three states of the AOI at ff (a stack's node between two off
# devices, aA through it) found no Newton solution below gmin 1e-15..1e-17 and stayed unresolved;
# with these every vector of every cell resolves, and the figures are 1e-4 accurate, far inside
# TOL_LEAK. (The characterizer stops its abstol at 1e-18 too; its reltol is its own.)
DC_ABSTOL_FLOOR = 1e-18
DC_RELTOL = 1e-4


def dc_steps() -> list[dict[str, float]]:
    """The options of the operating points of one vector, in order: LEAK_CONTINUATION, then
    LEAK_OPTIONS."""
    steps = [{"gmin": g, "abstol": max(g, DC_ABSTOL_FLOOR), "reltol": DC_RELTOL} for g in LEAK_CONTINUATION]
    return steps + [dict(LEAK_OPTIONS, abstol=max(LEAK_OPTIONS["abstol"], DC_ABSTOL_FLOOR), reltol=DC_RELTOL)]


def dc_deck(corner: Corner, dut: Dut) -> tuple[str, list[tuple[dict, str]]]:
    """The deck of one cell: one copy, every vector operating points of its own (.control), one at
    every step of dc_steps(), each announced by an `OP <tag>` echo (the log, read in order, tells
    which op needed a last resort); [(vector, its tag in the printed names)]."""
    vdd = corner.vdd
    lines = _header(f"DC truth table and leakage of {dut.cell} at {corner.name}", corner, [dut], dc=True)
    body, nodes = _copy(dut, DC_TAG, vdd, {p: "DC 0" for p in dut.inputs})
    lines += body
    lines.append(".control")
    vecs = []
    for m, vec in enumerate(vectors(dut)):
        vecs.append((vec, f"v{m}"))
        lines.append(f"* vector {m}: " + " ".join(f"{p}={b}" for p, b in vec.items()))
        lines.append("reset")
        lines += [f"alter v{DC_TAG}_{p.lower()} dc = {vdd * b:g}" for p, b in vec.items()]
        for k, options in enumerate(dc_steps()):
            tag = f"v{m}s{k}"
            lines += ["option " + " ".join(f"{n}={v:g}" for n, v in options.items()) + f" itl1={DC_ITERATIONS}",
                      f"echo OP {tag}", "op"]
            values = [(f"i_{tag}_{p.lower()}", f"i(v{DC_TAG}_{p.lower()})") for p in list(dut.supplies) + dut.inputs]
            values += [(f"y_{tag}_{p.lower()}", f"v({nodes[p]})") for p in dut.outputs]
            for name, expr in values:
                lines += [f"let {name} = {expr}", f"print {name}"]
            lines.append("destroy all")
    lines += ["echo OP end", ".endc", ".end", ""]
    return "\n".join(lines), vecs


@dataclass
class DcResult:
    truth: dict[str, list[tuple[dict, dict]]] = field(default_factory=dict)  # cell -> [(vec, {out: 0/1})]
    leakage: dict[str, list[tuple[dict, float]]] = field(default_factory=dict)  # cell -> [(vec, nW)]
    seconds: float = 0.0
    cell_seconds: dict[str, float] = field(default_factory=dict)   # cell -> its deck's seconds
    errors: dict[str, str] = field(default_factory=dict)         # cell -> why its deck failed
    gmin: dict[str, list[tuple[dict, float]]] = field(default_factory=dict)  # cell -> [(vec, gmin read at)]
    unresolved: dict[str, list[str]] = field(default_factory=dict)  # cell -> vectors whose leakage is None


def run_dc_each(corner: Corner, duts: list[Dut], run: Path, jobs: int = 1) -> DcResult:
    """run_dc for each dut in a deck (one ngspice session) of its own, at most `jobs` at a time,
    merged into one DcResult; a deck that fails is recorded in `errors` (the other cells go on)."""
    def one(dut):
        try:
            return run_dc(corner, dut, Path(run) / dut.cell)
        except VerifyError as exc:
            return DcResult(cell_seconds={dut.cell: 0.0}, errors={dut.cell: str(exc)})
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        parts = list(pool.map(one, duts))
    res = DcResult(seconds=sum(p.seconds for p in parts))
    for part in parts:
        res.truth.update(part.truth)
        res.leakage.update(part.leakage)
        res.cell_seconds.update(part.cell_seconds)
        res.errors.update(part.errors)
        res.gmin.update(part.gmin)
        res.unresolved.update(part.unresolved)
    return res


def run_dc(corner: Corner, dut: Dut, run: Path) -> DcResult:
    """Truth table and leakage of every vector of dut: each read at the least gmin of dc_steps()
    whose operating point is a Newton solution (no last resort of ngspice's) and agrees within
    LEAK_GMIN_AGREE with the Newton solution of the step before (gmin no longer moves it)."""
    deck, vecs = dc_deck(corner, dut)
    log, seconds = run_deck_log(deck, run, "dc")
    # which ops needed a last resort or failed: the note follows the op's `OP <tag>` echo; an error
    # or a last resort outside an op fails the deck
    resorted, current = set(), None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["OP"] and len(words) == 2:
            current = None if words[1] == "end" else words[1]
        elif re.search(r"source stepping failed|transient op started|^\s*error\b", line, re.I):
            if current is None:
                raise VerifyError(f"{run}/dc.sp: outside the operating points: {line}")
            resorted.add(current)
    meas = {k: float(v) for k, v in MEAS_RE.findall(log)}
    vdd = corner.vdd
    cell = dut.cell
    steps = dc_steps()
    res = DcResult(seconds=seconds, cell_seconds={cell: seconds})
    for vec, vtag in vecs:
        solutions = []          # (gmin, power W, {output: V}), Newton solutions only
        for k, options in enumerate(steps):
            tag = f"{vtag}s{k}"
            if tag in resorted:
                continue
            try:
                power = -sum((vdd if use == "power" else 0.0) * meas[f"i_{tag}_{p.lower()}"]
                             for p, use in dut.supplies.items())
                power -= sum(vdd * b * meas[f"i_{tag}_{p.lower()}"] for p, b in vec.items())
                levels = {p: meas[f"y_{tag}_{p.lower()}"] for p in dut.outputs}
            except KeyError as exc:
                raise VerifyError(f"{run}: measurement {exc} missing") from None
            solutions.append((options["gmin"], power, levels))
        if not solutions:
            raise VerifyError(f"{cell} {corner.name} {vec}: no Newton solution at any gmin")
        chosen = None
        for (_, p_hi, _), low in zip(solutions, solutions[1:]):
            if abs(p_hi - low[1]) <= max(LEAK_GMIN_AGREE * max(abs(p_hi), abs(low[1])), LEAK_AGREE_FLOOR_W):
                chosen = low
        # the output's logic level is the same at every gmin: the deepest Newton solution's; its
        # leakage only from an agreeing pair, else unresolved (None: every figure using it fails)
        gmin, power, levels = chosen or (solutions[-1][0], None, solutions[-1][2])
        if chosen is None:
            res.unresolved.setdefault(cell, []).append(
                f"{vec}: no Newton solution agrees with the one at the next larger gmin ("
                + ", ".join(f"gmin {g:g}: {p:.4g} W" for g, p, _ in solutions)
                + f"; last resorts at {len(steps) - len(solutions)} steps)")
        outs = {}
        for p, v in levels.items():
            if 0.1 * vdd < v < 0.9 * vdd:
                raise VerifyError(f"{cell} {vec}: output {p} at {v:.3g} V, not a logic level")
            outs[p] = int(v > 0.5 * vdd)
        res.truth.setdefault(cell, []).append((vec, outs))
        res.leakage.setdefault(cell, []).append((vec, None if power is None else power * 1e9))
        res.gmin.setdefault(cell, []).append((vec, gmin))
    return res


def arcs_from_truth(dut: Dut, truth: list[tuple[dict, dict]]) -> list[dict]:
    """Every (output, related input) on which the output depends: sense and the side vectors."""
    table = {tuple(sorted(v.items())): o for v, o in truth}
    arcs = []
    for out in dut.outputs:
        for pin in dut.inputs:
            senses, sides = set(), []
            for vec, outs in truth:
                if vec[pin]:
                    continue
                flipped = dict(vec, **{pin: 1})
                lo, hi = outs[out], table[tuple(sorted(flipped.items()))][out]
                if lo != hi:
                    senses.add("positive_unate" if hi > lo else "negative_unate")
                    sides.append({k: b for k, b in vec.items() if k != pin})
            if senses:
                arcs.append({"output": out, "related": pin,
                             "sense": senses.pop() if len(senses) == 1 else "non_unate",
                             "sides": sides})
    return arcs


# ---------------------------------------------------------------------------------------------
# Transient deck: every arc at every checked table point, each its own transient of one copy of the
# cell, one after the other in one ngspice session (the models load once)
# ---------------------------------------------------------------------------------------------
TRAN_T0 = 1e-10              # the input starts its first edge here (s)
TRAN_TAG = "t"


# Settling after an input edge before the next: TRAN_SETTLE_S + TRAN_SETTLE_S_PER_PF * load. The output
# must then sit within 0.5 % of its rail (run_tran), or the point fails. 0.3 ns + 60 ns/pF (inv_2's)
# left the 1-drive cells short: our a2o21oi_1 at 0.5 fF (tt) 10.6 mV off its rail, nand2_1 (ss)
# 8 mV; the kit cells of a composition add a stage.
TRAN_SETTLE_S = 1e-9
TRAN_SETTLE_S_PER_PF = 120e-9


def _half(ramp: float, load_pf: float) -> float:
    """Time from one input edge to the next (s): the ramp, then the settling."""
    return ramp + TRAN_SETTLE_S + TRAN_SETTLE_S_PER_PF * load_pf


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def tran_deck(corner: Corner, dut: Dut, arcs: list[dict],
              points: dict[tuple[str, str], list[tuple[float, float]]]) -> tuple[str, list[dict]]:
    """points: (output, related) -> [(slew ns, load pF)]. One copy of dut with a PWL source on every
    input and a load capacitor on every output; per arc and point (a `copy` of the result) the
    .control block sets the held inputs, the related input's two edges and the load, runs a
    transient of its own (its stop time from its own ramp and load, its largest step a
    TRAN_STEPS_PER_RAMP-th of its own ramp) and measures it with `meas`."""
    vdd = corner.vdd
    t0 = TRAN_T0
    lines = _header(f"{dut.cell} timing at {corner.name}", corner, [dut])
    body, nodes = _copy(dut, TRAN_TAG, vdd, {p: "PWL(0 0 1 0)" for p in dut.inputs})
    lines += body
    loads = {p: f"cl{TRAN_TAG}_{p.lower()}" for p in dut.outputs}
    lines += [f"{loads[p]} {nodes[p]} 0 1e-15" for p in dut.outputs]
    # KLU: the same figures as ngspice's default sparse solver (within 1e-6) in 15 % less time on the
    # AOI's R+C netlist (~200 nodes)
    lines += [f".option reltol={TRAN_RELTOL:g} klu", ".control"]
    copies = []
    fastest = min(s for pts in points.values() for s, _ in pts) * 1e-9 / (SLEW_HI - SLEW_LO)
    for a, arc in enumerate(arcs):
        side = arc["sides"][0]
        for n, (slew, load) in enumerate(points[(arc["output"], arc["related"])]):
            tag = f"a{a}p{n}"
            ramp = slew * 1e-9 / (SLEW_HI - SLEW_LO)
            half = _half(ramp, load)
            t1, t2 = t0 + half, t0 + 2 * half
            step = (fastest + TRAN_STEP_OHMS * load * 1e-12) / TRAN_STEPS_PER_RAMP
            held = " ".join(f"{p}={b}" for p, b in side.items()) or "nothing"
            lines.append(f"* {tag}: {arc['related']} -> {arc['output']}, slew {slew:g} ns, load {load:g} pF, "
                         f"held {held}")
            for p, b in side.items():
                lines.append(f"alter @v{TRAN_TAG}_{p.lower()}[pwl] = [ {_pwl([(0, vdd * b), (1, vdd * b)])} ]")
            edges = [(0, 0), (t0, 0), (t0 + ramp, vdd), (t1, vdd), (t1 + ramp, 0)]
            lines.append(f"alter @v{TRAN_TAG}_{arc['related'].lower()}[pwl] = [ {_pwl(edges)} ]")
            lines += [f"alter {c} = {load * 1e-12:.6g}" for c in loads.values()]
            lines.append(f"tran {step:.4g} {t2 + 1e-12:.6g} 0 {step:.4g}")
            y, x = nodes[arc["output"]], nodes[arc["related"]]
            src, pwr = f"v{TRAN_TAG}_{arc['related'].lower()}", f"v{TRAN_TAG}_{dut.primary_power.lower()}"
            vh, v20, v80 = vdd * DELAY_TH, vdd * SLEW_LO, vdd * SLEW_HI
            for edge, start in (("r", t0), ("f", t1)):       # input rising, then falling
                stop = start + half
                lines += [
                    f"meas tran d{edge}_{tag} trig v({x}) val={vh:.6g} td={start:.6g} cross=1 "
                    f"targ v({y}) val={vh:.6g} td={start:.6g} cross=1",
                    f"meas tran t{edge}_{tag} trig v({y}) val={v20:.6g} td={start:.6g} cross=1 "
                    f"targ v({y}) val={v80:.6g} td={start:.6g} cross=1",
                    f"meas tran e{edge}_{tag} integ i({pwr}) from={start:.6g} to={stop:.6g}",
                    f"meas tran q{edge}_{tag} integ i({src}) from={start:.6g} to={start + ramp:.6g}",
                    f"meas tran y{edge}_{tag} find v({y}) at={stop - 1e-12:.6g}",
                    f"meas tran z{edge}_{tag} find v({y}) at={start:.6g}",
                ]
            lines.append("destroy all")
            copies.append({"tag": tag, "arc": arc, "slew": slew, "load": load})
    lines += [".endc", ".end", ""]
    return "\n".join(lines), copies


def run_tran(corner: Corner, dut: Dut, arcs: list[dict], points, run: Path) -> tuple[list[dict], float]:
    """Per copy: output edge direction, delay and transition (ns), internal energy (pJ) and input
    charge / Vdd (pF) of the input-rising ('r') and input-falling ('f') half."""
    deck, copies = tran_deck(corner, dut, arcs, points)
    meas, seconds = run_deck(deck, run, "tran")
    vdd = corner.vdd
    out = []
    for c in copies:
        tag = c["tag"]
        try:
            halves = {}
            for edge in ("r", "f"):
                before, after = meas[f"z{edge}_{tag}"], meas[f"y{edge}_{tag}"]
                if not (min(before, after) < 0.005 * vdd and max(before, after) > 0.995 * vdd):
                    raise VerifyError(f"{dut.cell} {corner.name} {tag}: output did not switch and "
                                      f"settle ({before:.4g} V -> {after:.4g} V)")
                direction = "rise" if after > before else "fall"
                energy = -meas[f"e{edge}_{tag}"] * vdd                       # J from the supply
                sign = -1.0 if edge == "r" else 1.0                          # charge into the pin
                halves[edge] = {
                    "direction": direction,
                    "delay": meas[f"d{edge}_{tag}"] * 1e9,
                    "transition": abs(meas[f"t{edge}_{tag}"]) * 1e9,
                    "internal": (energy - 0.5 * c["load"] * 1e-12 * vdd ** 2) * 1e12,
                    "cap": sign * meas[f"q{edge}_{tag}"] / vdd * 1e12,
                }
        except KeyError as exc:
            raise VerifyError(f"{run}: measurement {exc} missing") from None
        out.append(dict(c, halves=halves))
    return out, seconds


# ---------------------------------------------------------------------------------------------
# One cell at one corner: simulated figures, keyed by what they are (no Liberty in them)
# ---------------------------------------------------------------------------------------------
def table_points(lib, cell: str, output: str, related: str) -> list[tuple[float, float]]:
    """(slew ns, load pF) of the checked points POINTS, from the committed Liberty's cell_rise
    table of the arc (its index and template)."""
    tables = [_table(lib, g) for t in _groups(_groups(_groups(lib, "cell", cell)[0], "pin", output)[0], "timing")
              if _name(_attrs(t, "related_pin")[0]) == related for g in _groups(t, "cell_rise")]
    if not tables:
        raise VerifyError(f"{cell}: no cell_rise table for {related} -> {output} to take the points from")
    return [(tables[0].slews[i], tables[0].loads[j]) for i, j in POINTS]


def simulate_timing(corner: Corner, dut: Dut, dc: DcResult, lib, run: Path, lib_cell: str | None = None) -> dict:
    """Arcs, senses and every timing/power/capacitance figure of dut at corner, at the table points of
    lib_cell (default dut's own cell; a kit cell takes those of our cell of the same function)."""
    arcs = arcs_from_truth(dut, dc.truth[dut.cell])
    result = {"arcs": [], "pins": {}, "seconds": 0.0}
    if not arcs:
        return result
    points = {(a["output"], a["related"]): table_points(lib, lib_cell or dut.cell, a["output"], a["related"])
              for a in arcs}
    copies, seconds = run_tran(corner, dut, arcs, points, run)
    result["seconds"] = seconds
    for arc in arcs:
        key = (arc["output"], arc["related"])
        figures = {}
        for c in copies:
            if (c["arc"]["output"], c["arc"]["related"]) != key:
                continue
            point = (c["slew"], c["load"])
            for half in c["halves"].values():
                d = half["direction"]
                figures[(f"cell_{d}", point)] = half["delay"]
                figures[(f"{d}_transition", point)] = half["transition"]
                figures[(f"{d}_power", point)] = half["internal"]
            if point == points[key][POINTS.index(MID)] and arc["related"] not in result["pins"]:
                result["pins"][arc["related"]] = {
                    "rise_capacitance": c["halves"]["r"]["cap"],
                    "fall_capacitance": c["halves"]["f"]["cap"],
                    "capacitance": 0.5 * (c["halves"]["r"]["cap"] + c["halves"]["f"]["cap"])}
        result["arcs"].append({"output": arc["output"], "related": arc["related"],
                               "sense": arc["sense"], "points": points[key], "figures": figures})
    return result


def simulate_corner(corner: Corner, duts: dict[str, Dut], lib, run: Path,
                    jobs: int = 1) -> dict[str, dict]:
    """Everything simulated at one corner: {cell: {...}} for our cells and the kit's cells."""
    dc = run_dc_each(corner, list(duts.values()), Path(run) / corner.name / "dc", jobs)
    ours = [c for c in duts if c in cells.CELLS and c not in dc.errors]
    # what each of our cells that has arcs is compared with, timed on this bench at our cell's points
    kit_points = {}
    for c in ours:
        k = kit_bench_name(c)
        if k in duts and k not in dc.errors and k not in kit_points and arcs_from_truth(duts[c], dc.truth[c]):
            kit_points[k] = c
    timed = [(c, None) for c in ours] + list(kit_points.items())

    def one(t):
        try:
            return simulate_timing(corner, duts[t[0]], dc, lib, Path(run) / corner.name / t[0], t[1])
        except VerifyError as exc:
            return {"error": str(exc)}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        timing = dict(zip([c for c, _ in timed], pool.map(one, timed)))
    out = {}
    for cell, dut in duts.items():
        leak = dc.leakage.get(cell, [])
        out[cell] = {"truth": dc.truth.get(cell, []), "leakage": leak,
                     "leakage_avg": (sum(v for _, v in leak) / len(leak)
                                     if leak and all(v is not None for _, v in leak) else math.nan),
                     "leakage_unresolved": dc.unresolved.get(cell, []),
                     "outputs": dut.outputs, "inputs": dut.inputs,
                     "junction": dut.junction, "dc_seconds": dc.seconds,
                     "dc_cell_seconds": dc.cell_seconds[cell], "leakage_gmin": dc.gmin.get(cell, []),
                     **timing.get(cell, {})}
        if cell in dc.errors:
            out[cell]["error"] = dc.errors[cell]
    return out


def prepare_all(gds_dir: Path, run: Path, cell_list=None, jobs: int = 1, kits: bool = True) -> dict[str, Dut]:
    """Extract our cells and (kits) what each is compared with (R+C) into run/extract/: its kit
    equivalent, or the kit cells of its KIT_COMPOSITION, joined into one circuit (named by
    kit_bench_name; the composing cells alone are not benched)."""
    cell_list = list(cell_list or cells.CELLS)
    kit_cells = list(dict.fromkeys(kit for c in cell_list if kits
                                   for kit, _ in cells.kit_composition(c)))   # one conb_1 for two ties
    tasks = [(c, True) for c in cell_list] + [(k, False) for k in kit_cells]
    run = Path(run) / "extract"

    def one(task):
        cell, ours = task
        return prepare_ours(cell, gds_dir, run / cell) if ours else prepare_kit(cell, run / cell)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        duts = {d.cell: d for d in pool.map(one, tasks)}
    equivalents = {cells.kit_equivalent(c) for c in cell_list}
    for cell in cell_list:
        if kits and cells.kit_equivalent(cell) is None:
            comp = prepare_composition(cell, duts, run / kit_bench_name(cell))
            duts[comp.cell] = comp
    return {name: d for name, d in duts.items() if name in cell_list or name in equivalents or d.parts}


def simulate_all(gds_dir: Path, run: Path, lib_dir: Path = REPO / "lib", corners=tech.CORNERS,
                 cell_list=None, jobs: int | None = None) -> dict[str, dict[str, dict]]:
    """{corner name: {cell: simulated}}, the simulation points from the committed Liberty."""
    jobs = min(os.cpu_count() or 1, jobs or os.cpu_count() or 1)
    duts = prepare_all(gds_dir, run, cell_list, jobs)
    libs = {k.name: read_liberty(Path(lib_dir) / f"{tech.LIBRARY}__{k.name}.lib") for k in corners}
    per_corner = max(1, jobs // len(corners))
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(corners)))) as pool:
        results = list(pool.map(lambda k: simulate_corner(k, duts, libs[k.name], run, per_corner),
                                corners))
    return {k.name: r for k, r in zip(corners, results)}


# ---------------------------------------------------------------------------------------------
# Comparison of one Liberty (committed or damaged) with the simulated figures
# ---------------------------------------------------------------------------------------------
@dataclass
class Row:
    cell: str
    corner: str
    figure: str
    point: str
    liberty: float | str | None
    simulated: float | str
    ok: bool
    tol: str = ""

    @property
    def ratio(self) -> float | None:
        if isinstance(self.liberty, (int, float)) and isinstance(self.simulated, (int, float)) \
                and self.simulated:
            return self.liberty / self.simulated
        return None


def _within(lib_value: float, sim: float, rel: float, absolute: float = 0.0) -> bool:
    return abs(lib_value - sim) <= max(rel * abs(sim), absolute)


def _leak_ok(lib_value: float, sim: float) -> bool:
    """TOL_LEAK, or for a published 0 a simulated DC power below LEAK_ZERO_NW."""
    if lib_value == 0.0:
        return abs(sim) < LEAK_ZERO_NW
    return _within(lib_value, sim, TOL_LEAK)


def _single(group, what: str, rows: list[Row], base: tuple[str, str]) -> list:
    """The one group/attribute list `what`; a doubled entry is a failing row."""
    if len(group) > 1:
        rows.append(Row(*base, what, "entry", f"{len(group)} entries", "one", False, "exactly one"))
    return group[:1]


def compare(lib, cell: str, corner: str, sim: dict) -> list[Row]:
    """Rows of every checked figure of cell in lib (a liberty-parser Group) against sim."""
    rows: list[Row] = []
    base = (cell, corner)
    if sim.get("error"):
        rows.append(Row(*base, "bench", "ngspice", "", sim["error"].splitlines()[0], False, "no error"))
    found = _groups(lib, "cell", cell)
    if len(found) != 1:
        return rows + [Row(*base, "cell", "", f"{len(found)} cells", "one", False)]
    lc = found[0]
    # function, from the DC truth table
    for out in sim["outputs"]:
        pins = _single(_groups(lc, "pin", out), f"pin {out}", rows, base)
        funcs = _attrs(pins[0], "function") if pins else []
        if len(funcs) != 1:
            rows.append(Row(*base, f"function {out}", "", f"{len(funcs)} entries", "one", False))
            continue
        ok = bool(sim["truth"]) and all(eval_function(str(funcs[0]), vec) == outs[out]
                                        for vec, outs in sim["truth"])
        truth = ", ".join("".join(str(v[p]) for p in sim["inputs"]) + f"->{o[out]}" for v, o in sim["truth"])
        rows.append(Row(*base, f"function {out}", "DC vectors", _name(funcs[0]), truth, ok, "equal"))
    # timing arcs
    for arc in sim.get("arcs", []):
        out, rel = arc["output"], arc["related"]
        label = f"{rel}->{out}"
        pin = _groups(lc, "pin", out)[:1]
        timings = [t for t in (_groups(pin[0], "timing") if pin else [])
                   if _name((_attrs(t, "related_pin") or [""])[0]) == rel]
        timings = _single(timings, f"timing {label}", rows, base)
        if not timings:
            rows.append(Row(*base, f"timing {label}", "", "missing", "arc simulated", False))
            continue
        t = timings[0]
        senses = _attrs(t, "timing_sense")
        rows.append(Row(*base, f"timing_sense {label}", "DC vectors",
                        _name(senses[0]) if senses else "missing", arc["sense"],
                        bool(senses) and _name(senses[0]) == arc["sense"], "equal"))
        powers = [p for p in _groups(pin[0], "internal_power")
                  if _name((_attrs(p, "related_pin") or [""])[0]) == rel]
        powers = _single(powers, f"internal_power {label}", rows, base)
        for kind in TIMING_KINDS + POWER_KINDS:
            owner = t if kind in TIMING_KINDS else (powers[0] if powers else None)
            tables = _single(_groups(owner, kind) if owner is not None else [], f"{kind} {label}",
                             rows, base)
            pts = arc["points"] if kind in TIMING_KINDS else [arc["points"][POINTS.index(MID)]]
            for (slew, load), (i, j) in zip(pts, POINTS if kind in TIMING_KINDS else (MID,)):
                where = f"[{i}][{j}] {slew:g} ns, {load:g} pF"
                simv = arc["figures"].get((kind, (slew, load)))
                if not tables or simv is None:
                    rows.append(Row(*base, f"{kind} {label}", where,
                                    "missing" if not tables else "present",
                                    simv if simv is not None else "no such edge", False))
                    continue
                libv = _table(lib, tables[0]).at(slew, load)
                if kind in TIMING_KINDS:
                    ok = _within(libv, simv, TOL_TIME_REL, TOL_TIME_ABS)
                    tol = f"{TOL_TIME_REL:.0%} or {TOL_TIME_ABS * 1e3:g} ps"
                else:
                    ok, tol = _within(libv, simv, TOL_POWER), f"{TOL_POWER:.0%}"
                rows.append(Row(*base, f"{kind} {label}", where, libv, simv, ok, tol))
    # every timing and internal_power group of an output stands for an arc of the truth table
    arcs = {(a["output"], a["related"]) for a in sim.get("arcs", [])}
    for out in sim["outputs"]:
        for pin in _groups(lc, "pin", out)[:1]:
            for kind in ("timing", "internal_power"):
                for group in _groups(pin, kind):
                    rel = _name((_attrs(group, "related_pin") or [""])[0])
                    if (out, rel) not in arcs:
                        rows.append(Row(*base, f"{kind} {rel}->{out}", "related_pin", rel,
                                        "no such arc in the DC vectors", False, "an arc"))
    # pin capacitance
    for pin_name, caps in sim.get("pins", {}).items():
        pins = _single(_groups(lc, "pin", pin_name), f"pin {pin_name}", rows, base)
        for kind in CAP_KINDS:
            vals = _attrs(pins[0], kind) if pins else []
            vals = _single(vals, f"{kind} {pin_name}", rows, base)
            if not vals:
                rows.append(Row(*base, f"{kind} {pin_name}", "[3][3]", "missing", caps[kind], False))
                continue
            rows.append(Row(*base, f"{kind} {pin_name}", "[3][3]", float(vals[0]), caps[kind],
                            _within(float(vals[0]), caps[kind], TOL_CAP), f"{TOL_CAP:.0%}"))
    # leakage
    leak = sim["leakage"]
    whens = [_name((_attrs(g, "when") or ["1"])[0]) for g in _groups(lc, "leakage_power")]
    for when in sorted({w for w in whens if whens.count(w) > 1}):
        rows.append(Row(*base, f"leakage_power when {when}", "entry", f"{whens.count(when)} entries",
                        "one", False, "exactly one"))
    for group in _groups(lc, "leakage_power"):
        whens = _attrs(group, "when")
        vals = _single(_attrs(group, "value"), "leakage_power value", rows, base)
        when = _name(whens[0]) if whens else "1"
        hits = [p for vec, p in leak if eval_function(when, vec)]
        if not hits or not vals:
            rows.append(Row(*base, f"leakage_power when {when}", "DC", vals[0] if vals else "missing",
                            "no such state", False))
            continue
        if any(h is None for h in hits):
            rows.append(Row(*base, f"leakage_power when {when}", "DC", float(vals[0]),
                            "not resolved (no gmin-independent Newton solution)", False))
            continue
        simv = sum(hits) / len(hits)
        rows.append(Row(*base, f"leakage_power when {when}", "DC", float(vals[0]), simv,
                        _leak_ok(float(vals[0]), simv), f"{TOL_LEAK:.0%}, 0: < {LEAK_ZERO_NW:g} nW"))
    total = _single(_attrs(lc, "cell_leakage_power"), "cell_leakage_power", rows, base)
    simv = sim["leakage_avg"]
    if total:
        rows.append(Row(*base, "cell_leakage_power", "DC", float(total[0]), simv,
                        _leak_ok(float(total[0]), simv), f"{TOL_LEAK:.0%}, 0: < {LEAK_ZERO_NW:g} nW"))
    else:
        rows.append(Row(*base, "cell_leakage_power", "DC", "missing", simv, False))
    return rows


def compare_all(libs: dict[str, object], results: dict[str, dict[str, dict]]) -> list[Row]:
    """libs: {corner name: liberty-parser Group}; every our cell at every corner."""
    rows = []
    for corner, lib in libs.items():
        for cell in cells.CELLS:
            rows += compare(lib, cell, corner, results[corner][cell])
    return rows


# ---------------------------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------------------------
def _fmt(value) -> str:
    return f"{value:.6g}" if isinstance(value, (int, float)) else str(value)


def _kit_state_leakage(group, values: dict[str, int]) -> float:
    """A kit cell's stated leakage (nW) in one input state: the leakage_power group whose `when`
    holds, else its cell_leakage_power."""
    for g in _groups(group, "leakage_power"):
        whens = _attrs(g, "when")
        if whens and eval_function(str(whens[0]), values):
            return float(_attrs(g, "value")[0])
    return float(_attrs(group, "cell_leakage_power")[0])


def kit_stated_leakage(corner: Corner, kit_cell: str) -> float | None:
    """The kit Liberty's cell_leakage_power of kit_cell; for a composition (kit_bench_name), the mean
    over our cell's input vectors of the sum of its kit cells' stated leakage in the states the
    vector puts them in (internal nets from the kit Liberty's functions). None if a cell is not in
    the kit's Liberty."""
    comp = _composition(kit_cell)
    if comp is None:
        group = kit_cell_group(corner, kit_cell)
        if group is None:
            return None
        vals = _attrs(group, "cell_leakage_power")
        return float(vals[0]) if vals else None
    cell, parts = comp
    groups = {kit: kit_cell_group(corner, kit) for kit, _ in parts}
    if any(g is None for g in groups.values()):
        return None
    inputs = cells.signal_pins(cell, "input")
    total = 0.0
    for bits in product((0, 1), repeat=len(inputs)):
        nets = dict(zip(inputs, bits))
        for kit, wiring in parts:
            group = groups[kit]
            values, outputs = {}, {}
            for pin in _groups(group, "pin"):
                name = _name(pin.args[0])
                direction = _name(_attrs(pin, "direction")[0])
                if direction == "input":
                    if wiring[name] not in nets:
                        raise VerifyError(f"{cell}: KIT_COMPOSITION uses net {wiring[name]} before a "
                                          "kit cell drives it")
                    values[name] = nets[wiring[name]]
                elif direction == "output":
                    outputs[name] = str(_attrs(pin, "function")[0])
            total += _kit_state_leakage(group, values)
            nets.update({wiring[o]: eval_function(f, values) for o, f in outputs.items()})
    return total / 2 ** len(inputs)


def leakage_table(results: dict[str, dict[str, dict]]) -> list[tuple[str, str, float, str, float, float | None]]:
    """(cell, corner, ours simulated, kit cell, kit simulated, kit Liberty stated) per cell and corner;
    the kit cell is what kit_bench_name names (a composition: its cells joined by '+')."""
    out = []
    for cell in cells.CELLS:
        kit_cell = kit_bench_name(cell)
        for corner in tech.CORNERS:
            r = results[corner.name]
            out.append((cell, corner.name, r[cell]["leakage_avg"], kit_cell,
                        r[kit_cell]["leakage_avg"], kit_stated_leakage(corner, kit_cell)))
    return out


LEAK_HEADER = "| cell | corner | ours simulated nW | kit cell | kit simulated nW | kit Liberty nW |"
SAME_BENCH_NAME = "same_bench.md"


def same_bench_rows(results: dict[str, dict[str, dict]]) -> list[tuple[str, str, str, str, float, str, float]]:
    """(cell, corner, figure, point, ours, kit cell, kit) at the middle table point, for each of our
    cells with arcs whose kit cell (or kit composition, kit_bench_name) was timed on this bench:
    the area (once, corner 'any'), and per corner delays, transitions, internal energy of every arc,
    and each input's capacitance."""
    out, areas = [], set()
    for corner in (k.name for k in tech.CORNERS if k.name in results):
        res = results[corner]
        for cell in (c for c in res if c in cells.CELLS):
            kit_cell = kit_bench_name(cell)
            ours, kit = res[cell], res.get(kit_cell, {})
            if not ours.get("arcs") or not kit.get("arcs"):
                continue
            if cell not in areas:
                areas.add(cell)
                out.append((cell, "any", "area um2", "LEF SIZE" + (", the sum of the kit cells'" if "+" in kit_cell
                                                                   else ""), bench_area(cell), kit_cell,
                            bench_area(kit_cell)))
            for arc in ours["arcs"]:
                other = next((a for a in kit["arcs"] if (a["output"], a["related"]) == (arc["output"], arc["related"])), None)
                if other is None:
                    continue
                mid = arc["points"][POINTS.index(MID)]
                where = f"{arc['related']}->{arc['output']} slew {mid[0]:g} ns load {mid[1] * 1e3:g} fF"
                for kind, scale in (("cell_rise", 1e3), ("cell_fall", 1e3), ("rise_transition", 1e3),
                                    ("fall_transition", 1e3), ("rise_power", 1e3), ("fall_power", 1e3)):
                    unit = "ps" if "power" not in kind else "fJ"
                    out.append((cell, corner, f"{kind} {unit}", where, arc["figures"][(kind, mid)] * scale,
                                kit_cell, other["figures"][(kind, mid)] * scale))
            for pin, caps in ours["pins"].items():
                if pin in kit.get("pins", {}):
                    out.append((cell, corner, f"{pin} capacitance fF", "charge on its own ramp",
                                caps["capacitance"] * 1e3, kit_cell, kit["pins"][pin]["capacitance"] * 1e3))
    return out


def write_same_bench(out_dir: Path, results: dict[str, dict[str, dict]]) -> Path:
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    lines = ["# Ours beside the kit's cell on the same bench", "",
             "Written by `python3 -m signoff.verify report reports/` (signoff/verify.py): each of our cells "
             "with timing arcs and the kit's cell of the same function (cut from the kit GDS, extracted "
             "the same way), simulated on the independent bench in the same run, at the middle point of "
             "our Liberty's tables. Where the kit has no single cell of the function, the kit cells of "
             "the cell's KIT_COMPOSITION (joined by +), each cut and extracted the same way, wired as "
             "declared into one circuit; its area is the sum of theirs. Internal energy per output edge, "
             "the load's 1/2 C Vdd^2 taken off.", "",
             "| cell | corner | figure | point | ours | kit cell | kit | ours / kit |",
             "|---|---|---|---|---|---|---|---|"]
    for cell, corner, figure, where, ours, kit_cell, kit in same_bench_rows(results):
        ratio = f"{ours / kit:.3f}" if kit else ""
        lines.append(f"| {cell} | {corner} | {figure} | {where} | {ours:.4g} | {kit_cell} | {kit:.4g} | {ratio} |")
    path = Path(out_dir) / SAME_BENCH_NAME
    path.write_text("\n".join(lines) + "\n")
    return path


def write_report(out_dir: Path, results: dict[str, dict[str, dict]], rows: list[Row],
                 seconds: float) -> Path:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    failed = [r for r in rows if not r.ok]
    worst: dict[str, float] = {}
    for r in rows:
        if r.ratio is not None:
            kind = re.sub(r" .*", "", r.figure)
            dev = abs(r.ratio - 1)
            if dev >= abs(worst.get(kind, 1.0) - 1):
                worst[kind] = r.ratio
    lines = [
        "# Independent verification of the committed Liberty", "",
        "Written by `python3 -m signoff.verify report reports/` (signoff/verify.py): a second ngspice "
        "bench that shares only the Magic R+C extracted netlist and the kit's model library with the "
        "characterizer; PWL stimulus, `meas` in the deck; the "
        "Liberty read with liberty-parser. Leakage DC options: "
        + ", ".join(f"{k}={v:g}" for k, v in LEAK_OPTIONS.items())
        + " (each input vector of one copy solved on the ladder gmin = abstol = "
        + ", ".join(f"{v:g}" for v in LEAK_CONTINUATION) + f" and these, at most {DC_ITERATIONS} Newton "
        "iterations an operating point, one session a cell and corner); "
        f"transient reltol {TRAN_RELTOL:g}, every table point its own transient of one copy (one session a "
        f"cell), largest step 1/{TRAN_STEPS_PER_RAMP} of (the fastest input ramp + "
        f"{TRAN_STEP_OHMS:g} Ohm x the load).", "",
        "DC on the netlist's DC form (parasitic resistors shorted, capacitors open); every vector's "
        "figures read at the least gmin whose Newton solution agrees within "
        f"{LEAK_GMIN_AGREE:.0%} with the one at the next larger gmin (else `not resolved`, a failing row).", "",
        f"Tolerances: delays and transitions {TOL_TIME_REL:.0%} or {TOL_TIME_ABS * 1e3:g} ps "
        f"(whichever larger), pin capacitance {TOL_CAP:.0%}, internal power {TOL_POWER:.0%}, "
        f"leakage {TOL_LEAK:.0%} (a published 0 must simulate below {LEAK_ZERO_NW:g} nW); "
        "ratio = Liberty / simulated.", "",
        f"Result: {len(rows) - len(failed)} of {len(rows)} checks pass, {len(failed)} fail.", "",
        "## Worst ratio per figure kind", "", "| figure | worst ratio |", "|---|---|"]
    lines += [f"| {k} | {v:.4f} |" for k, v in sorted(worst.items())]
    lines += ["", "## Leakage, ours beside the kit's cell of the same function", "",
              "Both simulated on this bench in the same DC pass, one deck a cell with the same options "
              "(the kit cell cut out of the kit GDS and extracted the same way); mean over the input "
              "states. Where the kit has no single cell of the function, its KIT_COMPOSITION (kit cells "
              "joined by +, wired as declared, one circuit); its kit Liberty figure is the mean over our "
              "input vectors of the sum of its cells' stated `when` states.", "",
              LEAK_HEADER, "|---|---|---|---|---|---|"]
    for cell, corner, ours, kit_cell, kit_sim, kit_lib in leakage_table(results):
        lines.append(f"| {cell} | {corner} | {ours:.4g} | {kit_cell} | {kit_sim:.4g} | "
                     f"{'not in the kit Liberty' if kit_lib is None else f'{kit_lib:.4g}'} |")
    lines += ["", "Well taps: the n-well/substrate junction added from the layout "
              f"(`{JUNCTION_MODEL}` of the combined model library, anode VGND, cathode VPWR):", ""]
    first = results[tech.CORNERS[0].name]
    for cell in sorted(first):
        if first[cell].get("junction"):
            _, _, area, perim = first[cell]["junction"]
            lines.append(f"- {cell}: nwell area {area:.4f} um2, perimeter {perim:.3f} um")
    lines += ["", "## Every checked figure", "",
              "| cell | corner | figure | point | Liberty | simulated | ratio | tolerance | result |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r.cell} | {r.corner} | {r.figure} | {r.point} | {_fmt(r.liberty)} | "
                     f"{_fmt(r.simulated)} | {'' if r.ratio is None else f'{r.ratio:.4f}'} | {r.tol} | "
                     f"{'pass' if r.ok else 'FAIL'} |")
    lines.append("")
    path = out_dir / REPORT_NAME
    path.write_text("\n".join(lines))
    print(f"verify: {len(rows)} checks, {len(failed)} fail, {seconds:.1f} s", file=sys.stderr)
    return path


def read_leakage_report(path: Path) -> list[dict]:
    """The leakage table of a written report: [{cell, corner, ours, kit_cell, kit_sim, kit_lib}]."""
    lines = Path(path).read_text().splitlines()
    start = lines.index(LEAK_HEADER) + 2
    out = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        cell, corner, ours, kit_cell, kit_sim, kit_lib = [c.strip() for c in line.strip("|").split("|")]
        out.append({"cell": cell, "corner": corner, "ours": float(ours), "kit_cell": kit_cell,
                    "kit_sim": float(kit_sim),
                    "kit_lib": None if kit_lib.startswith("not") else float(kit_lib)})
    return out


def report(out_dir: Path, gds_dir: Path = REPO / "build" / "gds", run: Path | None = None,
           jobs: int | None = None) -> Path:
    start = time.monotonic()
    run = Path(run) if run else REPO / "build" / "run" / "verify"
    results = simulate_all(gds_dir, run, jobs=jobs)
    for corner, by_cell in results.items():
        for cell, sim in by_cell.items():
            print(f"verify: {cell} {corner}: DC {sim['dc_cell_seconds']:.1f} s"
                  + (f", transient {sim['seconds']:.1f} s" if sim.get("arcs") else ""), file=sys.stderr)
    libs = {k.name: read_liberty(REPO / "lib" / f"{tech.LIBRARY}__{k.name}.lib") for k in tech.CORNERS}
    rows = compare_all(libs, results)
    write_same_bench(out_dir, results)
    return write_report(out_dir, results, rows, time.monotonic() - start)


# ---------------------------------------------------------------------------------------------
# Independent checks of the DC figures of signoff/dc_bench.py (decap capacitance and leakage, tie
# levels): other stimulus, other analysis, .meas in the deck.
# ---------------------------------------------------------------------------------------------
DECAP_STEP_V = 0.01          # VPWR steps up by 10 mV ...
# The tie levels are mV under a uA load: gmin 1e-15 S (fA at 1.8 V) is nine orders below the load; the
# leakage options (1e-30) would leave the sweep to fight a diode-held node's near-singular Jacobian.
TIE_OPTIONS = {"gmin": 1e-15, "abstol": 1e-15, "reltol": 1e-6}
DECAP_STEP_NS = 1.0          # ... in 1 ns; the charge is integrated over DECAP_SETTLE_NS
DECAP_SETTLE_NS = 50.0


def decap_charge(dut: Dut, corner: Corner, run: Path) -> dict[str, float]:
    """Capacitance between the rails from the charge VPWR delivers on a 10 mV step at Vdd
    (C = Q / dV, a transient), and the DC current VPWR delivers at Vdd (leakage, a .dc deck with
    LEAK_OPTIONS: the transient's time step control fails with abstol that low)."""
    vdd = corner.vdd
    t0, t1 = 5.0, 5.0 + DECAP_STEP_NS
    nodes = {p: ("rail_p" if dut.supplies.get(p) == "power" else "rail_g") for p in dut.ports}
    dut_lines = ["vgnd rail_g 0 DC 0", f"x1 {' '.join(nodes[p] for p in dut.ports)} {dut.instance_of}"]
    tran = _header(f"decap charge step at {corner.name}", corner, [dut]) + dut_lines + [
        f"vstep rail_p 0 PWL(0 {vdd} {t0}n {vdd} {t1}n {vdd + DECAP_STEP_V})",
        f".option reltol={LEAK_OPTIONS['reltol']:g} abstol=1e-15",
        f".tran 0.01n {t0 + DECAP_SETTLE_NS}n 0 0.05n",
        f".meas tran i_dc find i(vstep) at={t0 / 2}n",
        f".meas tran q integ i(vstep) from={t0}n to={t0 + DECAP_SETTLE_NS}n", ".end", ""]
    meas, _ = run_deck("\n".join(tran), run, "decap_tran")
    dc = _header(f"decap DC current at {corner.name}", corner, [dut], dc=True) + dut_lines + [
        f"vstep rail_p 0 DC {vdd}", "vsweep sweep 0 DC 0",
        ".option " + " ".join(f"{k}={v:g}" for k, v in LEAK_OPTIONS.items()),
        ".dc vsweep 0 1 1", ".meas dc i_leak find i(vstep) at=0", ".end", ""]
    leak, _ = run_deck("\n".join(dc), run, "decap_dc")
    if "q" not in meas or "i_dc" not in meas or "i_leak" not in leak:
        raise VerifyError(f"{run}: no decap measurement")
    q = -(meas["q"] - meas["i_dc"] * DECAP_SETTLE_NS * 1e-9)      # the DC current's share is not charge
    return {"c_ff": q / DECAP_STEP_V * 1e15, "leak_fa": -leak["i_leak"] * 1e15}


def tie_sweep(dut: Dut, corner: Corner, output: str, level: str, load_ua: float, run: Path) -> float:
    """A tie output's level at load_ua, read off a DC sweep of the load current 0 .. 2 load_ua."""
    vdd = corner.vdd
    lines = _header(f"tie load sweep at {corner.name}", corner, [dut])
    body, nodes = _copy(dut, "t", vdd, {})
    out = nodes[output]
    lines += body
    lines.append(f"iload {out} 0 DC 0" if level == "1" else f"iload 0 {out} DC 0")
    lines += [".option " + " ".join(f"{k}={v:g}" for k, v in TIE_OPTIONS.items()),
              f".dc iload 0 {2 * load_ua}u {load_ua / 20}u",
              f".meas dc vout find v({out}) at={load_ua}u", ".end", ""]
    meas, _ = run_deck("\n".join(lines), run, "tie")
    if "vout" not in meas:
        raise VerifyError(f"{run}: no tie measurement")
    return meas["vout"]


def transfer_points(netlist: Path, subckt: str, ports: list[str], drive: str, sense: str,
                    corner: Corner, run: Path) -> dict[str, float]:
    """The slope -1 points of a DC transfer curve, independently of signoff/noise_margin.py: a
    0.5 mV sweep from Vdd down, ngspice's own deriv() and meas ... when (first and last crossing).
    ports: the subckt's ports in order; VPWR/VPB-like at Vdd, VGND/VNB-like at 0 (by name)."""
    vdd = corner.vdd
    lines = [f"* transfer points at {corner.name} (signoff/verify.py)",
             f'.lib "{tech.pdk_paths()["models"]}" {corner.process}', f'.include "{Path(netlist).resolve()}"',
             f".temp {corner.temp_c:g}", f"vdd tp_vdd 0 DC {vdd}", f"vin tp_in 0 DC {vdd}"]
    nodes = []
    for p in ports:
        if p == drive:
            nodes.append("tp_in")
        elif p == sense:
            nodes.append("tp_out")
        elif p.upper() in POWER_NAMES:
            nodes.append("tp_vdd")
        elif p.upper() in GROUND_NAMES:
            nodes.append("0")
        else:
            nodes.append(f"tp_{p.lower()}")
    # swept down from Vdd (a tie's keeper starts on): the first crossing of -1 is VIH, the last VIL
    lines += [f"xdut {' '.join(nodes)} {subckt}", ".option reltol=1e-7 vntol=1e-9 itl2=500",
              ".control", f"dc vin {vdd} 0 -0.0005", "let g = deriv(v(tp_out))",
              "meas dc vih when g=-1 fall=1", "meas dc vil when g=-1 rise=last",
              "meas dc vol find v(tp_out) when g=-1 fall=1", "meas dc voh find v(tp_out) when g=-1 rise=last",
              'echo "TP $&vil $&vih $&voh $&vol"', ".endc", ".end", ""]
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT.read_text())
    (run / "tp.sp").write_text("\n".join(lines))
    proc = subprocess.run(["ngspice", "-b", "tp.sp"], cwd=run, env=dict(os.environ, TMPDIR="/tmp"),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    (run / "tp.log").write_text(proc.stdout + proc.stderr)
    row = [l.split() for l in proc.stdout.splitlines() if l.startswith("TP ")]
    if re.search(r"source stepping failed|transient op", proc.stdout + proc.stderr, re.I):
        raise VerifyError(f"{run}/tp.sp: an operating point found only by ngspice's last resort")
    if proc.returncode != 0 or len(row) != 1 or len(row[0]) != 5:
        raise VerifyError(f"{run}/tp.sp: no transfer points")
    return dict(zip(("vil", "vih", "voh", "vol"), (float(v) for v in row[0][1:])))


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m signoff.verify", description=__doc__.split("\n")[0])
    parser.add_argument("command", choices=["report"])
    parser.add_argument("out_dir", type=Path)
    parser.add_argument("--gds", type=Path, default=REPO / "build" / "gds")
    parser.add_argument("--run", type=Path, default=None)
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    path = report(args.out_dir, args.gds, args.run, args.jobs)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

