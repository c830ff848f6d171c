"""OpenSTA reads each committed Liberty file and times a chain of three inv_2 (tests/cases/inv_chain.v).

For the rising and the falling input: the reported path delay is positive, and every stage's load,
delay and output slew agree with our own NLDM lookup in the Liberty tables (bilinear, the load
being the next pin's rise/fall capacitance or the output load), within 1 % or 0.5 ps.
"""
from __future__ import annotations

import bisect
import os
import re
import subprocess
from pathlib import Path

import pytest

from kontaktlint import tech
from signoff import liberty
from signoff.characterize import INDEX, MID

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "signoff/sta/inv_chain.tcl"
NETLIST = REPO / "tests/cases/inv_chain.v"
INV = "kontakt_sc__inv_2"
STAGES = 3
REL_TOL, ABS_NS = 0.01, 0.0005
STAGE = re.compile(r"^\s*([\d.]+)\s+([\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([\^v])\s+(\S+)\s+\(kontakt_sc__inv_2\)")


def lookup(index_1: list[float], index_2: list[float], values: list[list[float]], x: float, y: float) -> float:
    """Bilinear interpolation (linear extrapolation past the edges), as NLDM delay calculators do."""
    def bracket(axis, v):
        k = min(max(bisect.bisect_right(axis, v) - 1, 0), len(axis) - 2)
        return k, (v - axis[k]) / (axis[k + 1] - axis[k])
    i, fx = bracket(index_1, x)
    j, fy = bracket(index_2, y)
    v00, v01 = values[i][j], values[i][j + 1]
    v10, v11 = values[i + 1][j], values[i + 1][j + 1]
    return (v00 * (1 - fx) * (1 - fy) + v01 * (1 - fx) * fy + v10 * fx * (1 - fy) + v11 * fx * fy)


def close(a: float, b: float) -> bool:
    return abs(a - b) <= max(REL_TOL * abs(b), ABS_NS)


def run_sta(lib_path: Path, run: Path, corner: tech.Corner) -> str:
    """OpenSTA on the chain with one Liberty file; its log (no warnings, no errors)."""
    slew_in, load_out = INDEX[corner.name][0][MID], INDEX[corner.name][1][MID]
    env = dict(os.environ, KL_LIB=str(lib_path), KL_NETLIST=str(NETLIST), KL_TOP="inv_chain",
               KL_SLEW=str(slew_in), KL_LOAD=str(load_out))
    proc = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], cwd=run, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (run / "sta.log").write_text(log)
    assert proc.returncode == 0 and "DONE" in proc.stdout, log[-3000:]
    assert not re.search(r"^(Warning|Error)", log, re.M), log[-3000:]
    return log


def disagreements(log: str, lib_path: Path, corner: tech.Corner) -> list[str]:
    """Every stage load, delay, slew and path arrival of the STA log that is not close() to our own
    lookup in the Liberty at lib_path (which need not be the one STA read)."""
    slew_in, load_out = INDEX[corner.name][0][MID], INDEX[corner.name][1][MID]
    lib = liberty.read_liberty(lib_path)
    tables = {k: liberty.table(lib, INV, "Y", k) for k in liberty.TABLES}
    pin_a = liberty.find_group(liberty.find_cell(lib, INV), "pin", "A")["simple"]
    cap_in = {"^": float(pin_a["rise_capacitance"]), "v": float(pin_a["fall_capacitance"])}

    out: list[str] = []
    reports = log.split("PATH ")[1:]
    assert len(reports) == 2
    for report in reports:
        edge = report.split()[0]
        stages = [STAGE.match(line) for line in report.splitlines()]
        stages = [m for m in stages if m]
        assert len(stages) == STAGES, report
        arrival = float(re.search(r"([-\d.]+)\s+data arrival time", report).group(1))
        assert arrival > 0, report

        slew = slew_in
        total = 0.0
        for n, m in enumerate(stages):
            cap, out_slew, delay, _, out_edge, pin = m.groups()
            rising = out_edge == "^"
            load = cap_in[out_edge] if n < STAGES - 1 else load_out
            if not close(float(cap), load):
                out.append(f"{edge} {pin}: load {cap} pF, expected {load:.6f}")
            want_delay = lookup(*tables["cell_rise" if rising else "cell_fall"], slew, load)
            want_slew = lookup(*tables["rise_transition" if rising else "fall_transition"], slew, load)
            if not close(float(delay), want_delay):
                out.append(f"{corner.name} {edge} {pin}: STA delay {delay} ns, Liberty lookup {want_delay:.6f} ns")
            if not close(float(out_slew), want_slew):
                out.append(f"{corner.name} {edge} {pin}: STA slew {out_slew} ns, Liberty lookup {want_slew:.6f} ns")
            total += want_delay
            slew = want_slew
        if not close(arrival, total):
            out.append(f"{corner.name} {edge}: arrival {arrival} ns, sum of arcs {total:.6f} ns")
    return out


