"""Sizing lint: series devices scaled by the number put in series, parallel ones left at unit.

The rule is the notes' (../shared/seeds/000_676c364cd3845b0e.txt line 426, and its figure 2.5, the
CMOS implementation of !(A.B + C.(D+E))): series devices are scaled by the number put in series,
parallel ones are left at unit. This check reads a cell's netlist (the hand-written schematic, or
the netlist Magic extracts from its layout) and compares every device's width with that rule.

Unit widths (UNIT_N, UNIT_P, in um at drive 1). The reference inverter's nfet and pfet widths at
drive 1; a cell of drive strength N (the _N at the end of its name) has unit x N.
  ours:    tech.UNIT_W_N and tech.UNIT_W_P, 0.64 and 0.985 um (our inverters' finger widths).
  the kit: its inv_1's folded nfet and pfet widths from the kit's SPICE
           (tech.pdk_paths()["kit_spice"]): kit_units().
A cell without _N in its name has no drive strength and is not judged (the kit's macro_sparecell);
nor is a cell of drive _0 (the kit's reduced variants a21boi_0, and2_0, einvn_0 ...: no multiple of
the unit, unit x 0 would flag nothing in series and note every device).
The _N of a decap/fill/tap name is its width in sites, not a drive; nothing in those cells is
judged anyway (no device, or only MOS capacitors, or devices on no rail-to-output path, see below).

Devices. An X (or M) element whose model names an nfet or a pfet (sky130_fd_pr__nfet_01v8,
pfet_01v8_hvt, and any *nfet*/*pfet* model such as special_nfet_01v8) with four nodes d g s b and
w= / l=. Other elements (resistors, diodes, instances of other subckts) are not judged and are
counted. Lengths: a file's `.option scale=S` multiplies every number; without one, a number below
1e-3 after its SI suffix is metres (w=0.64u), any other is micrometres (w=0.64, as our schematics
write it, or the kit's w=650000u, i.e. 0.65 under the scale 1e-6 its SPICE was written with).
Widths are compared in integer nanometres, exactly.
  Fingers: devices of one type with the same gate net, the same pair of source/drain nets (either
  way round) and the same length are one device, their widths summed (folded fingers).
  A device whose source and drain are one net (a MOS capacitor, the kit's decaps) is not a switch:
  not judged.
  The length is not judged: a device drawn longer than the reference (the kit's delay cells) is
  still held to the width rule.

Stacks (stacks()). The rails are the supply nets: VPWR and VGND for our cells (as tie_topology
names them); for a kit cell its Liberty pg_pins (primary_power/backup_power: power, e.g. KAPWR,
VPWRIN, LOWLVPWR; primary_ground: ground). The outputs ("ends") are
  - every port that is not a rail and is a source/drain of some FET (the cell's outputs; an input
    that reaches a diffusion, as in a pass gate, counts too), and
  - every internal stage output: a net that is the gate of some device and a source/drain of both
    an nfet and a pfet.
The pull-down is the graph of the nfets (nets as nodes, folded devices as edges), the pull-up that
of the pfets. A rail-to-output path starts on a rail of its own type (ground for nfets, power for
pfets), ends on the first output it reaches and passes only through nets that are neither an output
nor a rail of either type (a simple path). Its length is the number of devices in series along it;
parallel devices between the same two nets are one step. A device's depth k is the largest length
of any rail-to-output path through it: its required width is k x unit x drive.
  Stacks of different depth: the reading is "the deepest path through the device". In the notes'
  AOI the pull-up is pA||pB in series with pC||(pD-pE): pA's paths hold 2 (via pC) or 3 (via
  pD-pE) devices, so pA and pB are scaled by 3, pD and pE by 3, pC by 2; the pull-down nA-nB and
  nC-(nD||nE) all by 2. Scaling by the deepest path keeps every path at least as strong as the
  unit inverter.
  Multi-stage cells: every stage output is an output, so a path ends at its stage's output and each
  stage is judged on its own, against the cell's unit x drive (the rule has no separate drive per
  stage; an internal stage sized below the cell's drive is found, see KIT_VERDICT).
  A device on no rail-to-output path has depth 0: a transmission gate between two outputs, a keeper
  hanging on a node that is not an output (our ties' nin), a chain from one rail to the other (the
  kit's bleeder). It is not in series by this reading.

Kinds (one Finding per folded device; layer "nfet"/"pfet", node = its gate net, x = y = 0: a
netlist has no location; count = the depth k; the detail names the elements, the widths and a
deepest path):
  unscaled_series  a device of depth k >= 2 narrower than k x unit x drive (one grid step, 0.005 um,
                   narrower is a finding; exactly k x unit x drive is clean).
Notes (NOTES; not findings, a separate list: the rule leaves parallel devices at unit, a wider one
is a choice, not a fault):
  wide_parallel    a device of depth 0 or 1 wider than unit x drive (one grid step wider is noted).

API: stacks(elements, ports) -> Stacks (the folded devices with their depths, the outputs);
check_netlist(spice, cell, unit_n, unit_p, drive) -> (findings, notes); check_ours(cell[, spice])
-> (findings, notes) with our units (the schematic, or an extracted netlist of the cell);
kit_report(out_path) -> dict, writing the kit's report (reports/kit_sizing_lint.md):
`python3 -m kontaktlint.checks.sizing_lint [out.md]`.
"""
from __future__ import annotations

