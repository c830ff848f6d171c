"""ngspice characterization of the kontakt_sc cells from their R+C extracted netlists.

One ngspice session per cell and corner: the bench (signoff/ngspice/*_bench.sp) loops in its
.control block over every input slew and output load (alter/let), so the models load once.

Conventions, the same as the kit's Liberty (sky130_fd_sc_hd, checked in tests/test_60_liberty.py):
- delays from 50 % of the input to 50 % of the output (input/output_threshold_pct_* = 50);
- transitions 20 % -> 80 % of the swing, reported as measured (slew_derate_from_library = 1.0,
  slew_lower/upper_threshold_pct_* = 20/80); the input ramp is linear, its 20-80 % time is the
  table's input slew, so the full ramp lasts slew / 0.6;
- internal energy per output edge = energy drawn from VPWR during that edge minus the load's share
  1/2 C_load Vdd^2 (the kit's tables follow it: fall_power tends to -1/2 C Vdd^2 at large loads);
  leakage during the edge (< 1e-6 pJ) is not subtracted;
- pin capacitance from charge integration: C = Q / Vdd, Q the charge the input source delivers
  during its own ramp (0-100 %), at the middle table point [3][3] (rise: A rising; fall: A falling);
- leakage power = power delivered by every source (VPWR, VPB and the input) at DC, per input state,
  with gmin and abstol lowered to LEAK_GMIN / LEAK_ABSTOL so the devices' leakage is measured.

Units in the result: ns, pF, pJ, nW (the Liberty units).

CLI (the Makefile's main build): `python3 -m signoff.characterize GDS_DIR LIB_DIR CELLS_DIR`
extracts every cell (Magic R+C), characterizes it at every corner, writes LIB_DIR/kontakt_sc__<corner>.lib
and CELLS_DIR/<inv|tap>/<cell>.v.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import cells
from cells import CELLS
from kontaktlint import tech
from kontaktlint.tech import Corner

BENCHES = Path(__file__).resolve().parent / "ngspice"
REPO = Path(__file__).resolve().parent.parent


def bench_kind(cell: str) -> str:
    """The bench that characterizes a cell, from what its source declares (cells.kind, FUNCTION)."""
    kind = cells.kind(cell)
    if kind == "logic" and cells.signal_pins(cell, "input"):
        return "combinational"
    if kind == "tap":
        return "tap"
    if kind in ("fill", "decap", "tie") and not cells.signal_pins(cell, "input"):
        return "static"
    raise CharError(f"no characterization bench for {cell} (kind {kind}, function {cells.function(cell)})")

# NLDM index values per corner: they equal the kit's sky130_fd_sc_hd__inv_2 timing tables in
# sky130_fd_sc_hd__<corner>.lib (index_1: input slew, ns; index_2: output load, pF), so our
# numbers compare point by point (tests/test_60_liberty.py checks them against the kit).
INDEX = {
    "tt_025C_1v80": (
        (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5),
        (0.0005, 0.00147641, 0.00435958, 0.012873, 0.0380118, 0.112242, 0.331431),
    ),
    "ss_100C_1v60": (
        (0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5.0),
        (0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966),
    ),
    "ff_n40C_1v95": (
        (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5),
        (0.0005, 0.00154425, 0.00476943, 0.0147304, 0.0454949, 0.140511, 0.43397),
    ),
}
MID = 3                       # the middle table point [3][3]: pin capacitance, Verilog, sanity checks

# Thresholds, as fractions of Vdd (the kit's Liberty header)
DELAY_TH = 0.5
SLEW_LO, SLEW_HI = 0.2, 0.8
NOMINAL_VDD = 1.8             # tap leakage is also reported here, whatever the corner
# DC leakage points run with these simulator settings (S, A): the default gmin of 1e-12 S on every
# node was measured instead of the devices (up to 17x the devices' leakage at tt). The current
# tolerance stops at 1e-18 A, 1e-3 of the least leakage we publish (inv_2 at ff, 6 fA): below it the
# R+C netlist of a large cell (the AOI, 190 R) finds no Newton solution at some states, only
# ngspice's last resort.
LEAK_GMIN = 1e-24
LEAK_ABSTOL = 1e-18
# A cell without inputs whose DC power is below this is published with 0 leakage: the decaps' DC
# current (the models have no gate tunnelling) comes out as a few aA that changes sign between
# corners and with the solver's tolerances, i.e. below what the bench resolves. 1 fW is ~0.6 fA at 1.8 V.
STATIC_LEAK_FLOOR_NW = 1e-6


class CharError(RuntimeError):
    """ngspice failed, a measurement is missing or the output did not settle."""


def corner_by_name(name: str) -> Corner:
    for corner in tech.CORNERS:
        if corner.name == name:
            return corner
    raise KeyError(f"unknown corner {name}")


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port names of `.subckt cell ...` in netlist (signoff.netgen.subckt reads it)."""
    from signoff.netgen import subckt
    from signoff.magic import ToolError
    try:
        return subckt(netlist, cell)[0]
    except ToolError as exc:
        raise CharError(str(exc)) from None