@pytest.mark.parametrize("corner", tech.CORNERS, ids=lambda c: c.name)
def test_sta_inverter_chain(run_dir, corner):
    run = run_dir(f"sta80_{corner.name}")
    lib_path = REPO / "lib" / liberty.lib_name(corner)
    log = run_sta(lib_path, run, corner)
    bad = disagreements(log, lib_path, corner)
    assert not bad, "\n".join(bad)


# ---------------------------------------------------------------------------------------------
# The agreement gate at its edges
# ---------------------------------------------------------------------------------------------
def test_close_gate_values():
    assert (REL_TOL, ABS_NS) == (0.01, 0.0005)


@pytest.mark.parametrize("change,ok", [(+1.1, False), (-1.1, False), (+0.9, True), (-0.9, True)],
                         ids=["+1.1%", "-1.1%", "+0.9%", "-0.9%"])
def test_close_relative_edges(change, ok):
    want = 0.2                       # ns: 1 % is 2 ps, above the 0.5 ps band
    assert close(want * (1 + change / 100), want) is ok


@pytest.mark.parametrize("offset_ps,ok", [(+0.55, False), (-0.55, False), (+0.45, True), (-0.45, True)],
                         ids=["+0.55ps", "-0.55ps", "+0.45ps", "-0.45ps"])
def test_close_absolute_edges(offset_ps, ok):
    want = 0.03                      # ns: 1 % is 0.3 ps, under the 0.5 ps band
    assert close(want + offset_ps * 1e-3, want) is ok


def scaled_cell_rise(lib_path: Path, out: Path, factor: float) -> Path:
    """A copy of the Liberty with every value of inv_2's cell_rise table times `factor` (so every
    rising stage of the chain, whatever table points it interpolates between, is off by it)."""
    lib = liberty.read_liberty(lib_path)
    text = lib_path.read_text()
    start = text.index(f'cell ("{INV}")')
    t0 = text.index("cell_rise (", start)
    v0 = text.index("values(", t0)
    v1 = text.index(");", v0)
    scaled = re.sub(r"-?\d+\.\d+", lambda m: liberty.num(float(m.group(0)) * factor), text[v0:v1])
    path = out / lib_path.name
    path.write_text(text[:v0] + scaled + text[v1:])
    # only that table changed
    damaged = liberty.read_liberty(path)
    assert liberty.table(damaged, INV, "Y", "cell_fall") == liberty.table(lib, INV, "Y", "cell_fall")
    assert liberty.table(damaged, INV, "Y", "cell_rise")[2] != liberty.table(lib, INV, "Y", "cell_rise")[2]
    return path


@pytest.mark.parametrize("change,caught", [(+1.1, True), (-1.1, True), (+0.9, False), (-0.9, False)],
                         ids=["+1.1%", "-1.1%", "+0.9%", "-0.9%"])
def test_sta_on_damaged_liberty_against_intact_lookup(run_dir, change, caught):
    """STA reads a copy whose cell_rise is off by `change`; our lookup reads the intact Liberty.
    Every rising stage (whose delay is at least 50 ps here, so 1 % rules) must disagree at 1.1 %
    and agree at 0.9 %; the falling stages and all slews stay in agreement."""
    corner = tech.CORNERS[0]
    run = run_dir(f"sta80_damaged_{change:+}")
    intact = REPO / "lib" / liberty.lib_name(corner)
    log = run_sta(scaled_cell_rise(intact, run, 1 + change / 100), run, corner)
    bad = disagreements(log, intact, corner)
    rising = re.findall(r"^\s*[\d.]+\s+[\d.]+\s+([\d.]+)\s+[-\d.]+\s+\^\s+(\S+)\s+\(kontakt_sc__inv_2\)", log, re.M)
    assert len(rising) == 3                        # u2 on the rising input, u1 and u3 on the falling
    assert all(float(d) > 0.05 for d, _ in rising), rising
    if caught:
        delays = [b for b in bad if "STA delay" in b]
        assert len(delays) == len(rising), "\n".join(bad)
        assert all(" delay " in b or "arrival" in b for b in bad), "\n".join(bad)
    else:
        assert bad == [], "\n".join(bad)
