"""Static current: every input vector held at DC, the current the cell draws per vector.

What is measured (measure(), measure_batch(); signoff.characterize._run_ngspice runs ngspice):
- a deck loads the corner's section of tech.pdk_paths()["models"] once and includes the schematic
  netlists of a batch of cells (SPICE files holding their `.subckt`s; read with signoff.netgen.subckt).
  Each cell is one or more DUTs (the same cell from several schematics: the kit's SPICE and CDL),
  each DUT with sources and nodes of its own, so the DUTs share nothing but the ground reference.
  Each DUT is held at DC: VPWR at the corner's Vdd, VGND at 0, VPB on VPWR's node and VNB on VGND's
  (bias pins by name, or by the Liberty's pg_type nwell / pwell); any other power pin (a kit cell's
  KAPWR, VPWRIN, LOWLVPWR) at Vdd and any other ground pin at 0, each from a source of its own;
  every input from a source of its own at 0 or Vdd; every output unloaded (an open node);
- its .control block runs every input vector of every cell (all 2^n, in binary order, the first input
  the most significant bit; a cell without inputs has its one state), the cells in lockstep: step k
  alters the input sources of every cell that has a k-th vector to it (a cell with fewer vectors
  holds its last one), then `op` twice, gmin and abstol stepping down from ngspice's defaults to
  LEAK_OPTIONS (gmin 1e-15 S: at most 2 fA a node; see there why not signoff/dc_bench.py's
  DC_OPTIONS), then one `POINT` line per DUT stepped (every source's current, every output's
  level), parsed here, then `destroy all` (see STEP_END: why);
- the current of a vector is what the sources at Vdd deliver together (VPWR with VPB, the other
  power pins, the inputs at 1). Outputs are open, so by Kirchhoff it is also what the sources at 0
  sink: the cell's static power over Vdd. In a static CMOS cell the inputs drive only gates (the
  models have no gate tunnelling current), so it is VPWR's current; the sum also catches a path from
  an input at Vdd to ground, or from VPWR into an input at 0.

Batching (why it gives each cell's own numbers, and when it is split). Loading the models is most of
a small session (4.4 s of 6.1 s a cell and corner over the kit, one cell a session), so cells share a
session. The DUTs are disjoint circuits, so the Jacobian is block diagonal and each DUT's Newton
iterates are those it takes alone; a batch couples them only through ngspice's decisions for the whole
circuit: (1) an op iterates until every DUT has converged (a DUT converged earlier is only refined);
(2) when one DUT's point fails direct Newton within itl1, the op takes gmin, then source stepping for
all of them, and a transient op as the last resort (an error here, as for one cell). So one DUT's
hard point can strand its batch. It is detected by count, never by time: a session is good when
_run_ngspice finds no error, failed source stepping nor transient op in ngspice's log and its output
holds exactly one POINT line of the expected number of values for each DUT and vector. A session
that is not good is split in two halves (in cell order), each run in a session of its own, down to a
single cell, whose failure is reported (kit) or raised (our cells) as before. BatchRun counts the
sessions and the splits; the kit report prints both. Completed gmin stepping is accepted, as it was
for one cell a session (one cell a session: 65 ops in 23 cells' sessions, e.g. nand4_* at ss; the
kit's 24 batch sessions on 8 workers: 28 ops). Measured against one cell a session over the whole
kit (347 cells, both schematics, tt, ss, ff: 27168 vectors): every current within 2.8e-15 A of it
and within 1.13 x (reltol x |I| + abstol) of LEAK_OPTIONS, every output level within 0.62 mV (a
three-state output left open), so the bound, the findings and every figure of the report to 3
digits are the same (bar our decap_4's 1e-17 A, noise below abstol).

The rule (check_cell(), judge()):
  over_bound   a vector draws more than the corner's bound. One finding per vector: node = the
               vector ("A=1 B=0"; "" for a cell without inputs), count None, the detail gives the
               current, the bound and the outputs' levels.
The bound is stated per corner in tech.STATIC_CURRENT_BOUND_A: MULTIPLE times the largest
per-vector current any cell of the registry (cells.CELLS, each from its schematic
cells.view(cell, "spice"), every vector) drew at that corner when it was set. A stated number,
not one recomputed from the library it judges: a leaky cell added to the library cannot raise its
own bound. The tests measure the library again (library_currents(), once a process and corner) and
hold the stated bound to MULTIPLE x that largest current within BOUND_DRIFT. MULTIPLE = 100 rests on
two measurements, both made by the tests
(tests/test_68_static_current.py) and printed in the kit report:
- leakage grows with a cell's device width: the kit's widest combinational cells (clkinv_16,
  lpflow_isobufsrc_16, bufbuf_16) draw up to 12x our largest at tt and ff and 16x at ss
  (reports/kit_static_current.md, "largest below the bound"), so 100x leaves every kit cell that
  only leaks six times inside the bound;
- a DC path through on devices draws tens of uA: the notes' pseudo-nMOS inverter (tests/cases/
  pseudo_nmos_inv.spice) with its input high and the damaged NAND2 (a pull-up gate on VGND) at its
  one conducting vector draw 30-150 uA, more than 10^4 x the bound at every corner.
Also reported, not judged (off_rail()): outputs whose DC level lies between LOGIC_LOW and LOGIC_HIGH
of Vdd, a three-state output excepted while its Liberty three_state holds.

Kit report (kit_report()): every combinational cell of the kit's Liberty (tech.pdk_paths()
["kit_lib_tt"], read with liberty-parser through signoff.verify: no ff, latch or statetable group,
not a clock gate, at least one output and a function on every output; a cell without inputs, such
as conb_1, has its one state), its pins and pg_pins from there. Each cell is measured from the kit's
two schematics in the same session: its subckt in the kit's SPICE (tech.pdk_paths()["kit_spice"],
as written, w/l with a "u" suffix) and in the kit's CDL (libs.ref/<lib>/cdl/<lib>.cdl, renamed
<cell>__cdl: its M lines become calls of the sky130_fd_pr__ subckts keeping w, l and m; its value-less
resistors (straps, "short") become 1 ohm), each with every kit subckt it instantiates (kit_netlist(),
every subckt once in a batch's netlist). The cells, sorted by their number of inputs and then by
name, are cut into min(jobs, cores) consecutive batches of about equal work (cut(), batch_work()),
more only where one would hold more than MAX_DUTS DUTs (memory); one worker process a batch, never
more than min(jobs, cores), each with a run folder of its own; each batch runs in one ngspice session
a corner (more only where a session is split).
"""
from __future__ import annotations

