"""The R+C extracted cells in ngspice, checked against the committed views.

inv_2, at tt and at ss: for every input vector the DC output equals the function of the Verilog
model (cells/inv/kontakt_sc__inv_2.v); one transient of its own (a PWL ramp, not the
characterization bench) at the middle table point [3][3] gives both arcs' 50 % delays, each
within 5 % or 2 ps (whichever larger) of the committed Liberty at that corner.
tap_1, at 1.8 V: the DC current VPWR -> VGND stays below 1 pA. Magic extracts no device and no
well junction in a tap, so any current is a DC path (a resistor or short) between the rails.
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
TAP = "kontakt_sc__tap_1"
REL_TOL, ABS_TOL_NS = 0.05, 0.002
TAP_LEAK_BOUND_A = 1e-12
NOMINAL_VDD = 1.8


@pytest.fixture(scope="module")
def netlists(built, run_dir):
    run = run_dir("sim40_extract")
    return {cell: extract_rc(built / f"{cell}.gds", cell, cells.view(cell, "spice"), run / cell)
            for cell in (INV, TAP)}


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


def result(out: str, key: str) -> list[float]:
    m = re.search(rf'^"?{key} ([^"\n]*)"?$', out, re.M)   # ngspice quotes an echoed vector
    assert m, f"no {key} line in the ngspice output"
    return [float(v) for v in m.group(1).split()]


@pytest.mark.parametrize("corner", tech.CORNERS, ids=lambda c: c.name)
def test_inverter_extracted(kit, netlists, run_dir, corner):
    run = run_dir(f"sim40_{corner.name}")
    lib = liberty.read_liberty(REPO / "lib" / liberty.lib_name(corner))
    i1, i2, rise = liberty.table(lib, INV, "Y", "cell_rise")
    _, _, fall = liberty.table(lib, INV, "Y", "cell_fall")
    assert (i1, i2) == (list(INDEX[corner.name][0]), list(INDEX[corner.name][1]))
    slew_ns, load_pf = i1[MID], i2[MID]
    vdd = corner.vdd
    ramp = slew_ns / 0.6            # the 20-80 % slew of a linear 0-100 % ramp
    ports = " ".join(p.lower() for p in subckt_ports(netlists[INV], INV))
    t_up, t_down, t_end = 0.2, 4.0, 8.0
    deck = f"""* inv_2 check at {corner.name}
.lib "{kit['models']}" {corner.process}
.include "{netlists[INV]}"
.temp {corner.temp_c}
Vpwr vpwr 0 {vdd}
Vpb vpb 0 {vdd}
Vgnd vgnd 0 0
Vnb vnb 0 0
Vin a 0 PWL(0 0 {t_up}n 0 {t_up + ramp}n {vdd} {t_down}n {vdd} {t_down + ramp}n 0)
Xdut {ports} {INV}
Cl y 0 {load_pf}p
.control
dc vin 0 {vdd} {vdd}
echo "DCOUT $&v(y)"
destroy all
tran 0.2p {t_end}n
meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
echo "DELAYS $&tplh $&tphl"
echo "DONE"
.endc
.end
"""
    out = run_deck(run, deck)

    names, function = model_function(cells.view(INV, "v"), "Y")
    assert names == ["A"]
    for a, vy in zip((0, 1), result(out, "DCOUT")):
        want = function(A=a)
        level = 1 if vy > 0.9 * vdd else 0 if vy < 0.1 * vdd else None
        assert level == want, f"{corner.name}: A={a} gives Y={vy:.3f} V, the model says {want}"

    tplh, tphl = (t * 1e9 for t in result(out, "DELAYS"))
    for arc, got, want in (("cell_rise", tplh, rise[MID][MID]), ("cell_fall", tphl, fall[MID][MID])):
        tol = max(REL_TOL * abs(want), ABS_TOL_NS)
        assert abs(got - want) <= tol, (
            f"{corner.name} {arc} at slew {slew_ns} ns, load {load_pf} pF: transient {got * 1e3:.2f} ps, "
            f"Liberty {want * 1e3:.2f} ps (tolerance {tol * 1e3:.2f} ps)")


def test_tap_leakage(kit, netlists, run_dir):
    run = run_dir("sim40_tap")
    corner = tech.CORNERS[0]
    ports = " ".join(p.lower() for p in subckt_ports(netlists[TAP], TAP))
    assert sorted(ports.split()) == ["vgnd", "vpwr"]
    deck = f"""* tap_1 leakage at {NOMINAL_VDD} V
.lib "{kit['models']}" {corner.process}
.include "{netlists[TAP]}"
.temp {corner.temp_c}
Vpwr vpwr 0 {NOMINAL_VDD}
Vgnd vgnd 0 0
Xdut {ports} {TAP}
.control
op
echo "ILEAK $&i(vpwr)"
echo "DONE"
.endc
.end
"""
    (current,) = result(run_deck(run, deck), "ILEAK")
    assert abs(current) < TAP_LEAK_BOUND_A, (
        f"tap_1 draws {abs(current):.3e} A from VPWR to VGND at {NOMINAL_VDD} V "
        f"(bound {TAP_LEAK_BOUND_A:.0e} A): a DC path between the rails")