def _fill(template: str, values: dict[str, object]) -> str:
    """A bench template with its @KEY@ placeholders filled in (every one of them)."""
    text = _fill_text((BENCHES / template).read_text(), values)
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise CharError(f"{template}: unfilled placeholders {sorted(set(left))}")
    return text


def _fill_text(text: str, values: dict[str, object]) -> str:
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    return text


def _run_ngspice(deck_text: str, run: Path) -> tuple[list[list[str]], float]:
    """Write run/bench.sp and .spiceinit, run ngspice once; the echoed result lines, seconds.

    ngspice writes its output and its messages in order into run/ngspice.out (-o). An error, or an
    operating point ngspice found only by its last resorts (failed source stepping, a transient op,
    which can settle off the DC point), fails the run; gmin stepping that fails before another
    method completes is no error. The one exception: the ops of a leakage continuation (between a
    bench's CONTINUATION and END echoes), each followed by its LEAK line; there a last resort is
    returned as a row ["RESORT"] before that op's LEAK row, and the caller reads no figure from that
    op (a Newton solution at a gmin is a DC point wherever it started; a transient op's is not)."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text((BENCHES / ".spiceinit").read_text())
    (run / "bench.sp").write_text(deck_text)
    env = dict(os.environ, TMPDIR="/tmp", OMP_NUM_THREADS="1")
    out = run / "ngspice.out"
    out.unlink(missing_ok=True)
    start = time.monotonic()
    proc = subprocess.run(["ngspice", "-b", "-o", out.name, "bench.sp"], cwd=run, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    seconds = time.monotonic() - start
    log = (out.read_text(errors="replace") if out.exists() else "") + proc.stdout + proc.stderr
    rows, errors, stepping = [], [], False
    for line in log.splitlines():
        words = line.strip().strip('"').split()
        if words and words[0] in ("POINT", "LEAK", "DONE"):
            rows.append(words)
        if words[:1] == ["CONTINUATION"]:
            stepping = True
        elif words[:1] == ["END"]:
            stepping = False
        elif line.lower().startswith("error"):
            errors.append(line)
        elif re.search(r"source stepping failed|transient op started", line, re.I):
            if stepping:
                rows.append(["RESORT"])
            else:
                errors.append(line)
    if proc.returncode != 0 or errors or not rows or rows[-1] != ["DONE"]:
        tail = "\n".join((errors or log.splitlines())[-20:])
        raise CharError(f"ngspice failed in {run} (exit {proc.returncode}):\n{tail}")
    return rows[:-1], seconds


def dc_netlist(netlist: Path, cell: str, out: Path, name: str | None = None) -> Path:
    """The extracted subckt `cell` for DC: each parasitic resistor a short (its nodes one node, named
    by a port where one is among them), each capacitor dropped, the devices as extracted. On the R+C
    netlist the supply currents of the leakage points carry ~1e-14 A of rounding through 0.04 ohm
    resistors, more than a stack's leakage at ff; at DC the resistors drop nothing measurable."""
    from signoff.netgen import subckt
    ports, elements = subckt(netlist, cell)
    parent: dict[str, str] = {}

    def root(n: str) -> str:
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for line in elements:
        words = line.split()
        if words[0][0] in "Rr":
            a, b = root(words[1]), root(words[2])
            if a != b:
                if b in ports and a in ports:
                    raise CharError(f"{netlist}: ports {a} and {b} joined by a resistor")
                keep, drop = (b, a) if b in ports else (a, b)
                parent[drop] = keep
    body = []
    for line in elements:
        words = line.split()
        kind = words[0][0].upper()
        if kind in "RC":
            continue
        if kind not in "XMD":
            raise CharError(f"{netlist}: element {words[0]} is neither a device nor a parasitic")
        nodes = 4 if kind in "XM" else 2
        body.append(" ".join([words[0]] + [root(n) for n in words[1:1 + nodes]] + words[1 + nodes:]))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    name = name or cell           # the subckt's name: the cell's, or another beside the R+C one
    out.write_text("\n".join([f"* {cell}: the DC form of {Path(netlist).name} (signoff/characterize.py)",
                              f".subckt {name} {' '.join(ports)}", *body, f".ends {name}", ""]))
    return out


def _floats(row: list[str], n: int, run: Path) -> list[float]:
    try:
        values = [float(v) for v in row]
    except ValueError:
        values = []
    if len(values) != n:
        raise CharError(f"{run}: bad result line {' '.join(row)!r}")
    return values


