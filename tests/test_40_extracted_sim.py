"""The R+C extracted cells in ngspice, checked against the committed views.

Every logic cell, at every corner: for every input vector (all 2^n) the DC output equals the
function of its Verilog model (cells/<family>/<cell>.v); then, for each input, one transient of its
own (a PWL ramp, not the characterization bench; the other inputs at the model's first sensitizing
state) at the middle table point [3][3] gives the arc's two 50 % delays, each within 5 % or 2 ps
(whichever larger) of the committed Liberty at that corner.
(The tap's DC test is in test_41_tap.py.)
The gate itself (delay_agrees) at its edges, on committed Liberty figures: 5.1 % over or under
fails, 4.9 % passes; for a figure whose 5 % is under 2 ps, 2.1 ps off fails, 1.9 ps passes.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import cells

import pytest

from kontaktlint import tech
from signoff import liberty
from signoff.characterize import BENCHES, INDEX, MID, subckt_ports
from signoff.magic import extract_rc

REPO = Path(__file__).resolve().parent.parent
INV = "kontakt_sc__inv_2"
REL_TOL, ABS_TOL_NS = 0.05, 0.002


LOGIC = tuple(c for c in cells.CELLS if cells.kind(c) == "logic")


@pytest.fixture(scope="module")
def netlists(built, run_dir):
    run = run_dir("sim40_extract")
    return {cell: extract_rc(built / f"{cell}.gds", cell, cells.view(cell, "spice"), run / cell)
            for cell in LOGIC}


def model_function(vfile: Path, output: str):
    """The model's `assign OUT = expr;` as a Python function of its inputs (0/1)."""
    m = re.search(rf"assign\s+{output}\s*=\s*([^;]+);", vfile.read_text())
    assert m, f"{vfile}: no assign for {output}"
    expr = m.group(1)
    names = sorted(set(re.findall(r"[A-Za-z_]\w*", expr)))
    assert re.fullmatch(r"[\w\s~&|^()]+", expr), expr
    return names, lambda **v: eval(f"({expr}) & 1", {}, dict(v))


