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


@pytest.mark.parametrize("corner", tech.CORNERS, ids=lambda c: c.name)
def test_sta_inverter_chain(run_dir, corner):
    run = run_dir(f"sta80_{corner.name}")
    lib_path = REPO / "lib" / liberty.lib_name(corner)
    slew_in, load_out = INDEX[corner.name][0][MID], INDEX[corner.name][1][MID]
    env = dict(os.environ, KL_LIB=str(lib_path), KL_NETLIST=str(NETLIST), KL_TOP="inv_chain",
               KL_SLEW=str(slew_in), KL_LOAD=str(load_out))
    proc = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], cwd=run, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (run / "sta.log").write_text(log)
    assert proc.returncode == 0 and "DONE" in proc.stdout, log[-3000:]
    assert not re.search(r"^(Warning|Error)", log, re.M), log[-3000:]

    lib = liberty.read_liberty(lib_path)
    tables = {k: liberty.table(lib, INV, "Y", k) for k in liberty.TABLES}
    pin_a = liberty.find_group(liberty.find_cell(lib, INV), "pin", "A")["simple"]
    cap_in = {"^": float(pin_a["rise_capacitance"]), "v": float(pin_a["fall_capacitance"])}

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
            assert close(float(cap), load), f"{edge} {pin}: load {cap} pF, expected {load:.6f}"
            want_delay = lookup(*tables["cell_rise" if rising else "cell_fall"], slew, load)
            want_slew = lookup(*tables["rise_transition" if rising else "fall_transition"], slew, load)
            assert close(float(delay), want_delay), (
                f"{corner.name} {edge} {pin}: STA delay {delay} ns, Liberty lookup {want_delay:.6f} ns")
            assert close(float(out_slew), want_slew), (
                f"{corner.name} {edge} {pin}: STA slew {out_slew} ns, Liberty lookup {want_slew:.6f} ns")
            total += want_delay
            slew = want_slew
        assert close(arrival, total), f"{corner.name} {edge}: arrival {arrival} ns, sum of arcs {total:.6f} ns"