import multiprocessing
import os
import re
import resource
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import cells
from kontaktlint import tech
from kontaktlint.checks import Finding, kind_table
from kontaktlint.tech import Corner
from signoff.characterize import CharError, _run_ngspice
from signoff.netgen import subckt

REPO = Path(__file__).resolve().parents[2]
CHECK = "static_current"
KINDS = {
    "over_bound": "an input vector at which the cell, held at DC, draws more current than the corner's bound "
                  "(MULTIPLE x the largest our cells draw)",
}
KIT_VERDICT = {
    "over_bound": "Neither the kit's cell nor a rule the check lacks: the models. dlygate4sd3_1 at ss_100C_1v60 "
                  "only (both schematics, both vectors, 0.43 uA; 3 pA at tt, 6 pA at ff): the combined model "
                  "library's ss section gives the pfet_01v8_hvt of w 0.42 um, l 0.5 um that its second and third "
                  "stages use 0.44 uA at Vgs = 0, Vds = 1.6 V, 100 C, where tt and ff give 0.17 pA for the same "
                  "device and bias; the kit's Liberty states the cell at 2.9 nA at that corner. A model fault, "
                  "and a real warning for any design simulated at ss with that device.",
}
# the reading of the kit's outputs off the rails, in the report
OFF_RAIL_NOTE = ("Reading: a fault of the kit's SPICE netlist, not of the cell as the CDL draws it. In the SPICE "
                 "(extracted) lpflow_lsbuf_lh_isowell_4, the sources of the output stage's four nfets and of the "
                 "nfets gated by A sit on a net a_424_82# joined to no pin: from it, only nfets gated by A lead "
                 "on, to internal nodes; the CDL has them on VGND. Its output then sits off the rails at tt and ff, and at "
                 "ss it is 1.59 V at A=0, where the CDL gives 0 V: the wrong level on a rail, which no rule of "
                 "this check sees (a rule it lacks: the DC level of each output against the Liberty's function). "
                 "Every other cell's two schematics agree within 0.1 % in their largest current.")
MULTIPLE = 100.0
BOUND_DRIFT = 0.25           # the stated bound may sit 25 % off MULTIPLE x today's largest current
# Each vector: ngspice's defaults first, then LEAK_OPTIONS. gmin 1e-15 S (TIE_OPTIONS' in
# signoff/dc_bench.py) puts at most 2 fA (1e-15 S x 1.95 V) on a node, three orders below our inv_2's
# leakage (pA) and five below the bound. Not further down: on the kit's nand2_1 at A=0 B=1 every gmin
# below 1e-18 leaves ngspice's gmin and source stepping failing and its transient op settling on a
# point with 60 nA through the inputs' gates (1e-15 and 1e-18 agree within 2 %), so DC_OPTIONS' 1e-30
# is out. reltol is ngspice's default 1e-3, not dc_bench's 1e-6: a three-state output left open (the
# kit's einvp_2 at A=0 TE=0, einvn_1 at A=0 TE_B=1, at tt) floats between off devices, where reltol
# 1e-6 needs more than 1000 DC iterations or strands Newton according to the path it comes by, while
# reltol 1e-3 and 1e-4 converge at once and agree with a converged 1e-6 to 4 digits. itl1 (DC
# iterations, default 100) is raised for such nodes.
LEAK_OPTIONS = "gmin=1e-15 abstol=1e-15 reltol=1e-3 itl1=1000"
CONTINUATION = ("gmin=1e-12 abstol=1e-12 reltol=1e-3", LEAK_OPTIONS)
# After each step's POINT lines. Every `op` makes a plot holding every vector of the circuit; kept,
# they slow each later step with the plots before it (a batch of 8 kit cells, 180 steps: 81 s, 66 s
# of it outside loading and analysis; with `destroy all` 14 s, every POINT line the same).
STEP_END = "destroy all"
# The work of a session in DUT-steps (cut()): steps (its largest vector count) x DUTs, plus the model
# load counted as LOAD_STEPS DUT-steps. Measured with ngspice's rusage on the kit's batches (8 workers):
# a load 5 s; a DUT-step (its two ops; the kit's DUTs average 18 devices) 4-12 ms; reading and
# expanding a DUT 40 ms, which a batch's DUTs x steps already weighs (every batch has 4 steps or more).
LOAD_STEPS = 600
# At most this many DUTs in a kit session: a session's memory grows by about 7.5 MB a DUT (the kit's
# largest batch on 8 workers: 250 DUTs, 1.9 GB), so a batch stays near 2 GB however few the workers.
MAX_DUTS = 256
BIAS_NODES = {"VPB": "VPWR", "VNB": "VGND"}          # bias pin -> the rail whose node it sits on
PG_USE = {"primary_power": "power", "backup_power": "power", "primary_ground": "ground",
          "nwell": "nwell", "pwell": "pwell"}
CDL_SUFFIX = "__cdl"
CDL_STRAP_OHMS = 1.0         # a CDL resistor without a value (metal/poly strap, "short")
WORST = 8                    # worst examples in the kit report
LOGIC_LOW, LOGIC_HIGH = 0.1, 0.9     # an output between these fractions of Vdd is off the rails (reported)