import re
import sys
import time
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import cells
from kontaktlint import tech
from kontaktlint.checks import Finding, tie_topology
from signoff import netgen

CHECK = "sizing_lint"
KINDS = {
    "unscaled_series": "a device in a series stack of k >= 2 narrower than k x unit x drive",
}
NOTES = {
    "wide_parallel": "a device not in series wider than unit x drive (noted, not a finding)",
}
KIT_VERDICT = {
    "unscaled_series": "Not a fault of the kit's layout (LVS-clean, timed as drawn in its Liberty): the "
                       "kit keeps series devices at or below 1 x unit x drive (nand2_1: both nfets 0.65 "
                       "= unit), a sizing choice (area, input load) against the notes' rule. On output "
                       "stages that is a real departure from the rule, by design; on internal stages the "
                       "check lacks a rule: an internal stage drives a load inside the cell and is not "
                       "sized to the cell's _N (a drive per stage). Where the kit splits a wide stack "
                       "into copies on separate internal nets (a211oi_4's B1-C1 chains) each copy is "
                       "judged alone, which overstates the deficit but not the count: summed per gate, "
                       "stage output and depth, every such group is still short.",
    "wide_parallel": "Not a fault (a note): the kit widens single devices beyond unit x drive where "
                     "it balances rise and fall or drives a heavy internal load; the rule leaves "
                     "parallel devices at unit and does not forbid wider ones.",
}

POWER = ("VPWR",)          # our rails, as tie_topology names them
GROUND = ("VGND",)
POWER_TYPES = ("primary_power", "backup_power")   # Liberty pg_type of a pull-up rail (kit)
GROUND_TYPES = ("primary_ground",)                # ... of a pull-down rail
KIT_REFERENCE = f"{tech.KIT_LIBRARY}__inv_1"
WORST = 5


def drive(cell: str) -> int | None:
    """The drive strength of a cell: the _N at the end of its name (None: no drive in the name)."""
    m = re.search(r"_(\d+)$", cell)
    return int(m.group(1)) if m else None


# our unit widths (um at drive 1), tech.py's
UNIT_N, UNIT_P = tech.UNIT_W_N, tech.UNIT_W_P


# --------------------------------------------------------------------------------------------
# Netlist reading
# --------------------------------------------------------------------------------------------
_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)
_SCALE = re.compile(r"^\s*\.options?\b.*?\bscale\s*=\s*(\S+)", re.I | re.M)
_FET = re.compile(r"([np])fet", re.I)


def _si(text: str) -> float:
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SI.get((m.group(2) or "").lower(), 1.0)


def length_nm(text: str, scale: float | None = None) -> int:
    """A SPICE length in integer nm (see the docstring: .option scale, SI metres or micrometres)."""
    value = _si(text)
    if scale is not None:
        metres = value * scale
    elif abs(value) < 1e-3:
        metres = value
    else:
        metres = value * 1e-6
    return int(round(metres * 1e9))