def _deck_values(cell: str, netlist: Path, corner: Corner) -> dict[str, object]:
    ports = subckt_ports(netlist, cell)
    return {
        "MODELS": tech.pdk_paths()["models"], "PROCESS": corner.process, "TEMP": corner.temp_c,
        "NETLIST": Path(netlist).resolve(), "CELL": cell, "VDD": corner.vdd,
        "PORTS": " ".join(p.lower() for p in ports),
    }


# ---------------------------------------------------------------------------------------------
# Combinational cells: one output, its Liberty function of the inputs
# ---------------------------------------------------------------------------------------------
def logic_value(function: str, state: dict[str, int]) -> int:
    """A Liberty function (! & | and parentheses, our cells' FUNCTION strings) at one input state."""
    text = function.strip()
    if re.search(r"[^A-Za-z0-9_!&|() ]", text):
        raise CharError(f"unsupported function {function!r} (! & | and parentheses only)")
    names = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text))
    if names - set(state):
        raise CharError(f"function {function!r} names {sorted(names - set(state))}, not inputs")
    py = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(py, {"__builtins__": {}}, {k: bool(v) for k, v in state.items()})))


def input_states(inputs: list[str]) -> list[dict[str, int]]:
    """Every input state, the first input the most significant bit (A=0 B=0, A=0 B=1, ...)."""
    return [{p: (n >> (len(inputs) - 1 - k)) & 1 for k, p in enumerate(inputs)}
            for n in range(2 ** len(inputs))]


def when_text(state: dict[str, int]) -> str:
    """A state as a Liberty `when` condition, in the kit's spelling: "!A&B"."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def arcs(cell: str) -> list[dict]:
    """One timing arc per input of a one-output cell: the input switching while the other inputs
    hold the first state (input_states order) in which the output follows it; the sense is the
    function's (an input that is positive in one state and negative in another is refused)."""
    inputs = cells.signal_pins(cell, "input")
    outputs = cells.signal_pins(cell, "output")
    function = cells.function(cell)
    if len(outputs) != 1 or set(function) != set(outputs):
        raise CharError(f"{cell}: the combinational bench takes one output with a function, not {function}")
    out = outputs[0]
    result = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        senses, held = set(), None
        for state in input_states(others):
            low = logic_value(function[out], dict(state, **{pin: 0}))
            high = logic_value(function[out], dict(state, **{pin: 1}))
            if low != high:
                senses.add("positive_unate" if high else "negative_unate")
                held = held or state
        if held is None:
            raise CharError(f"{cell}: {out} does not depend on {pin}")
        if len(senses) != 1:
            raise CharError(f"{cell}: {out} is not unate in {pin}")
        result.append({"related_pin": pin, "output": out, "sense": senses.pop(), "held": held})
    return result


def _arc_block(k: int, arc: dict, inputs: list[str], vdd: float) -> str:
    """The .control text of one arc: hold the other inputs, sweep slews and loads."""
    pin, out = arc["related_pin"].lower(), arc["output"].lower()
    rising_out = arc["sense"] == "positive_unate"       # the output edge when the input rises
    first, second = ("rise", "fall") if rising_out else ("fall", "rise")
    th = vdd * DELAY_TH
    lo, hi = round(vdd * SLEW_LO, 6), round(vdd * SLEW_HI, 6)

    def transition(edge: str) -> str:
        return (f"trig v({out}) val={lo} rise=1 targ v({out}) val={hi} rise=1" if edge == "rise"
                else f"trig v({out}) val={hi} fall=1 targ v({out}) val={lo} fall=1")

    held = " ".join(f"{p}={v}" for p, v in arc["held"].items()) or "nothing"
    lines = [f"* arc {k}: {arc['related_pin']} -> {arc['output']} ({arc['sense']}), held: {held}"]
    for p in inputs:
        if p != arc["related_pin"]:
            level = vdd * arc["held"][p]
            lines.append(f"alter @v{p.lower()}[pulse] = [ {level} {level} 1e-11 1e-11 1e-11 1e-9 1 ]")
    lines += [
        "foreach sl @SLEWS@",
        "  foreach cl @LOADS@",
        "    * t1: the input starts rising; t2: it starts falling; tend: the end of the run. Each half",
        "    * lasts the ramp plus 40 ns/pF of load: the output settles to its rail within it (the",
        "    * bench reads the output at t2 and tend).",
        "    let ramp = $sl / @RAMP_FRACTION@",
        "    let half = ramp + @SETTLE@ + $cl * @SETTLE_PER_F@",
        "    let width = half - ramp",
        "    let tmax = ramp / @RAMP_STEPS@ + @TMAX_FLOOR@ + $cl * 125",
        "    let t1 = 1e-11",
        "    let t2 = t1 + half",
        "    let tend = t2 + half",
        "    let tstop = tend + 1e-12",
        "    let t1r = t1 + ramp",
        "    let t2r = t2 + ramp",
        '    set ramp = "$&ramp"',
        '    set width = "$&width"',
        '    set tmax = "$&tmax"',
        '    set t1 = "$&t1"',
        '    set t2 = "$&t2"',
        '    set tend = "$&tend"',
        '    set tstop = "$&tstop"',
        '    set t1r = "$&t1r"',
        '    set t2r = "$&t2r"',
        "    alter cload = $cl",
        f"    alter @v{pin}[pulse] = [ 0 $vdd $t1 $ramp $ramp $width 1 ]",
        "    tran $tmax $tstop 0 $tmax",
        f"    meas tran dr trig v({pin}) val={th} rise=1 targ v({out}) val={th} {first}=1",
        f"    meas tran df trig v({pin}) val={th} fall=1 targ v({out}) val={th} {second}=1",
        f"    meas tran tr {transition(first)}",
        f"    meas tran tf {transition(second)}",
        "    meas tran er integ i(vpwr) from=$t1 to=$t2",
        "    meas tran ef integ i(vpwr) from=$t2 to=$tend",
        f"    meas tran qr integ i(v{pin}) from=$t1 to=$t1r",
        f"    meas tran qf integ i(v{pin}) from=$t2 to=$t2r",
        f"    meas tran yr find v({out}) at=$t2",
        f"    meas tran yf find v({out}) at=$tend",
        f'    echo "POINT {k} $sl $cl $&dr $&df $&tr $&tf $&er $&ef $&qr $&qf $&yr $&yf"',
        "    destroy all",
        "  end",
        "end",
        f"alter @v{pin}[pulse] = [ 0 0 1e-11 1e-11 1e-11 1e-9 1 ]",
    ]
    return "\n".join(lines)