Pins = dict[str, tuple[str, str]]        # pin -> (direction, use), as cells.pins gives them


# --------------------------------------------------------------------------------------------
# The bench
# --------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    vector: dict[str, int]
    amps: float                          # delivered by the sources at Vdd
    outputs: dict[str, float]            # V


@dataclass(frozen=True)
class Item:
    """One cell of a batch: its `.subckt`s `names` in netlist (the same cell from one or more
    schematics, sharing their inputs), with its pins ({pin: (direction, use)})."""
    netlist: Path
    names: tuple[str, ...]
    pins: Pins


@dataclass
class BatchRun:
    """measure_batch(): per item, per name, its Points (None where the item's own session failed)."""
    points: list[list[list[Point]] | None]
    errors: dict[int, str] = field(default_factory=dict)     # item index -> its session's error
    sessions: int = 0                                         # ngspice sessions run
    splits: int = 0                                           # sessions split in two (not good)
    seconds: float = 0.0                                      # the sessions' wall seconds, summed


@dataclass
class _Dut:
    subckt: str
    ports: list[str]
    inputs: list[str]
    outputs: list[str]
    nodes: dict[str, str]                # port -> bench node
    sources: list[tuple[str, str, str]]  # (source name, "vdd" | "gnd" | input pin, node)
    netlist: Path
    tag: str                             # unique in its deck: names its sources, nodes and instance


def vector_name(vector: dict[str, int]) -> str:
    return " ".join(f"{p}={b}" for p, b in vector.items())


def vectors(inputs: list[str]) -> list[dict[str, int]]:
    """Every input vector, binary order, the first input the most significant bit."""
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]


def _dut(netlist: Path, name: str, pins: Pins, tag: str) -> _Dut:
    ports = subckt(netlist, name)[0]
    unknown = [p for p in ports if p not in pins]
    if unknown:
        raise CharError(f"{netlist}: ports {unknown} of {name} are neither pins nor supplies")
    power = [p for p in ports if pins[p][1] == "power" and p not in BIAS_NODES]
    ground = [p for p in ports if pins[p][1] == "ground" and p not in BIAS_NODES]
    nodes: dict[str, str] = {}
    sources: list[tuple[str, str, str]] = []
    for p in power + ground:
        nodes[p] = f"{p.lower()}_{tag}"
        sources.append((f"v{tag}_{p.lower()}", "vdd" if p in power else "gnd", nodes[p]))
    inputs = [p for p in ports if pins[p] == ("input", "signal")]
    for p in inputs:
        nodes[p] = f"{p.lower()}_{tag}"
        sources.append((f"v{tag}_{p.lower()}", p, nodes[p]))
    outputs = [p for p in ports if p not in nodes and pins[p][1] == "signal"]
    for p in outputs:
        nodes[p] = f"{p.lower()}_{tag}"
    for p in ports:
        if p in nodes:
            continue
        use = pins[p][1]
        rail = BIAS_NODES.get(p) or {"nwell": "VPWR", "pwell": "VGND"}.get(use)
        if rail is None or rail not in nodes:
            raise CharError(f"{netlist}: {name} bias pin {p} ({use}) has no {rail or 'rail'} to sit on")
        nodes[p] = nodes[rail]
    return _Dut(name, ports, inputs, outputs, nodes, sources, Path(netlist).resolve(), tag)


def _unit(item: Item, tag: str) -> list[_Dut]:
    """The DUTs of one item (tags <tag>v0, <tag>v1, ...): its names must share their inputs."""
    duts = [_dut(item.netlist, name, item.pins, f"{tag}v{n}") for n, name in enumerate(item.names)]
    if any(d.inputs != duts[0].inputs for d in duts):
        raise CharError(f"{item.netlist}: {list(item.names)} do not share their inputs")
    return duts


def deck(units: list[list[_Dut]], corner: Corner) -> str:
    """One deck: the models once, every netlist once, every DUT with its own sources, a .control block
    stepping every unit (a cell: its DUTs, sharing their inputs) through its vectors in lockstep."""
    vdd = corner.vdd
    names = [d.subckt for u in units for d in u]
    lines = [f"* static current (kontaktlint/checks/static_current.py): {len(units)} cells, {len(names)} DUTs "
             f"at {corner.name}: {' '.join(names[:8])}{' ...' if len(names) > 8 else ''}",
             f'.lib "{tech.pdk_paths()["models"]}" {corner.process}']
    lines += [f'.include "{n}"' for n in dict.fromkeys(d.netlist for u in units for d in u)]
    lines.append(f".temp {corner.temp_c:g}")
    for u in units:
        for d in u:
            for name, role, node in d.sources:
                lines.append(f"{name} {node} 0 DC {vdd if role == 'vdd' else 0}")
            lines.append(f"x{d.tag} {' '.join(d.nodes[p] for p in d.ports)} {d.subckt}")
    lines.append(".control")
    vecs = [vectors(u[0].inputs) for u in units]
    for k in range(max(len(v) for v in vecs)):
        stepped = [i for i, v in enumerate(vecs) if k < len(v)]
        for i in stepped:
            for d in units[i]:
                for name, role, _ in d.sources:
                    if role in vecs[i][k]:
                        lines.append(f"alter {name} dc = {vdd * vecs[i][k][role]:g}")
        for options in CONTINUATION:
            lines += [f"option {options}", "op"]
        for i in stepped:
            for n, d in enumerate(units[i]):
                values = [f"$&i({name})" for name, _, _ in d.sources] + [f"$&v({d.nodes[p]})" for p in d.outputs]
                lines.append(f'echo "POINT {i} {n} {k} {" ".join(values)}"')
        lines.append(STEP_END)
    lines += ['echo "DONE"', ".endc", ".end", ""]
    return "\n".join(lines)