def file_scale(spice: Path) -> float | None:
    m = _SCALE.search(Path(spice).read_text(errors="replace"))
    return _si(m.group(1)) if m else None


@dataclass(frozen=True)
class Fet:
    """One FET element line."""
    name: str
    type: str              # "nfet" or "pfet"
    d: str
    g: str
    s: str
    w_nm: int
    l_nm: int


@dataclass(frozen=True)
class Device:
    """Folded fingers: one type, one gate, one pair of source/drain nets (a <= b), one length."""
    type: str
    gate: str
    a: str
    b: str
    w_nm: int
    l_nm: int
    names: tuple[str, ...]

    @property
    def fingers(self) -> int:
        return len(self.names)


@dataclass(frozen=True)
class Stacked:
    device: Device
    depth: int                   # deepest rail-to-output path through it (0: on none)
    path: tuple[str, ...] = ()   # the nets of one deepest path, rail first


@dataclass
class Stacks:
    devices: list[Stacked]
    ends: list[str]                               # the outputs: ports and internal stage outputs
    capacitors: list[Device] = field(default_factory=list)   # source = drain: not judged
    other: list[str] = field(default_factory=list)           # elements that are not FETs


def fets(elements: list[str], scale: float | None = None) -> tuple[list[Fet], list[str]]:
    """(FETs, other element names) of element lines (netgen.subckt)."""
    out: list[Fet] = []
    other: list[str] = []
    for line in elements:
        words = line.split()
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
        pos = [w for w in words if "=" not in w]
        kind = pos[0][0].upper()
        if kind == "X":
            nodes, model = pos[1:-1], pos[-1]
        elif kind == "M":
            nodes, model = pos[1:5], pos[5] if len(pos) > 5 else ""
        else:
            other.append(pos[0])
            continue
        m = _FET.search(model)
        if not m or len(nodes) != 4 or "w" not in params or "l" not in params:
            other.append(pos[0])
            continue
        d, g, s, _ = nodes
        out.append(Fet(pos[0], m.group(1).lower() + "fet", d, g, s,
                       length_nm(params["w"], scale), length_nm(params["l"], scale)))
    return out, other


def fold(items: list[Fet]) -> list[Device]:
    """Fingers of one type, gate, source/drain pair and length summed into one Device."""
    groups: dict[tuple, list[Fet]] = {}
    for f in items:
        a, b = sorted((f.d, f.s))
        groups.setdefault((f.type, f.g, a, b, f.l_nm), []).append(f)
    return [Device(t, g, a, b, sum(f.w_nm for f in fs), l, tuple(f.name for f in fs))
            for (t, g, a, b, l), fs in groups.items()]


def stacks(elements: list[str], ports: list[str], *, power: tuple[str, ...] | set[str] = POWER,
           ground: tuple[str, ...] | set[str] = GROUND, scale: float | None = None) -> Stacks:
    """The folded devices of a subckt with the depth of each (see the docstring), and its outputs."""
    found, other = fets(elements, scale)
    devices = fold(found)
    caps = [d for d in devices if d.a == d.b]
    devices = [d for d in devices if d.a != d.b]
    rails = set(power) | set(ground)
    sd = {"nfet": set(), "pfet": set()}
    gates = set()
    for d in devices:
        sd[d.type] |= {d.a, d.b}
        gates.add(d.gate)
    ends = {p for p in ports if p not in rails and (p in sd["nfet"] or p in sd["pfet"])}
    ends |= {n for n in gates if n not in rails and n in sd["nfet"] and n in sd["pfet"]}

    best: dict[tuple[str, str, str], tuple[int, tuple[str, ...]]] = {}
    for ftype, own in (("nfet", set(ground)), ("pfet", set(power))):
        adj: dict[str, set[str]] = defaultdict(set)
        for d in devices:
            if d.type == ftype:
                adj[d.a].add(d.b)
                adj[d.b].add(d.a)

        def walk(path: list[str]) -> None:
            here = path[-1]
            for nxt in sorted(adj[here]):
                if nxt in rails or nxt in path:
                    continue
                if nxt in ends:
                    full = tuple(path + [nxt])
                    steps = len(full) - 1
                    for u, v in zip(full, full[1:]):
                        key = (ftype,) + tuple(sorted((u, v)))
                        if best.get(key, (0,))[0] < steps:
                            best[key] = (steps, full)
                else:
                    walk(path + [nxt])

        for rail in sorted(own & set(adj)):
            walk([rail])

    out = []
    for d in devices:
        depth, path = best.get((d.type, d.a, d.b), (0, ()))
        out.append(Stacked(d, depth, path))
    return Stacks(out, sorted(ends), caps, other)