# Transient settings (s, s per F of load): each half of a run lasts the input ramp plus the settling
# time, long enough for a 3-deep pull-up (the AOI) at ss to come within 0.5 % of its rail; the
# largest time step is ramp / RAMP_STEPS + TMAX_FLOOR + 125 ns per nF of load. Against RAMP_STEPS
# 1600 without the floor (nand2_1 at ss), every figure is within 0.1 % or 0.1 ps (energies 0.3 %
# of a figure of 1 fJ), at half the run time.
RAMP_STEPS = 400
TMAX_FLOOR = 1e-12
SETTLE_S = 1e-9
SETTLE_S_PER_F = 1.2e5


# DC operating points of a leakage state: from ngspice's default gmin down to LEAK_GMIN a decade at a
# time, each point starting from the one before. A state's leakage is read at the least gmin whose
# point is a Newton solution (no last resort) and agrees within LEAK_GMIN_AGREE with the point a
# decade above it, also a Newton solution: gmin no longer moves it. (At ff -40 C the internal node
# between two off pfets of nor2_1 and the AOI carries aA: below ~1e-17 S no Newton solution is found.)
LEAK_STEPS = tuple(float(f"1e-{k}") for k in range(12, 25))
LEAK_GMIN_AGREE = 0.01
LEAK_RESOLUTION_W = 1e-16   # or within 0.1 fW: the bench's resolution (the DC form's supply currents
                            # carry a few 1e-17 A of rounding), 10x below what the Liberty comparison sees


def _leak_block(state: dict[str, int], out: str, inputs: list[str], vdd: float) -> str:
    # reset first: an op starts from the solution before it, and a floating node of a stack at ff
    # (aA through it) left where the state before put it passes ngspice's convergence test at every
    # gmin with a supply current 10x to 100x off (the AOI at ff, A2 alone high: 1.6e-13 A against
    # 6.2e-15 A from a clean start)
    lines = ["reset"] + [f"alter v{p.lower()} dc = {vdd * v}" for p, v in state.items()]
    bits = "".join(str(v) for v in state.values())
    currents = " ".join(f"$&i(v{p.lower()})" for p in inputs)
    lines.append('echo "CONTINUATION"')
    for step in LEAK_STEPS:
        lines += [f"option gmin={step:g} abstol={max(step, LEAK_ABSTOL):g}", "op",
                  f'echo "LEAK {bits} {step:g} $&v({out.lower()}) $&i(vpwr) $&i(vpb) {currents}"', "destroy all"]
    lines.append('echo "END"')
    return "\n".join(lines)