def _session(units: list[list[_Dut]], corner: Corner, run: Path) -> tuple[list[list[list[Point]]], float]:
    """One ngspice session over units in run/: per unit, per DUT, its Points; and the seconds. CharError
    unless the session is good: no error in ngspice's log (_run_ngspice) and exactly one POINT line of
    the right length for every DUT and vector."""
    rows, seconds = _run_ngspice(deck(units, corner), Path(run))
    vecs = [vectors(u[0].inputs) for u in units]
    out: list[list[list[Point | None]]] = [[[None] * len(v) for _ in u] for u, v in zip(units, vecs)]
    for row in rows:
        if row[0] != "POINT":
            continue
        try:
            i, n, k = int(row[1]), int(row[2]), int(row[3])
            d, vec = units[i][n], vecs[i][k]
            values = [float(v) for v in row[4:]]
        except (ValueError, IndexError):
            raise CharError(f"{run}: bad result line {' '.join(row)!r}") from None
        if len(values) != len(d.sources) + len(d.outputs) or out[i][n][k] is not None:
            raise CharError(f"{run}: bad or repeated result line {' '.join(row)!r}")
        high = [role == "vdd" or vec.get(role) == 1 for _, role, _ in d.sources]
        amps = -sum(i_ for i_, h in zip(values, high) if h)
        out[i][n][k] = Point(vec, amps, dict(zip(d.outputs, values[len(d.sources):])))
    missing = [(units[i][n].subckt, k) for i, u in enumerate(out) for n, ps in enumerate(u)
               for k, p in enumerate(ps) if p is None]
    if missing:
        raise CharError(f"{run}: {len(missing)} of {sum(len(v) * len(u) for u, v in zip(units, vecs))} "
                        f"results missing, e.g. {missing[:4]}")
    return out, seconds                                       # type: ignore[return-value]


def measure_batch(items: list[Item], corner: Corner, run: Path) -> BatchRun:
    """Every vector of every item in ONE ngspice session in run/s; a session that is not good (see
    _session) is split in two halves, run in run/s0 and run/s1 (and so on), down to one item, whose
    error is kept in BatchRun.errors (as is that of an item whose ports do not fit its pins, which no
    session runs). Two items with one subckt name from two netlists raise: a deck holds one of each."""
    seen: dict[str, Path] = {}
    for item in items:
        for name in item.names:
            if seen.setdefault(name.lower(), Path(item.netlist).resolve()) != Path(item.netlist).resolve():
                raise CharError(f"{name} is in {seen[name.lower()]} and {item.netlist}: one batch, one of each")
    res = BatchRun([None] * len(items))
    units: dict[int, list[_Dut]] = {}
    for n, item in enumerate(items):
        try:
            units[n] = _unit(item, f"u{n}")
        except CharError as exc:
            res.errors[n] = " ".join(str(exc).split())[:300]

    def go(part: list[int], label: str) -> None:
        try:
            got, seconds = _session([units[n] for n in part], corner, Path(run) / label)
        except CharError as exc:
            res.sessions += 1
            if len(part) == 1:
                res.errors[part[0]] = " ".join(str(exc).split())[:300]
                return
            res.splits += 1
            half = (len(part) + 1) // 2
            go(part[:half], label + "0")
            go(part[half:], label + "1")
            return
        res.sessions += 1
        res.seconds += seconds
        for n, points in zip(part, got):
            res.points[n] = points

    if units:
        go(sorted(units), "s")
    return res


def measure_views(netlist: Path, names: list[str], pins: Pins, corner: Corner, run: Path
                  ) -> tuple[list[list[Point]], float]:
    """Every vector of each subckt of `names` in `netlist` (the same cell, e.g. from two schematics)
    in ONE ngspice session in run/: per name, its Points; and the session's seconds."""
    got, seconds = _session([_unit(Item(Path(netlist), tuple(names), pins), "u0")], corner, Path(run))
    return got[0], seconds


def measure_points(netlist: Path, cell: str, corner: Corner, run: Path, pins: Pins | None = None) -> list[Point]:
    """Every vector of `.subckt cell` in netlist at DC (pins: our registry's by default)."""
    return measure_views(netlist, [cell], pins if pins is not None else cells.pins(cell), corner, run)[0][0]


def measure(netlist: Path, cell: str, corner: Corner, run: Path, pins: Pins | None = None
            ) -> list[tuple[dict[str, int], float]]:
    """[(vector, current A)] of `.subckt cell` in netlist, every vector, one ngspice session in run/."""
    return [(p.vector, p.amps) for p in measure_points(netlist, cell, corner, run, pins)]


def batch_work(batch: list[tuple[int, int]]) -> int:
    """The work of one session over cells (vectors, DUTs), in DUT-steps: LOAD_STEPS + the most vectors
    x the DUTs (the cells step in lockstep; every DUT is solved at every step)."""
    return LOAD_STEPS + max(v for v, _ in batch) * sum(d for _, d in batch) if batch else 0


def cut(work: list[tuple[int, int]], parts: int, max_duts: int = 0) -> list[int]:
    """Where to cut a list of cells, each (vectors, DUTs), into consecutive batches: the start index of
    each batch. At most `parts` batches (more only where max_duts, if set, needs them), whose largest
    batch_work() is the least such a cut allows: greedy filling for a limit, the least limit by bisection."""
    def starts(limit: float) -> list[int]:
        out, steps, duts = [0], 0, 0
        for n, (v, d) in enumerate(work):
            if n > out[-1] and (LOAD_STEPS + max(steps, v) * (duts + d) > limit
                                or (max_duts and duts + d > max_duts)):
                out.append(n)
                steps, duts = 0, 0
            steps, duts = max(steps, v), duts + d
        return out

    if not work:
        return []
    parts = max(parts, len(starts(float("inf"))))
    low, high = max(batch_work([c]) for c in work), batch_work(work)
    while low < high:
        mid = (low + high) // 2
        if len(starts(mid)) <= parts:
            high = mid
        else:
            low = mid + 1
    return starts(low)