# --------------------------------------------------------------------------------------------
# The check
# --------------------------------------------------------------------------------------------
def _nm(value_um: float) -> int:
    return int(round(value_um * 1000))


@dataclass(frozen=True)
class Verdict:
    """One judged device: its kind (a KINDS or NOTES key), the device with its depth, its width and
    the limit it is held to (nm): k x unit x drive for a series device, unit x drive for a note."""
    kind: str
    stacked: Stacked
    w_nm: int
    limit_nm: int


def assess(st: Stacks, unit_n: float, unit_p: float, n_drive: int) -> list[Verdict]:
    """Every device of `st` that is a finding or a note."""
    unit = {"nfet": _nm(unit_n), "pfet": _nm(unit_p)}
    out = []
    for s in st.devices:
        base = unit[s.device.type] * n_drive
        if s.depth >= 2 and s.device.w_nm < s.depth * base:
            out.append(Verdict("unscaled_series", s, s.device.w_nm, s.depth * base))
        elif s.depth < 2 and s.device.w_nm > base:
            out.append(Verdict("wide_parallel", s, s.device.w_nm, base))
    return out


def _finding(v: Verdict, cell: str, unit_um: float, n_drive: int) -> Finding:
    d, s = v.stacked.device, v.stacked
    what = (f"{d.type} {'+'.join(d.names)} gate {d.gate} between {d.a} and {d.b}: W {d.w_nm / 1000:.3f} um"
            + (f" ({d.fingers} fingers)" if d.fingers > 1 else ""))
    if v.kind == "unscaled_series":
        detail = (f"{what} < {s.depth} x {unit_um:.3f} x drive {n_drive} = {v.limit_nm / 1000:.3f} um; "
                  f"{s.depth} in series on {' - '.join(s.path)}")
    else:
        where = f"on {' - '.join(s.path)}" if s.depth else "on no rail-to-output path"
        detail = (f"{what} > {unit_um:.3f} x drive {n_drive} = {v.limit_nm / 1000:.3f} um; "
                  f"not in series ({where})")
    return Finding(CHECK, v.kind, cell, d.gate, d.type, 0.0, 0.0, s.depth, detail)


def judge(st: Stacks, cell: str, unit_n: float, unit_p: float, n_drive: int) -> tuple[list[Finding], list[Finding]]:
    """(findings, notes) of one cell's stacks."""
    findings: list[Finding] = []
    notes: list[Finding] = []
    for v in assess(st, unit_n, unit_p, n_drive):
        f = _finding(v, cell, unit_n if v.stacked.device.type == "nfet" else unit_p, n_drive)
        (findings if v.kind in KINDS else notes).append(f)
    return findings, notes


def check_netlist(spice: Path | str, cell: str, unit_n: float, unit_p: float, drive: int,
                  power: tuple[str, ...] | set[str] = POWER, ground: tuple[str, ...] | set[str] = GROUND,
                  ) -> tuple[list[Finding], list[Finding]]:
    """(findings, notes) of `.subckt cell` in a SPICE file (schematic or Magic's extraction)."""
    ports, elements = netgen.subckt(Path(spice), cell)
    st = stacks(elements, ports, power=power, ground=ground, scale=file_scale(Path(spice)))
    return judge(st, cell, unit_n, unit_p, drive)


def check_ours(cell: str, spice: Path | str | None = None) -> tuple[list[Finding], list[Finding]]:
    """One of our cells with our unit widths: its schematic, or `spice` (e.g. its extracted netlist)."""
    n = drive(cell)
    if not n:
        raise ValueError(f"{cell}: no drive strength (_N, N >= 1) in the name")
    return check_netlist(spice or cells.view(cell, "spice"), cell, UNIT_N, UNIT_P, n)