def leak_at_floor(points: list[tuple[float, float, float, bool]], what: str) -> tuple[float, float, float]:
    """(gmin, power W, output V) of a state from its continuation [(gmin, power, output, Newton
    solution?)], gmin falling: at the least gmin whose Newton solution's power agrees within
    LEAK_GMIN_AGREE (or LEAK_RESOLUTION_W) with the Newton solution's a decade above it."""
    best = None
    for (g_hi, p_hi, _, ok_hi), (g_lo, p_lo, v_lo, ok_lo) in zip(points, points[1:]):
        if ok_hi and ok_lo and abs(p_hi - p_lo) <= max(LEAK_GMIN_AGREE * max(abs(p_hi), abs(p_lo)),
                                                       LEAK_RESOLUTION_W):
            best = (g_lo, p_lo, v_lo)
    if best is None:
        raise CharError(f"{what}: no two Newton solutions a decade of gmin apart agree")
    return best


def characterize_combinational(cell: str, netlist: Path, corner: Corner, run: Path) -> dict:
    """Every arc of a one-output cell (arcs()) at every table point, in one ngspice session on the R+C
    netlist, and its leakage at every input state, in one session on the netlist's DC form."""
    slews, loads = INDEX[corner.name]
    vdd = corner.vdd
    inputs = cells.signal_pins(cell, "input")
    cell_arcs = arcs(cell)
    out = cell_arcs[0]["output"]
    function = cells.function(cell)[out]
    states = input_states(inputs)
    values = _deck_values(cell, netlist, corner)
    values.update({
        "INPUTS": "\n".join(f"V{p.lower()} {p.lower()} 0 DC 0 PULSE(0 0 1e-11 1e-11 1e-11 1e-9 1)"
                            for p in inputs),
        "OUT": out.lower(),
        # slews and loads in seconds and farads, written so the echo gives them back unchanged
        "SLEWS": " ".join(f"{s:g}e-9" for s in slews),
        "LOADS": " ".join(f"{c:g}e-12" for c in loads),
        "RAMP_FRACTION": SLEW_HI - SLEW_LO,
        "RAMP_STEPS": RAMP_STEPS, "TMAX_FLOOR": TMAX_FLOOR,
        "SETTLE": SETTLE_S, "SETTLE_PER_F": SETTLE_S_PER_F,
    })
    arcs_text = "\n".join(_arc_block(k, a, inputs, vdd) for k, a in enumerate(cell_arcs))
    leak_text = "\n".join(_leak_block(s, out, inputs, vdd) for s in states)
    # the arc and leakage blocks carry placeholders of their own: they go first, so that the values
    # after them fill those in (_fill replaces in dict order)
    rows, seconds = _run_ngspice(_fill("comb_bench.sp", {"ARCS": arcs_text, "LEAKAGE": "", **values}),
                                 Path(run) / "arcs")
    dc = dc_netlist(netlist, cell, Path(run) / "leakage" / f"{cell}.dc.spice")
    leak_rows, leak_seconds = _run_ngspice(_fill("comb_bench.sp", {"ARCS": "", "LEAKAGE": leak_text,
                                                                   **dict(values, NETLIST=dc.resolve())}),
                                           Path(run) / "leakage")
    rows += leak_rows
    seconds += leak_seconds

    n = len(slews)
    kinds = ("cell_fall", "cell_rise", "fall_transition", "rise_transition", "fall_power", "rise_power")
    tables = [{k: [[0.0] * n for _ in range(n)] for k in kinds} for _ in cell_arcs]
    charge, seen = {}, set()
    slew_key = {f"{s:g}e-9": i for i, s in enumerate(slews)}
    load_key = {f"{c:g}e-12": j for j, c in enumerate(loads)}
    leak, floors, continuation, resort = {}, {}, {}, False
    for row in rows:
        if row[0] == "POINT":
            k, i, j = int(row[1]), slew_key[row[2]], load_key[row[3]]
            d_r, d_f, t_r, t_f, e_r, e_f, q_r, q_f, y_r, y_f = _floats(row[4:], 10, run)
            rising_out = cell_arcs[k]["sense"] == "positive_unate"
            y_low, y_high = (y_f, y_r) if rising_out else (y_r, y_f)
            if not (y_low < 0.005 * vdd and y_high > 0.995 * vdd):
                raise CharError(f"{run}: arc {k} output not settled at slew {row[2]}, load {row[3]} "
                                f"(v({out}) {y_low:.4g} V, {y_high:.4g} V)")
            switching = 0.5 * loads[j] * 1e-12 * vdd ** 2          # J
            # the input's rising half gives the output's `first` edge
            first, second = ("rise", "fall") if rising_out else ("fall", "rise")
            t = tables[k]
            t[f"cell_{first}"][i][j], t[f"cell_{second}"][i][j] = d_r * 1e9, d_f * 1e9
            t[f"{first}_transition"][i][j], t[f"{second}_transition"][i][j] = t_r * 1e9, t_f * 1e9
            # i(vpwr) is negative while VPWR delivers current
            t[f"{first}_power"][i][j] = (-e_r * vdd - switching) * 1e12
            t[f"{second}_power"][i][j] = (-e_f * vdd - switching) * 1e12
            charge[(k, i, j)] = (-q_r, q_f)     # C into the pin while it rises, out while it falls
            seen.add((k, i, j))
        elif row[0] == "RESORT":
            resort = True
        elif row[0] == "LEAK":
            state = {p: int(b) for p, b in zip(inputs, row[1])}
            gmin, vy, ipwr, ipb, *iin = _floats(row[2:], 4 + len(inputs), run)
            # power delivered by VPWR, VPB and the inputs held high (currents flow out of a source
            # that delivers: negative)
            power = -(vdd * ipwr + vdd * ipb + sum(vdd * state[p] * i for p, i in zip(inputs, iin)))
            continuation.setdefault(row[1], []).append((gmin, power, vy, not resort))
            resort = False
    for bits, points in continuation.items():
        state = {p: int(b) for p, b in zip(inputs, bits)}
        gmin, power, vy = leak_at_floor(points, f"{run}: state {when_text(state)}")
        if (vy > 0.5 * vdd) != bool(logic_value(function, state)) or 0.1 * vdd < vy < 0.9 * vdd:
            raise CharError(f"{run}: {out} at {vy:.4g} V in state {when_text(state)}, "
                            f"its function {function} says {logic_value(function, state)}")
        leak[when_text(state)] = power * 1e9                               # nW
        floors[when_text(state)] = gmin
    if len(seen) != len(cell_arcs) * n * n or len(leak) != len(states):
        raise CharError(f"{run}: {len(seen)} of {len(cell_arcs) * n * n} table points, "
                        f"{len(leak)} of {len(states)} leakage states")
    pins = {}
    for k, arc in enumerate(cell_arcs):
        q_rise, q_fall = charge[(k, MID, MID)]
        rise_cap, fall_cap = q_rise / vdd * 1e12, q_fall / vdd * 1e12             # pF
        pins[arc["related_pin"]] = {"rise_capacitance": rise_cap, "fall_capacitance": fall_cap,
                                    "capacitance": 0.5 * (rise_cap + fall_cap)}
    return {
        "cell": cell, "kind": "combinational", "corner": corner.name, "vdd": vdd, "temp": corner.temp_c,
        "netlist": str(netlist), "index_1": list(slews), "index_2": list(loads),
        "arcs": [dict(a, tables=tables[k]) for k, a in enumerate(cell_arcs)],
        "pins": pins, "function": {out: function},
        "leakage": leak, "leakage_avg": sum(leak.values()) / len(leak), "leakage_gmin": floors,
        "ngspice_seconds": seconds,
    }