# --------------------------------------------------------------------------------------------
# The bound, from our library
# --------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Bound:
    corner: str
    amps: float              # the bound: tech.STATIC_CURRENT_BOUND_A, set at MULTIPLE x leak_amps
    leak_amps: float         # the largest per-vector current of our cells at the corner
    cell: str                # ... drawn by this cell at this vector
    vector: str
    multiple: float = MULTIPLE

    def text(self) -> str:
        return (f"bound {self.amps:.3g} A at {self.corner} = {self.multiple:g} x {self.leak_amps:.3g} A "
                f"({self.cell} {self.vector or '(no inputs)'})")


_LIBRARY: dict[str, dict[str, list[Point]]] = {}      # corner -> our cell -> Points, once a process


def library_currents(corner: Corner, run: Path, jobs: int = 1, fresh: bool = False) -> dict[str, list[Point]]:
    """Every cell of the registry from its schematic, every vector, at corner: {cell: Points}. Measured
    once a process and corner (again only if `fresh`), all cells in one ngspice session in run/ (jobs:
    kept for callers; one session needs one core)."""
    if fresh or corner.name not in _LIBRARY:
        names = list(cells.CELLS)
        got = measure_batch([Item(cells.view(c, "spice"), (c,), cells.pins(c)) for c in names], corner, Path(run))
        if got.errors:
            raise CharError(f"our cells at {corner.name}: "
                            + "; ".join(f"{names[i]}: {e}" for i, e in got.errors.items()))
        _LIBRARY[corner.name] = {c: points[0] for c, points in zip(names, got.points) if points is not None}
    return _LIBRARY[corner.name]


def library_sweep(corners: tuple[Corner, ...], run: Path, jobs: int = 1) -> dict[str, dict[str, list[Point]]]:
    """library_currents at each corner ({corner: {cell: Points}}): the corners not measured yet in this
    process in run/<corner>, their sessions side by side on min(jobs, cores, corners) threads."""
    todo = [c for c in corners if c.name not in _LIBRARY]
    workers = max(1, min(jobs, os.cpu_count() or 1, len(todo) or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda c: library_currents(c, Path(run) / c.name), todo))
    return {c.name: _LIBRARY[c.name] for c in corners}


def bound_from(corner: Corner, currents: dict[str, list[Point]]) -> Bound:
    """The corner's bound: the stated tech.STATIC_CURRENT_BOUND_A (set at MULTIPLE x our library's
    largest current), beside the largest current `currents` hold (whose cell and vector it names)."""
    cell, point = max(((c, p) for c, ps in currents.items() for p in ps), key=lambda cp: cp[1].amps)
    return Bound(corner.name, tech.STATIC_CURRENT_BOUND_A[corner.name], point.amps, cell,
                 vector_name(point.vector), tech.STATIC_CURRENT_BOUND_A[corner.name] / point.amps)


def library_bound(corner: Corner, run: Path, jobs: int = 1) -> Bound:
    """The corner's bound: MULTIPLE x the largest per-vector current of our cells (library_currents:
    measured once a process, in run/ if not yet)."""
    return bound_from(corner, library_currents(corner, run, jobs))


# --------------------------------------------------------------------------------------------
# The rule
# --------------------------------------------------------------------------------------------
def judge(cell: str, points: list[Point], bound: Bound, view: str = "") -> list[Finding]:
    """over_bound for every vector whose current exceeds the bound."""
    out = []
    for p in points:
        if p.amps > bound.amps:
            levels = ", ".join(f"{o}={v:.3f} V" for o, v in p.outputs.items())
            out.append(Finding(CHECK, "over_bound", cell, vector_name(p.vector), "", 0.0, 0.0, None,
                               f"{p.amps:.3g} A at DC, {p.amps / bound.amps:.3g}x the {bound.text()}"
                               + (f"; outputs {levels}" if levels else "")
                               + (f"; {view} netlist" if view else "")))
    return out


def check_cell(netlist: Path, cell: str, corner: Corner, run: Path, bound: Bound | None = None,
               pins: Pins | None = None, view: str = "") -> list[Finding]:
    """Measure `.subckt cell` of netlist at corner and judge every vector against the bound (default:
    our library's at that corner, library_bound(): computed once a process, under run/bound if not yet)."""
    if bound is None:
        bound = library_bound(corner, Path(run) / "bound")
    return judge(cell, measure_points(netlist, cell, corner, Path(run) / "cell", pins), bound, view)


# --------------------------------------------------------------------------------------------
# The kit: combinational cells from its Liberty, schematics from its SPICE and CDL
# --------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class KitCell:
    name: str
    pins: Pins
    functions: dict[str, str]
    three_state: dict[str, str] = field(default_factory=dict)    # output -> when it is Z

    @property
    def inputs(self) -> list[str]:
        return [p for p, (d, u) in self.pins.items() if (d, u) == ("input", "signal")]


def kit_combinational(lib_path: Path | None = None) -> dict[str, KitCell]:
    """The kit Liberty's combinational cells: no ff, latch or statetable group, not a clock gate, at
    least one output and a function on each; pins with direction, pg_pins with their use."""
    from signoff import verify
    lib = verify.read_liberty(Path(lib_path or tech.pdk_paths()["kit_lib_tt"]))
    out = {}
    for group in verify._groups(lib, "cell"):
        name = verify._name(group.args[0])
        if any(g.group_name in ("ff", "latch", "statetable", "ff_bank", "latch_bank") for g in group.groups) \
                or verify._attrs(group, "clock_gating_integrated_cell"):
            continue
        pins: Pins = {}
        functions = {}
        three_state = {}
        for pin in verify._groups(group, "pin"):
            p = verify._name(pin.args[0])
            direction = verify._name(verify._attrs(pin, "direction")[0])
            pins[p] = (direction, "signal")
            if direction == "output":
                functions[p] = verify._name((verify._attrs(pin, "function") or [""])[0])
                if verify._attrs(pin, "three_state"):
                    three_state[p] = verify._name(verify._attrs(pin, "three_state")[0])
        for pg in verify._groups(group, "pg_pin"):
            kind = verify._name(verify._attrs(pg, "pg_type")[0])
            pins[verify._name(pg.args[0])] = ("inout", PG_USE.get(kind, kind))
        if functions and all(functions.values()):
            out[name] = KitCell(name, pins, functions, three_state)
    return out


