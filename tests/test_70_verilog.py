"""Verilog models: generated from the committed tt Liberty, compiled by iverilog, simulated.

The committed cells/*/<cell>.v must equal the model regenerated from lib/kontakt_sc__tt_025C_1v80.lib.
A testbench (tests/cases/inv_2_tb.v) shows Y = !A in both states and, with specify path delays
on (iverilog -gspecify), Y changing cell_fall / cell_rise at [3][3] after A (1 ps resolution).
Edges: a model whose specify delay is off by one unit of its last printed digit (0.0001 ns), either
arc, either side, fails check_model; the simulated-delay comparison fails just past RESOLUTION_NS
(0.56 ps) and passes just inside (0.54 ps), each side; a model 1 ps slow fails in simulation.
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


def delay_matches(got_ns: float, want_ns: float) -> bool:
    """The simulated-delay gate: the delay seen in simulation equals the Liberty figure to within
    RESOLUTION_NS (the model's 4 decimals and the 1 ps time precision)."""
    return abs(got_ns - want_ns) <= RESOLUTION_NS


def simulate(model: Path, out: Path, power: bool) -> str:
    """Compile and run the testbench with specify delays on; the vvp log."""
    defines = ["-DUSE_POWER_PINS"] if power else []
    run(["iverilog", "-g2005", "-gspecify", *defines, "-o", str(out / "tb.vvp"), str(TB), str(model)], out)
    log = run(["vvp", "-n", str(out / "tb.vvp")], out)
    assert "TIMEOUT" not in log, log
    return log


def simulated_delays(log: str) -> tuple[float, float]:
    """(fall, rise) delays of Y after A in ns, from the testbench log."""
    return (float(re.search(r"FALL ([\d.]+)", log).group(1)), float(re.search(r"RISE ([\d.]+)", log).group(1)))


def liberty_delays() -> tuple[float, float]:
    """(cell_fall, cell_rise) of inv_2 at [MID][MID] in the committed tt Liberty."""
    lib = liberty.read_liberty(TT_LIB)
    mid = verilog.MID
    return (liberty.table(lib, "kontakt_sc__inv_2", "Y", "cell_fall")[2][mid][mid],
            liberty.table(lib, "kontakt_sc__inv_2", "Y", "cell_rise")[2][mid][mid])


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
    log = simulate(MODELS["kontakt_sc__inv_2"], run_dir(f"verilog70_tb_{power}"), power)

    states = re.findall(r"STATE A=([01x]) Y=([01xz])", log)
    assert states == [("0", "1"), ("1", "0"), ("0", "1")], log

    fall, rise = liberty_delays()
    got_fall, got_rise = simulated_delays(log)
    assert delay_matches(got_fall, fall), f"Y fell {got_fall} ns after A, Liberty {fall} ns"
    assert delay_matches(got_rise, rise), f"Y rose {got_rise} ns after A, Liberty {rise} ns"


LOGIC = sorted(c for c in cells.CELLS if cells.kind(c) == "logic")


def function_of(cell: str):
    """The cell source's FUNCTION (Liberty ! & |) as a Python function of 0/1 keywords: read here,
    apart from the model and from signoff, so the model is judged against the source."""
    (out, expr), = cells.function(cell).items()
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return out, lambda **v: int(bool(eval(py, {"__builtins__": {}}, {k: bool(b) for k, b in v.items()})))


def logic_testbench(cell: str, out: Path) -> tuple[Path, dict]:
    """A testbench of the cell's model: every input vector, then each input toggled up and down
    with the others at the first state (binary order) in which the output follows it; it prints
    each state and each delay (ns). Returns the file and {pin: held state}."""
    names = cells.signal_pins(cell, "input")
    y, function = function_of(cell)
    lines = ["`timescale 1ns / 1ps", "module tb;", f"    reg {', '.join(names)};", f"    wire {y};",
             f"    {cell} dut ({', '.join(f'.{p}({p})' for p in names + [y])});",
             "    real t0;", "    initial begin"]
    for bits in range(2 ** len(names)):
        vec = {n: (bits >> (len(names) - 1 - k)) & 1 for k, n in enumerate(names)}
        lines.append("        " + " ".join(f"{n} = {b};" for n, b in vec.items()) + " #5;")
        lines.append(f'        $display("STATE {"".join(map(str, vec.values()))} %b", {y});')
    held = {}
    for pin in names:
        others = [n for n in names if n != pin]
        for bits in range(2 ** len(others)):
            state = {n: (bits >> (len(others) - 1 - k)) & 1 for k, n in enumerate(others)}
            if function(**state, **{pin: 0}) != function(**state, **{pin: 1}):
                held[pin] = state
                break
        sets = " ".join(f"{n} = {b};" for n, b in held[pin].items())
        lines += [f"        {sets} {pin} = 0; #5;",
                  f"        {pin} = 1; t0 = $realtime; @({y}); $display(\"UP {pin} %0.4f\", $realtime - t0); #5;",
                  f"        {pin} = 0; t0 = $realtime; @({y}); $display(\"DOWN {pin} %0.4f\", $realtime - t0); #5;"]
    lines += ["        $finish;", "    end", "    initial begin #10000; $display(\"TIMEOUT\"); $finish; end",
              "endmodule", ""]
    tb = out / f"{cell}_tb.v"
    tb.write_text("\n".join(lines))
    return tb, held


@pytest.mark.parametrize("cell", LOGIC)
def test_logic_model_function_and_delays(run_dir, cell):
    """Every logic cell's model: all 2^n input vectors give the source's FUNCTION, and each input's
    arc simulates the Liberty's cell_rise / cell_fall at [3][3] of that arc (specify on)."""
    out = run_dir(f"verilog70_logic_{cell}")
    tb, held = logic_testbench(cell, out)
    run(["iverilog", "-g2005", "-gspecify", "-o", str(out / "tb.vvp"), str(tb), str(MODELS[cell])], out)
    log = run(["vvp", "-n", str(out / "tb.vvp")], out)
    assert "TIMEOUT" not in log, log
    names = cells.signal_pins(cell, "input")
    _, function = function_of(cell)
    states = re.findall(r"STATE ([01]+) ([01xz])", log)
    assert len(states) == 2 ** len(names), log
    for bits, y in states:
        assert y == str(function(**dict(zip(names, map(int, bits))))), f"{cell}: {bits} gives {y}"
    lib = liberty.read_liberty(TT_LIB)
    mid = verilog.MID
    for pin in names:
        rises_with_input = function(**held[pin], **{pin: 1}) == 1
        for edge, got in (("UP", re.search(rf"UP {pin} ([\d.]+)", log)), ("DOWN", re.search(rf"DOWN {pin} ([\d.]+)", log))):
            assert got, f"{cell}: no {edge} delay for {pin}"
            kind = "cell_rise" if (edge == "UP") == rises_with_input else "cell_fall"
            want = liberty.table(lib, cell, "Y", kind, pin)[2][mid][mid]
            assert delay_matches(float(got.group(1)), want), f"{cell} {pin} {edge}: {got.group(1)} ns, Liberty {kind} {want} ns"


# ---------------------------------------------------------------------------------------------
# The two gates at their edges
# ---------------------------------------------------------------------------------------------
SPECIFY = re.compile(r"(\(A -=> Y\) = \()(\d+\.\d{4}), (\d+\.\d{4})(\);)")


def shifted_model(out: Path, arc: str, units: int) -> Path:
    """A copy of the committed inv_2 model with the rise or fall specify delay moved by `units` of
    its last printed digit (0.0001 ns)."""
    text = MODELS["kontakt_sc__inv_2"].read_text()
    m = SPECIFY.search(text)
    assert m, "no specify path (A -=> Y) with 4-decimal delays in the committed model"
    rise, fall = float(m.group(2)), float(m.group(3))
    if arc == "rise":
        rise += units * 1e-4
    else:
        fall += units * 1e-4
    new = f"{m.group(1)}{rise:.4f}, {fall:.4f}{m.group(4)}"
    assert new != m.group(0)
    path = out / "kontakt_sc__inv_2.v"
    path.write_text(text[:m.start()] + new + text[m.end():])
    return path


@pytest.mark.parametrize("units", (+1, -1), ids=("+1digit", "-1digit"))
@pytest.mark.parametrize("arc", ("rise", "fall"))
def test_model_off_by_last_digit_fails_check(run_dir, arc, units):
    out = run_dir(f"verilog70_digit_{arc}_{units}")
    diff = verilog.check_model(TT_LIB, "kontakt_sc__inv_2", shifted_model(out, arc, units))
    changed = [line for line in diff if line.startswith(("-", "+")) and not line.startswith(("---", "+++"))]
    assert len(changed) == 2 and all("A -=> Y" in line for line in changed), "\n".join(diff)


def test_resolution_value():
    """0.05 ps from the 4 printed decimals plus 0.5 ps from the 1 ps time precision."""
    assert RESOLUTION_NS == pytest.approx(0.00005 + 0.0005)


@pytest.mark.parametrize("offset_ps,ok", [(+0.56, False), (-0.56, False), (+0.54, True), (-0.54, True)],
                         ids=["+0.56ps", "-0.56ps", "+0.54ps", "-0.54ps"])
@pytest.mark.parametrize("arc", ("fall", "rise"))
def test_delay_comparison_edges(arc, offset_ps, ok):
    want = dict(zip(("fall", "rise"), liberty_delays()))[arc]
    assert delay_matches(want + offset_ps * 1e-3, want) is ok


def test_model_off_by_one_ps_fails_in_simulation(run_dir):
    """End to end: a model whose rise delay is 1 ps (10 units of its last digit) too long simulates
    a rise the comparison rejects, while its fall still passes."""
    out = run_dir("verilog70_tb_rise_1ps")
    log = simulate(shifted_model(out, "rise", +10), out, power=False)
    fall, rise = liberty_delays()
    got_fall, got_rise = simulated_delays(log)
    assert delay_matches(got_fall, fall), f"Y fell {got_fall} ns after A, Liberty {fall} ns"
    assert not delay_matches(got_rise, rise), f"Y rose {got_rise} ns after A, Liberty {rise} ns: not caught"