def characterize_tap(cell: str, netlist: Path, corner: Corner, run: Path, gds: Path | None = None) -> dict:
    """DC current VPWR -> VGND of the tap with its n-well / substrate junction, at the corner's
    supply and at NOMINAL_VDD.

    Magic extracts no junction from a tap, so the bench adds it: the kit's n-well to p-substrate
    diode sky130_fd_pr__model__parasitic__diode_ps2nw (libs.tech/ngspice/parasitics; the combined
    library has no n-well diode, its pw2dn / ps2dn are deep-n-well junctions), with the area and
    perimeter of the merged nwell of gds (klayout.db, layers from tech.LAYERS) and its terminals on
    the nets the layout connects: anode = the p tap's net, cathode = the nwell's net (through the n
    tap), both found by klayout.db connectivity and named by the met1/li1 labels. The corner's
    junction multipliers come from the kit's ngspice/corners/<process>/nonfet.spice. gds defaults
    to build/gds/<cell>.gds (the GDS the library build extracts). A reference diode of the same size
    alone across the same voltage gives the junction's own current (junction_current_a)."""
    import re

    import klayout.db as kdb

    # The junction's current is ~1e-17 A at tt: gmin (1e-12 S by default, on every node) and abstol
    # are lowered well below it (gmin * 1.95 V = 2e-30 A).
    junction_gmin, junction_abstol = 1e-30, 1e-32
    gds = Path(gds) if gds else REPO / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise CharError(f"{cell}: no GDS {gds} for the n-well junction")
    kit = tech.pdk_paths()
    ngspice_dir = kit["pdk"] / "libs.tech" / "ngspice"
    junction_model = ngspice_dir / "parasitics" / "sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice"
    corner_params = ngspice_dir / "corners" / corner.process / "nonfet.spice"
    mults = {}
    for kind in ("a", "p"):
        m = re.search(rf"sky130_fd_pr__model__parasitic__diode_ps2nw__{kind}junction_mult\s*=\s*([-+.\deE]+)",
                      corner_params.read_text() if corner_params.is_file() else "")
        if not m or not junction_model.is_file():
            raise CharError(f"the kit has no n-well junction model ({junction_model}, {corner_params})")
        mults[kind] = float(m.group(1))

    # The junction from the layout: merged nwell area and perimeter, and the nets on either side.
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise CharError(f"{gds}: no cell {cell}")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    lay = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
           for name in ("nwell", "tap", "nsdm", "psdm", "licon", "li1", "mcon", "met1")}
    labels = {name: l2n.make_text_layer(layout.layer(*tech.LAYERS[name]), name)
              for name in ("li1_label", "met1_label")}
    ntap, ptap = lay["tap"] & lay["nsdm"], lay["tap"] & lay["psdm"]
    l2n.register(ntap, "ntap")
    l2n.register(ptap, "ptap")
    for a, b in ((lay["nwell"], ntap), (ntap, lay["licon"]), (ptap, lay["licon"]),
                 (lay["licon"], lay["li1"]), (lay["li1"], lay["mcon"]), (lay["mcon"], lay["met1"]),
                 (lay["li1"], labels["li1_label"]), (lay["met1"], labels["met1_label"])):
        l2n.connect(a, b)
    for layer in list(lay.values()) + [ntap, ptap]:
        l2n.connect(layer)
    l2n.extract_netlist()
    nwell = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["nwell"]))).merged()
    if nwell.is_empty() or ptap.is_empty():
        raise CharError(f"{gds}: {cell} has no nwell or no p tap")
    dbu = layout.dbu
    area_um2 = nwell.area() * dbu * dbu
    perim_um = nwell.perimeter() * dbu
    ports = [p.lower() for p in subckt_ports(netlist, cell)]

    def node(layer: kdb.Region, fallback: str) -> str:
        """The bench node of the net of layer's first shape: its label if that is a port."""
        poly = next(iter(layer.merged().each()))
        # the centre of a trapezoid of the polygon lies inside it, whatever its shape
        point = next(iter(kdb.Region(poly).decompose_trapezoids_to_region().each())).bbox().center()
        net = l2n.probe_net(layer, point)
        name = (net.expanded_name() if net is not None else "").lower()
        return name if name in ports else fallback

    cathode = node(lay["nwell"], "nwell_node")
    anode = node(ptap, "psub_node")
    values = _deck_values(cell, netlist, corner)
    values.update(VNOM=NOMINAL_VDD, JUNCTION_MODEL=junction_model, AJ_MULT=mults["a"],
                  PJ_MULT=mults["p"], AREA=f"{area_um2:.6g}", PERIM=f"{perim_um:.6g}",
                  ANODE=anode, CATHODE=cathode, GMIN=junction_gmin, ABSTOL=junction_abstol)
    rows, seconds = _run_ngspice(_fill("tap_bench.sp", values), run)
    current = {row[1]: _floats(row[2:], 2, run) for row in rows if row[0] == "LEAK"}
    if set(current) != {"corner", "nominal"}:
        raise CharError(f"{run}: missing tap leakage results")
    return {
        "cell": cell, "kind": "tap", "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp_c,
        "netlist": str(netlist), "gds": str(gds),
        "junction": {"model": "sky130_fd_pr__model__parasitic__diode_ps2nw", "area_um2": area_um2,
                     "perimeter_um": perim_um, "anode": anode, "cathode": cathode},
        "leakage_current_a": -current["corner"][0],                     # VPWR -> VGND, A
        "leakage_current_1v8_a": -current["nominal"][0],
        "junction_current_a": -current["corner"][1],                    # the junction alone, A
        "junction_current_1v8_a": -current["nominal"][1],
        "leakage_avg": -current["corner"][0] * corner.vdd * 1e9,        # nW at the corner
        "leakage_1v8_nw": -current["nominal"][0] * NOMINAL_VDD * 1e9,
        "ngspice_seconds": seconds,
    }