def kit_cdl() -> Path:
    ref = tech.pdk_paths()["kit_ref"]
    return ref / "cdl" / f"{tech.KIT_LIBRARY}.cdl"


def _instantiated(elements: list[str], known: str) -> list[str]:
    """Subckts of the kit that X lines call (the last word, CDL's "/" dropped)."""
    return [w[-1] for e in elements if e[0] in "Xx" and (w := [t for t in e.split() if t != "/"])
            and "=" not in w[-1] and w[-1].startswith(known)]


def _cdl_line(element: str) -> str:
    """One CDL element as ngspice takes it with the combined models: M -> X call of sky130_fd_pr__<model>
    with w, l, m; X calls -> the renamed subckt; a resistor without a value -> CDL_STRAP_OHMS."""
    words = [w for w in element.split() if w != "/"]
    first = words[0][0].upper()
    if first == "M":
        model = words[5] if words[5].startswith("sky130_fd_pr__") else f"sky130_fd_pr__{words[5]}"
        keep = [w for w in words[6:] if w.split("=")[0].lower() in ("w", "l", "m")]
        return " ".join([f"X{words[0]}"] + words[1:5] + [model] + keep)
    if first == "X":
        return " ".join(words[:-1] + [words[-1] + CDL_SUFFIX])
    if first == "R":
        value = words[3] if len(words) > 3 and re.match(r"^[-+.\d]", words[3]) else f"{CDL_STRAP_OHMS:g}"
        return f"{words[0]} {words[1]} {words[2]} {value}"
    raise CharError(f"CDL element not handled: {element!r}")


def kit_netlist(cell: str | list[str], path: Path) -> Path:
    """path: `.subckt cell` from the kit's SPICE and `.subckt cell__cdl` from its CDL, each with every
    kit subckt it instantiates (the CDL's renamed too); for a list of cells, every subckt once."""
    names = [cell] if isinstance(cell, str) else list(cell)
    prefix = tech.KIT_LIBRARY + "__"
    out = [f"* {' '.join(names[:4])}{' ...' if len(names) > 4 else ''}: the kit's SPICE "
           f"({tech.pdk_paths()['kit_spice'].name}) and CDL ({kit_cdl().name}) schematics "
           "(kontaktlint/checks/static_current.py)"]
    for source, suffix in ((tech.pdk_paths()["kit_spice"], ""), (kit_cdl(), CDL_SUFFIX)):
        todo, done = list(reversed(names)), set()
        while todo:
            name = todo.pop()
            if name in done:
                continue
            done.add(name)
            ports, elements = subckt(source, name)
            body = elements if not suffix else [_cdl_line(e) for e in elements]
            out += [f".subckt {name}{suffix} {' '.join(ports)}", *body, f".ends {name}{suffix}"]
            todo += _instantiated(elements, prefix)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")
    return path


@dataclass
class KitRecord:
    cell: str
    view: str                # "spice" | "cdl"
    corner: str
    vector: str
    amps: float
    bound: float


@dataclass
class KitResult:
    cells: list[str]
    corners: list[str]
    bounds: dict[str, Bound]
    ours: dict[str, dict[str, list[Point]]]          # corner -> our cell -> points
    findings: list[Finding] = field(default_factory=list)
    records: list[KitRecord] = field(default_factory=list)      # the findings' numbers
    highest: list[KitRecord] = field(default_factory=list)      # each cell's largest current a view and corner
    off_rail: list[tuple[KitRecord, str, float]] = field(default_factory=list)   # (vector, output, V): reported
    vectors: dict[str, int] = field(default_factory=dict)       # corner -> vectors run (each view)
    sessions: int = 0                    # kit sessions (the bound's not counted)
    batches: int = 0                     # kit batches (one a worker), each run once a corner unless split
    splits: int = 0                      # sessions split in two (measure_batch)
    failures: list[tuple[str, str, str]] = field(default_factory=list)   # (cell, corner, error)
    ngspice_s: float = 0.0               # the kit sessions' wall seconds, summed
    wall_s: float = 0.0
    cpu_s: float = 0.0                   # CPU seconds, user + system, of every process (ngspice and Python)
    workers: int = 1


def off_rail(cell: str, view: str, corner: Corner, points: list[Point], bound_amps: float,
             three_state: dict[str, str] | None = None) -> list[tuple[KitRecord, str, float]]:
    """Outputs at DC between LOGIC_LOW and LOGIC_HIGH of Vdd (signoff/verify.py's logic levels), a
    three-state output not counted while its Liberty three_state condition holds (it is Z, open).
    Reported beside the findings, not judged."""
    from signoff.verify import eval_function
    out = []
    for p in points:
        for o, v in p.outputs.items():
            if not LOGIC_LOW * corner.vdd < v < LOGIC_HIGH * corner.vdd:
                continue
            if three_state and o in three_state and eval_function(three_state[o], p.vector):
                continue
            out.append((KitRecord(cell, view, corner.name, vector_name(p.vector), p.amps, bound_amps), o, v))
    return out


_KIT: dict[str, object] = {}           # set in the parent before the fork