def run_deck(run: Path, text: str) -> str:
    (run / ".spiceinit").write_text((BENCHES / ".spiceinit").read_text())
    (run / "check.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "check.sp"], cwd=run, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, errors="replace")
    (run / "ngspice.out").write_text(proc.stdout + proc.stderr)
    assert proc.returncode == 0, proc.stderr[-2000:]
    assert "DONE" in proc.stdout, f"ngspice did not finish, see {run / 'ngspice.out'}"
    return proc.stdout


def delay_agrees(got_ns: float, want_ns: float) -> tuple[bool, float]:
    """The extracted-delay gate: (got within tolerance of the Liberty figure, tolerance in ns), the
    tolerance being 5 % of the Liberty figure or 2 ps, whichever is larger."""
    tol = max(REL_TOL * abs(want_ns), ABS_TOL_NS)
    return abs(got_ns - want_ns) <= tol, tol


def result(out: str, key: str) -> list[float]:
    m = re.search(rf'^"?{key} ([^"\n]*)"?$', out, re.M)   # ngspice quotes an echoed vector
    assert m, f"no {key} line in the ngspice output"
    return [float(v) for v in m.group(1).split()]


def sensitizing(function, names: list[str], pin: str) -> dict[str, int] | None:
    """The first state of the other inputs (binary order, first name most significant) in which
    the model's output follows `pin`."""
    others = [n for n in names if n != pin]
    for bits in range(2 ** len(others)):
        state = {n: (bits >> (len(others) - 1 - k)) & 1 for k, n in enumerate(others)}
        if function(**state, **{pin: 0}) != function(**state, **{pin: 1}):
            return state
    return None


@pytest.mark.parametrize("corner", tech.CORNERS, ids=lambda c: c.name)
@pytest.mark.parametrize("cell", LOGIC)
def test_logic_cell_extracted(kit, netlists, run_dir, cell, corner):
    """Every input vector at DC against the Verilog model's function, then each input's arc at
    [3][3] (the others at the model's first sensitizing state) against the committed Liberty."""
    run = run_dir(f"sim40_{cell}_{corner.name}")
    lib = liberty.read_liberty(REPO / "lib" / liberty.lib_name(corner))
    names, function = model_function(cells.view(cell, "v"), "Y")
    assert names == sorted(cells.signal_pins(cell, "input")), names
    vdd = corner.vdd
    vectors = [{n: (bits >> (len(names) - 1 - k)) & 1 for k, n in enumerate(names)} for bits in range(2 ** len(names))]
    ports = " ".join(p.lower() for p in subckt_ports(netlists[cell], cell))
    i1, i2, _ = liberty.table(lib, cell, "Y", "cell_rise")
    assert (i1, i2) == (list(INDEX[corner.name][0]), list(INDEX[corner.name][1]))
    slew_ns, load_pf = i1[MID], i2[MID]
    ramp = slew_ns / 0.6            # the 20-80 % slew of a linear 0-100 % ramp
    t_up, t_down, t_end = 0.2, 3.0, 6.0
    control = []
    for vec in vectors:
        control += [f"alter v{n.lower()} dc = {vdd * b}" for n, b in vec.items()]
        control += ["op", f'echo "DCOUT {"".join(map(str, vec.values()))} $&v(y)"', "destroy all"]
    arcs = {}
    for pin in names:
        held = sensitizing(function, names, pin)
        assert held is not None, f"{cell}: the model's Y does not depend on {pin}"
        arcs[pin] = held
        for n in names:
            wave = (f"pwl(0 0 {t_up}n 0 {t_up + ramp}n {vdd} {t_down}n {vdd} {t_down + ramp}n 0)" if n == pin
                    else f"pwl(0 {vdd * held[n]} {t_end}n {vdd * held[n]})")
            control.append(f"alter @v{n.lower()}[pwl] = {wave[3:].replace('(', '[ ').replace(')', ' ]')}")
        up, down = ("rise", "fall") if function(**held, **{pin: 1}) else ("fall", "rise")
        control += [f"tran 0.2p {t_end}n",
                    f"meas tran d_up trig v({pin.lower()}) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} {up}=1",
                    f"meas tran d_down trig v({pin.lower()}) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} {down}=1",
                    f'echo "DELAYS {pin} {up} $&d_up $&d_down"', "destroy all"]
    sources = "\n".join(f"V{n.lower()} {n.lower()} 0 DC 0 PWL(0 0 {t_end}n 0)" for n in names)
    newline = "\n"
    deck = f"""* {cell} check at {corner.name}
.lib "{kit['models']}" {corner.process}
.include "{netlists[cell]}"
.temp {corner.temp_c}
Vpwr vpwr 0 {vdd}
Vpb vpb 0 {vdd}
Vgnd vgnd 0 0
Vnb vnb 0 0
{sources}
Xdut {ports} {cell}
Cl y 0 {load_pf}p
.control
{newline.join(control)}
echo "DONE"
.endc
.end
"""
    out = run_deck(run, deck)

    dc = dict(re.findall(r'^"?DCOUT (\d+) ([-+0-9.eE]+)"?$', out, re.M))
    assert len(dc) == len(vectors), f"{len(dc)} of {len(vectors)} DC vectors"
    for vec in vectors:
        vy = float(dc["".join(map(str, vec.values()))])
        want = function(**vec)
        level = 1 if vy > 0.9 * vdd else 0 if vy < 0.1 * vdd else None
        assert level == want, f"{cell} {corner.name}: {vec} gives Y={vy:.3f} V, the model says {want}"

    found = re.findall(r'^"?DELAYS (\w+) (rise|fall) ([-+0-9.eE]+) ([-+0-9.eE]+)"?$', out, re.M)
    assert sorted(f[0] for f in found) == sorted(names)
    for pin, up, d_up, d_down in found:
        down = "fall" if up == "rise" else "rise"
        for edge, got in ((up, float(d_up) * 1e9), (down, float(d_down) * 1e9)):
            want = liberty.table(lib, cell, "Y", f"cell_{edge}", pin)[2][MID][MID]
            ok, tol = delay_agrees(got, want)
            assert ok, (
                f"{cell} {corner.name} {pin} cell_{edge} at slew {slew_ns} ns, load {load_pf} pF (held "
                f"{arcs[pin]}): transient {got * 1e3:.2f} ps, Liberty {want * 1e3:.2f} ps (tolerance {tol * 1e3:.2f} ps)")


def test_delay_gate_values():
    assert (REL_TOL, ABS_TOL_NS) == (0.05, 0.002)


def _committed(kind: str, i: int, j: int) -> float:
    lib = liberty.read_liberty(REPO / "lib" / liberty.lib_name(tech.CORNERS[0]))
    return liberty.table(lib, INV, "Y", kind)[2][i][j]


@pytest.mark.parametrize("change,fails", [(+5.1, True), (-5.1, True), (+4.9, False), (-4.9, False)],
                         ids=["+5.1%", "-5.1%", "+4.9%", "-4.9%"])
@pytest.mark.parametrize("kind", ("cell_rise", "cell_fall"))
def test_delay_gate_relative_edges(kind, change, fails):
    want = _committed(kind, MID, MID)               # the point the transient checks
    assert REL_TOL * want > 1.2 * ABS_TOL_NS, f"{kind}[{MID}][{MID}] = {want} ns: 2 ps would rule"
    ok, tol = delay_agrees(want * (1 + change / 100), want)
    assert ok is not fails, f"{change:+} % of {want} ns against tolerance {tol} ns"
    assert tol == pytest.approx(REL_TOL * want)


@pytest.mark.parametrize("offset_ps,fails", [(+2.1, True), (-2.1, True), (+1.9, False), (-1.9, False)],
                         ids=["+2.1ps", "-2.1ps", "+1.9ps", "-1.9ps"])
@pytest.mark.parametrize("kind", ("cell_rise", "cell_fall"))
def test_delay_gate_absolute_edges(kind, offset_ps, fails):
    want = _committed(kind, 0, 0)                   # fastest slew, smallest load: a few ps
    assert REL_TOL * want < 1.9e-3, f"{kind}[0][0] = {want} ns: 5 % would rule"
    ok, tol = delay_agrees(want + offset_ps * 1e-3, want)
    assert ok is not fails, f"{offset_ps:+} ps on {want} ns against tolerance {tol} ns"
    assert tol == ABS_TOL_NS