def characterize_static(cell: str, netlist: Path, corner: Corner, run: Path) -> dict:
    """A cell without inputs (fill, decap, tie): leakage power = power delivered by every supply at
    DC (LEAK_GMIN / LEAK_ABSTOL; 0 below STATIC_LEAK_FLOOR_NW); each output's DC level must be its
    FUNCTION's constant."""
    vdd = corner.vdd
    pins = cells.pins(cell)
    ports = [p.lower() for p in subckt_ports(netlist, cell)]
    supplies = [p for p in cells.supply_pins(cell)]
    outputs = cells.signal_pins(cell, "output")
    if sorted(p.lower() for p in supplies + outputs) != sorted(ports):
        raise CharError(f"{cell}: extracted ports {ports} are not its declared supplies and outputs")
    level = {p: (vdd if pins[p][1] == "power" else 0.0) for p in supplies}
    values = _deck_values(cell, netlist, corner)
    values.update(
        SOURCES="\n".join(f"V{p.lower()} {p.lower()} 0 {level[p]}" for p in supplies),
        LEAK_GMIN=LEAK_GMIN, LEAK_ABSTOL=LEAK_ABSTOL,
        PRINT=" ".join([f"$&i(v{p.lower()})" for p in supplies] + [f"$&v({p.lower()})" for p in outputs]))
    rows, seconds = _run_ngspice(_fill("static_bench.sp", values), run)
    leak = [r for r in rows if r[0] == "LEAK"]
    if len(leak) != 1:
        raise CharError(f"{run}: no leakage result")
    numbers = _floats(leak[0][1:], len(supplies) + len(outputs), run)
    currents = dict(zip(supplies, numbers))
    levels = dict(zip(outputs, numbers[len(supplies):]))
    function = cells.function(cell)
    for out, v in levels.items():
        want = {"1": vdd, "0": 0.0}.get(function.get(out, ""))
        if want is None or abs(v - want) > 0.1 * vdd:
            raise CharError(f"{run}: {cell} output {out} at {v:.4g} V, its function says {function.get(out)}")
    power_nw = -sum(level[p] * i for p, i in currents.items()) * 1e9
    if abs(power_nw) < STATIC_LEAK_FLOOR_NW:
        power_nw = 0.0
    return {
        "cell": cell, "kind": "static", "corner": corner.name, "vdd": vdd, "temp": corner.temp_c,
        "netlist": str(netlist), "function": function, "output_levels": levels,
        "leakage_avg": power_nw, "ngspice_seconds": seconds,
    }