def _cpu() -> float:
    """CPU seconds (user + system) of this process and of its children waited for."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def _kit_part(args: tuple[int, list[list[str]]]) -> KitResult:
    """One worker: its batches of cells (most often one), both schematics each, each batch in one
    session a corner (measure_batch), in the worker's run folder."""
    start = _cpu()
    worker, batches = args
    kit: dict[str, KitCell] = _KIT["kit"]              # type: ignore[assignment]
    bounds: dict[str, Bound] = _KIT["bounds"]          # type: ignore[assignment]
    corners: list[Corner] = _KIT["corners"]            # type: ignore[assignment]
    folder = Path(_KIT["run"]) / f"w{worker}"          # type: ignore[arg-type]
    res = KitResult([c for b in batches for c in b], [c.name for c in corners], bounds, {}, batches=len(batches))
    for k, part in enumerate(batches):
        netlist = kit_netlist(part, folder / f"b{k}" / "kit_cells.spice")
        items = [Item(netlist, (name, name + CDL_SUFFIX), kit[name].pins) for name in part]
        for corner in corners:
            got = measure_batch(items, corner, folder / f"b{k}" / corner.name)
            res.sessions += got.sessions
            res.splits += got.splits
            res.ngspice_s += got.seconds
            res.failures += [(part[i], corner.name, e) for i, e in sorted(got.errors.items())]
            bound = bounds[corner.name]
            for name, views in zip(part, got.points):
                if views is None:
                    continue
                for view, points in zip(("spice", "cdl"), views):
                    res.vectors[corner.name] = res.vectors.get(corner.name, 0) + len(points)
                    res.findings += judge(name, points, bound, view)
                    for p in points:
                        if p.amps > bound.amps:
                            res.records.append(KitRecord(name, view, corner.name, vector_name(p.vector), p.amps,
                                                         bound.amps))
                    res.off_rail += off_rail(name, view, corner, points, bound.amps, kit[name].three_state)
                    top = max(points, key=lambda p: p.amps)
                    res.highest.append(KitRecord(name, view, corner.name, vector_name(top.vector), top.amps,
                                                 bound.amps))
    res.cpu_s = _cpu() - start
    return res


def run_kit(run: Path, jobs: int = 1, corners: tuple[Corner, ...] = tech.CORNERS,
            cell_names: list[str] | None = None) -> KitResult:
    """Every combinational kit cell (or `cell_names` of them), both schematics, at each corner, against
    our library's bound at that corner. The cells, sorted by their number of inputs then name, are cut
    (cut()) into min(jobs, cores) batches (more only where a batch would exceed MAX_DUTS), each run in
    one ngspice session a corner; one worker process a batch, never more than min(jobs, cores) (a
    worker with more batches runs them one after the other, the largest work first spread first)."""
    start, cpu0 = time.monotonic(), _cpu()
    run = Path(run)
    kit = kit_combinational()
    names = sorted(kit) if cell_names is None else sorted(c for c in set(cell_names) if c in kit)
    jobs = max(1, min(jobs, os.cpu_count() or 1))
    ours = library_sweep(corners, run / "ours", jobs)
    bounds = {c.name: bound_from(c, ours[c.name]) for c in corners}
    order = sorted(names, key=lambda c: (len(kit[c].inputs), c))
    work = [(2 ** len(kit[c].inputs), 2) for c in order]
    starts = cut(work, jobs, MAX_DUTS)
    ends = starts[1:] + [len(order)]
    batches = sorted(((batch_work(work[a:b]), order[a:b]) for a, b in zip(starts, ends)), key=lambda wb: -wb[0])
    workers = min(jobs, len(batches))
    shares: list[tuple[int, list[list[str]]]] = [(0, []) for _ in range(workers)]
    for w, batch in batches:                  # the largest work first, to the least loaded worker
        k = min(range(workers), key=lambda n: shares[n][0])
        shares[k] = (shares[k][0] + w, shares[k][1] + [batch])
    _KIT.update(kit=kit, bounds=bounds, corners=list(corners), run=run)
    parts = [(n, share) for n, (_, share) in enumerate(shares)]
    cpu_before_pool = _cpu() - cpu0
    try:
        if workers <= 1:
            results = [_kit_part(p) for p in parts]
        else:
            with multiprocessing.get_context("fork").Pool(workers) as pool:
                results = pool.map(_kit_part, parts, chunksize=1)
    finally:
        _KIT.clear()
    total = KitResult(names, [c.name for c in corners], bounds, ours, workers=max(1, workers))
    for r in results:
        total.findings += r.findings
        total.records += r.records
        total.highest += r.highest
        total.off_rail += r.off_rail
        total.sessions += r.sessions
        total.batches += r.batches
        total.splits += r.splits
        total.failures += r.failures
        total.ngspice_s += r.ngspice_s
        for k, v in r.vectors.items():
            total.vectors[k] = total.vectors.get(k, 0) + v
    total.findings.sort(key=lambda f: (f.cell, f.detail, f.node))
    total.failures.sort()
    total.wall_s = time.monotonic() - start
    # in one process every CPU second is this process's or its children's; with a pool, this process's
    # own until the fork and each worker's, counted in the worker
    total.cpu_s = _cpu() - cpu0 if workers <= 1 else cpu_before_pool + sum(r.cpu_s for r in results)
    return total


# --------------------------------------------------------------------------------------------
# The report
# --------------------------------------------------------------------------------------------

