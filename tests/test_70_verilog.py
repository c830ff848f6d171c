"""Verilog models: generated from the committed tt Liberty, compiled by iverilog, simulated.

The committed cells/*/<cell>.v must equal the model regenerated from lib/kontakt_sc__tt_025C_1v80.lib.
A testbench (tests/cases/inv_2_tb.v) shows Y = !A in both states and, with specify path delays
on (iverilog -gspecify), Y changing cell_fall / cell_rise at [3][3] after A (1 ps resolution).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import cells

import pytest

from kontaktlint import tech
from signoff import liberty, verilog

REPO = Path(__file__).resolve().parent.parent
TT_LIB = REPO / "lib" / liberty.lib_name(tech.CORNERS[0])
MODELS = {cell: cells.view(cell, "v") for cell in cells.CELLS}
TB = REPO / "tests/cases/inv_2_tb.v"
RESOLUTION_NS = 0.00055       # the model rounds to 0.05 ps, `timescale 1ns / 1ps to the picosecond


def run(cmd: list[str], cwd: Path) -> str:
    proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 0, f"{' '.join(cmd)} failed:\n{proc.stdout}{proc.stderr}"
    return proc.stdout + proc.stderr


@pytest.mark.parametrize("cell", sorted(MODELS))
def test_model_equals_regenerated(cell):
    diff = verilog.check_model(TT_LIB, cell, MODELS[cell])
    assert not diff, "\n".join(diff)


@pytest.mark.parametrize("power", (False, True), ids=("plain", "USE_POWER_PINS"))
def test_models_compile(run_dir, power):
    out = run_dir(f"verilog70_compile_{power}")
    defines = ["-DUSE_POWER_PINS"] if power else []
    log = run(["iverilog", "-g2005", *defines, "-o", str(out / "models.vvp"),
               *map(str, MODELS.values())], out)
    assert "warning" not in log.lower(), log


@pytest.mark.parametrize("power", (False, True), ids=("plain", "USE_POWER_PINS"))
def test_inverter_function_and_delay(run_dir, power):
    out = run_dir(f"verilog70_tb_{power}")
    defines = ["-DUSE_POWER_PINS"] if power else []
    run(["iverilog", "-g2005", "-gspecify", *defines, "-o", str(out / "tb.vvp"), str(TB),
         str(MODELS["kontakt_sc__inv_2"])], out)
    log = run(["vvp", "-n", str(out / "tb.vvp")], out)
    assert "TIMEOUT" not in log, log

    states = re.findall(r"STATE A=([01x]) Y=([01xz])", log)
    assert states == [("0", "1"), ("1", "0"), ("0", "1")], log

    lib = liberty.read_liberty(TT_LIB)
    mid = verilog.MID
    rise = liberty.table(lib, "kontakt_sc__inv_2", "Y", "cell_rise")[2][mid][mid]
    fall = liberty.table(lib, "kontakt_sc__inv_2", "Y", "cell_fall")[2][mid][mid]
    got_fall = float(re.search(r"FALL ([\d.]+)", log).group(1))
    got_rise = float(re.search(r"RISE ([\d.]+)", log).group(1))
    assert abs(got_fall - fall) <= RESOLUTION_NS, f"Y fell {got_fall} ns after A, Liberty {fall} ns"
    assert abs(got_rise - rise) <= RESOLUTION_NS, f"Y rose {got_rise} ns after A, Liberty {rise} ns"