def characterize(cell: str, netlist: Path, corner: Corner, run: Path, gds: Path | None = None) -> dict:
    """Characterize cell from its extracted netlist at corner, in ONE ngspice session in run/."""
    kind = bench_kind(cell)
    if kind == "combinational":
        return characterize_combinational(cell, netlist, corner, run)
    if kind == "tap":
        return characterize_tap(cell, netlist, corner, run, gds=gds)
    if kind == "static":
        return characterize_static(cell, netlist, corner, run)
    raise CharError(f"no characterization bench for {cell}")


# ---------------------------------------------------------------------------------------------
# The whole library: extraction, characterization at every corner, Liberty and Verilog
# ---------------------------------------------------------------------------------------------
def characterize_library(gds_dir: Path, cells_dir: Path, run: Path,
                         corners=tech.CORNERS, jobs: int | None = None) -> dict[str, list[dict]]:
    """Extract every cell (R+C) and characterize it at every corner, one ngspice process per
    (cell, corner) in its own run folder, min(nproc, jobs) at a time. {corner name: [results]}."""
    from signoff.magic import extract_rc

    run = Path(run)
    names = list(CELLS)
    workers = min(os.cpu_count() or 1, jobs or len(names) * len(corners))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        netlists = dict(zip(names, pool.map(
            lambda c: extract_rc(Path(gds_dir) / f"{c}.gds", c,
                                 Path(cells_dir) / CELLS[c] / f"{c}.spice", run / c / "extract"),
            names)))
        points = [(c, k) for k in corners for c in names]
        results = list(pool.map(
            lambda p: characterize(p[0], netlists[p[0]], p[1], run / p[0] / p[1].name,
                                   gds=Path(gds_dir) / f"{p[0]}.gds"), points))
    by_corner: dict[str, list[dict]] = {k.name: [] for k in corners}
    for (cell, corner), result in zip(points, results):
        by_corner[corner.name].append(result)
    return by_corner


def build(gds_dir: Path, lib_dir: Path, cells_dir: Path, run: Path, jobs: int | None = None) -> list[Path]:
    """The main build's step: Liberty per corner into lib_dir, Verilog models into cells_dir."""
    from signoff import liberty, verilog

    by_corner = characterize_library(gds_dir, cells_dir, run, jobs=jobs)
    areas = {cell: liberty.cell_area(Path(gds_dir) / f"{cell}.gds", cell) for cell in CELLS}
    written = []
    for corner in tech.CORNERS:
        written.append(liberty.write_liberty(by_corner[corner.name], areas, corner,
                                             Path(lib_dir) / liberty.lib_name(corner)))
    tt = Path(lib_dir) / liberty.lib_name(corner_by_name("tt_025C_1v80"))
    for cell in CELLS:
        written.append(verilog.write_model(tt, cell, Path(cells_dir) / CELLS[cell] / f"{cell}.v"))
    for corner, results in by_corner.items():
        for r in results:
            print(f"{r['cell']} {corner}: ngspice {r['ngspice_seconds']:.1f} s")
    return written


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m signoff.characterize", description=__doc__.split("\n")[0])
    parser.add_argument("gds_dir", type=Path)
    parser.add_argument("lib_dir", type=Path)
    parser.add_argument("cells_dir", type=Path)
    parser.add_argument("--run", type=Path, default=REPO / "build" / "run" / "characterize")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    for path in build(args.gds_dir, args.lib_dir, args.cells_dir, args.run, args.jobs):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