def report_text(res: KitResult) -> str:
    lines = [f"# {CHECK} over {tech.KIT_LIBRARY}", "",
             "Written by kontaktlint.checks.static_current.kit_report (rules in its docstring). Every "
             "combinational cell of the kit's Liberty held at DC, every input vector, from the kit's SPICE "
             "and CDL schematics side by side; the cells in batches, one a worker, each batch in one ngspice "
             "session a corner (each DUT with sources of its own); inputs at 0 or Vdd, "
             "outputs open, VPB on VPWR, VNB on VGND. The current of a vector is what the sources at Vdd "
             "deliver (VPWR with VPB, other power pins, inputs at 1).", "",
             "## The bound", "",
             f"MULTIPLE ({MULTIPLE:g}) x the largest per-vector current of our cells (their schematics, "
             "every vector) at the corner:", "",
             "| corner | our largest | cell | vector | bound |", "|---|---|---|---|---|"]
    for corner in res.corners:
        b = res.bounds[corner]
        lines.append(f"| {corner} | {b.leak_amps:.3g} A | {b.cell} | {b.vector or '(no inputs)'} | {b.amps:.3g} A |")
    under = [r for r in res.highest if r.amps <= r.bound]
    widest = max(under, key=lambda r: r.amps / res.bounds[r.corner].leak_amps, default=None)
    if widest is not None:
        lines += ["", f"Why {MULTIPLE:g}: the kit cell that leaks most without a finding, {tech.kit_short(widest.cell)} "
                  f"({widest.view}, {widest.corner}, {widest.vector or 'no inputs'}), draws "
                  f"{widest.amps / res.bounds[widest.corner].leak_amps:.3g}x our largest (the last table); a DC "
                  "path through on devices draws tens of uA, more than 10^4 x the bound (the notes' pseudo-nMOS "
                  "inverter and a NAND2 with a pull-up gate on VGND, tests/test_68_static_current.py)."]
    lines += ["", "Our cells, largest current per corner (A):", "",
              "| cell | " + " | ".join(res.corners) + " |", "|---|" + "---|" * len(res.corners)]
    for cell in cells.CELLS:
        row = [max((p.amps for p in res.ours[c][cell]), default=0.0) for c in res.corners]
        lines.append(f"| {cell} | " + " | ".join(f"{a + 0.0:.3g}" for a in row) + " |")
    per_view = Counter(r.view for r in res.records)
    lines += ["", "## The run", "",
              f"- cells: {len(res.cells)} combinational cells of {tech.pdk_paths()['kit_lib_tt'].name}; "
              f"corners: {', '.join(res.corners)}; views: spice, cdl",
              f"- ngspice sessions: {res.sessions} ({res.batches} batches x {len(res.corners)} corners, "
              f"{res.splits} split); our cells' bound: one more a corner; vectors run (both views): "
              + ", ".join(f"{c} {res.vectors.get(c, 0)}" for c in res.corners),
              f"- cells not run: {len(res.failures)}"
              + "".join(f"\n  - {tech.kit_short(c)} {k}: {e}" for c, k, e in res.failures),
              f"- findings: {len(res.findings)} in {len({f.cell for f in res.findings})} cells "
              f"(spice view {per_view.get('spice', 0)}, cdl view {per_view.get('cdl', 0)})",
              f"- time: {res.wall_s:.0f} s wall on {res.workers} workers, {res.cpu_s:.0f} s CPU (every process, "
              f"ngspice and Python), ngspice {res.ngspice_s:.0f} s wall summed over the sessions", ""]
    lines += kind_table(res.findings, KINDS, KIT_VERDICT)
    if res.records:
        lines += ["", f"## Worst examples (the {WORST} largest currents over the bound)", "",
                  "| cell | view | corner | vector | current A | x bound |", "|---|---|---|---|---|---|"]
        for r in sorted(res.records, key=lambda r: (-r.amps / r.bound, r.cell, r.view, r.corner, r.vector))[:WORST]:
            lines.append(f"| {tech.kit_short(r.cell)} | {r.view} | {r.corner} | {r.vector or '(no inputs)'} | "
                         f"{r.amps:.3g} | {r.amps / r.bound:.3g} |")
    lines += ["", "## Outputs off the rails (reported, not judged)", "",
              f"An output between {LOGIC_LOW:g} and {LOGIC_HIGH:g} of Vdd at DC (a three-state output while its "
              f"Liberty three_state holds is open, not counted): {len(res.off_rail)} (vector, output) points, in "
              f"{len({(r.cell, r.view) for r, _, _ in res.off_rail})} cell view(s).", ""]
    if res.off_rail:
        lines += ["| cell | view | corner | vector | output | V | current A |", "|---|---|---|---|---|---|---|"]
        for r, o, v in sorted(res.off_rail, key=lambda x: (x[0].cell, x[0].view, x[0].corner, x[0].vector))[:3 * WORST]:
            lines.append(f"| {tech.kit_short(r.cell)} | {r.view} | {r.corner} | {r.vector or '(no inputs)'} | {o} | {v:.3f} | "
                         f"{r.amps:.3g} |")
        if OFF_RAIL_NOTE:
            lines += ["", OFF_RAIL_NOTE]
    under = [r for r in res.highest if r.amps <= r.bound]
    lines += ["", f"## Largest below the bound (the {WORST} cells closest to it, per view and corner)", "",
              "| cell | view | corner | vector | current A | x bound | x our largest |",
              "|---|---|---|---|---|---|---|"]
    for r in sorted(under, key=lambda r: (-r.amps / r.bound, r.cell, r.view, r.corner, r.vector))[:WORST]:
        lines.append(f"| {tech.kit_short(r.cell)} | {r.view} | {r.corner} | {r.vector or '(no inputs)'} | {r.amps:.3g} | "
                     f"{r.amps / r.bound:.3g} | {r.amps / res.bounds[r.corner].leak_amps:.3g} |")
    return "\n".join(lines) + "\n"


def kit_report(out_path: Path, jobs: int = 1, run: Path | None = None,
               corners: tuple[Corner, ...] = tech.CORNERS) -> KitResult:
    """Run the kit's combinational cells (run_kit) and write the report to out_path
    (reports/kit_static_current.md)."""
    run = Path(run) if run else REPO / "build" / "run" / CHECK
    res = run_kit(run, jobs, corners)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report_text(res))
    return res