# --------------------------------------------------------------------------------------------
# The kit, as a report
# --------------------------------------------------------------------------------------------
def kit_units(spice: Path | None = None) -> tuple[float, float]:
    """The kit's unit widths (um at drive 1): its inv_1's folded nfet and pfet widths over its drive."""
    spice = Path(spice or tech.pdk_paths()["kit_spice"])
    ports, elements = netgen.subckt(spice, KIT_REFERENCE)
    st = stacks(elements, ports, scale=file_scale(spice))
    widths = {t: sum(s.device.w_nm for s in st.devices if s.device.type == t) for t in ("nfet", "pfet")}
    n = drive(KIT_REFERENCE)
    return widths["nfet"] / 1000 / n, widths["pfet"] / 1000 / n



def kit_report(out_path: Path | str) -> dict:
    """Judge every kit cell of the kit's SPICE that has a Liberty entry, write the report to out_path.
    Returns the numbers the report gives."""
    t0 = time.process_time()
    paths = tech.pdk_paths()
    spice = paths["kit_spice"]
    in_spice = re.findall(r"^\.subckt\s+(\S+)", spice.read_text(errors="replace"), re.M | re.I)
    lib = tie_topology.liberty_supplies(str(paths["kit_lib_tt"]))
    names = sorted(c for c in set(in_spice) if c in lib)
    unit_n, unit_p = kit_units(spice)
    scale = file_scale(spice)
    findings: list[Finding] = []
    notes: list[Finding] = []
    verdicts: list[tuple[str, Verdict, str]] = []     # (cell, verdict, "output" or "internal" stage)
    skipped: list[str] = []
    devices = 0
    depth_count: Counter = Counter()
    stage: Counter = Counter()
    other: Counter = Counter()
    read_s = judge_s = 0.0
    for name in names:
        n = drive(name)
        if not n:
            skipped.append(name)
            continue
        t = time.process_time()
        ports, elements = netgen.subckt(spice, name)
        read_s += time.process_time() - t
        t = time.process_time()
        pg = lib[name]
        power = {p for p, kind in pg.items() if kind in POWER_TYPES} or set(POWER)
        ground = {p for p, kind in pg.items() if kind in GROUND_TYPES} or set(GROUND)
        st = stacks(elements, ports, power=power, ground=ground, scale=scale)
        judged = assess(st, unit_n, unit_p, n)
        for v in judged:
            f = _finding(v, name, unit_n if v.stacked.device.type == "nfet" else unit_p, n)
            (findings if v.kind in KINDS else notes).append(f)
        judge_s += time.process_time() - t
        devices += len(st.devices)
        other[name] = len(st.other)
        depth_count.update(s.depth for s in st.devices)
        gates = {s.device.gate for s in st.devices}
        stage["through_gate"] += sum(1 for s in st.devices if set(s.path[1:-1]) & gates)
        for v in judged:
            where = "output" if v.stacked.path and v.stacked.path[-1] in ports else "internal"
            verdicts.append((name, v, where))
            if v.kind == "unscaled_series":
                stage[where] += 1
                unit = _nm(unit_n if v.stacked.device.type == "nfet" else unit_p) * n
                stage["at_unit"] += v.w_nm <= unit
    total_s = time.process_time() - t0

    series = sum(n for k, n in depth_count.items() if k >= 2)
    per_cell = Counter(f.cell for f in findings)

    def line(cell: str, v: Verdict) -> str:
        unit = unit_n if v.stacked.device.type == "nfet" else unit_p
        return f"- {tech.kit_short(cell)}: {_finding(v, cell, unit, drive(cell) or 1).detail} (W / limit = {v.w_nm / v.limit_nm:.2f})"

    ratio = lambda cv: (cv[1].w_nm / cv[1].limit_nm, cv[0], cv[1].stacked.device.names)
    worst = {where: sorted((cv for cv in verdicts if cv[1].kind == "unscaled_series" and cv[2] == where),
                           key=ratio)[:WORST] for where in ("output", "internal")}
    widest = sorted((cv for cv in verdicts if cv[1].kind == "wide_parallel"), key=ratio, reverse=True)[:WORST]
    result = {
        "cells": len(names) - len(skipped), "skipped": [tech.kit_short(c) for c in skipped],
        "unit_n": unit_n, "unit_p": unit_p, "devices": devices, "series_devices": series,
        "cells_with_findings": len(per_cell), "findings": dict(Counter(f.kind for f in findings)),
        "notes": dict(Counter(f.kind for f in notes)), "findings_list": findings, "notes_list": notes,
        "output_stage": stage["output"], "internal_stage": stage["internal"], "at_unit": stage["at_unit"],
        "seconds": total_s, "read_seconds": read_s, "judge_seconds": judge_s, "path": Path(out_path),
    }

    lines = [f"# {CHECK} over {tech.KIT_LIBRARY}", "",
             f"- cells judged: {result['cells']} (every subckt of the kit's SPICE with a Liberty entry and a "
             f"drive _N, N >= 1, in its name; {len(set(in_spice))} subckts, {len(lib)} Liberty cells); not judged (no drive, "
             f"or _0, in the name): {', '.join(result['skipped']) or 'none'}",
             f"- unit widths at drive 1, from the kit's {tech.kit_short(KIT_REFERENCE)} (its SPICE, fingers summed): "
             f"nfet {unit_n:.3f} um, pfet {unit_p:.3f} um; a cell of drive N has N x unit (ours, for our cells: "
             f"nfet {UNIT_N:.3f} um, pfet {UNIT_P:.3f} um, tech.UNIT_W_N and UNIT_W_P)",
             "- rule: series devices scaled by the number put in series, parallel ones left at unit "
             "(../shared/seeds/000_676c364cd3845b0e.txt line 426, figure 2.5); a device is held to its deepest "
             "rail-to-output path; each stage of a multi-stage cell is judged on its own "
             "(kontaktlint/checks/sizing_lint.py)",
             f"- folded devices judged: {devices}; in series (depth >= 2): {series}; devices by depth: "
             + ", ".join(f"{k}: {depth_count[k]}" for k in sorted(depth_count))
             + f"; deepest paths passing through a gate net that is not a stage output: {stage['through_gate']}",
             f"- cells with findings: {len(per_cell)}; findings: {len(findings)}; notes: {len(notes)}",
             f"- unscaled_series on an output stage (its path ends on a port): {stage['output']}; on an "
             f"internal stage: {stage['internal']}; not scaled at all (W <= 1 x unit x drive): {stage['at_unit']}",
             f"- elements not judged (resistors, diodes, subckt instances): {sum(other.values())} in "
             f"{sum(1 for v in other.values() if v)} cells",
             f"- CPU time {total_s:.2f} s (reading the subckts with signoff.netgen.subckt {read_s:.2f} s, "
             f"judging {judge_s:.2f} s)",
             "", "| kind | count | cells | what it means | kit at fault, or a rule the check lacks |",
             "|---|---|---|---|---|"]
    for kind, meaning in list(KINDS.items()) + list(NOTES.items()):
        items = [f for f in findings + notes if f.kind == kind]
        label = kind if kind in KINDS else f"{kind} (note)"
        lines.append(f"| {label} | {len(items)} | {len({f.cell for f in items})} | {meaning} | "
                     f"{KIT_VERDICT.get(kind, '')} |")
    lines += ["", "## unscaled_series", ""]
    for where, what in (("output", "on an output stage (the path ends on a port)"),
                        ("internal", "on an internal stage (the path ends on an internal stage output)")):
        lines += [f"Worst examples {what}, the {WORST} narrowest against their limit:", ""]
        lines += [line(c, v) for c, v, _ in worst[where]] or ["- none"]
        lines.append("")
    lines += ["Cells with most findings:", ""]
    lines += [f"- {tech.kit_short(c)}: {n}" for c, n in per_cell.most_common(WORST)] or ["- none"]
    lines += ["", "## wide_parallel (notes)", "", f"Widest against unit x drive ({WORST}):", ""]
    lines += [line(c, v) for c, v, _ in widest] or ["- none"]
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return result


if __name__ == "__main__":
    kit_report(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / "reports" / f"kit_{CHECK}.md")
