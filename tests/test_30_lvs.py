"""LVS: Magic extraction of each cell against its hand-written schematic, compared by netgen.
Also: the R+C extracted inverter simulates with the combined model library."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import cells

import pytest

from signoff import magic, netgen
from tests.cases.arrays import write_arrays

REPO = Path(__file__).resolve().parent.parent
SCHEMATICS = {cell: cells.view(cell, "spice") for cell in cells.CELLS}


@pytest.mark.parametrize("cell", sorted(SCHEMATICS))
def test_lvs(built, run_dir, cell):
    run = run_dir(f"lvs_{cell}")
    schematic = SCHEMATICS[cell]
    layout = magic.extract_lvs(built / f"{cell}.gds", cell, schematic, run)
    match, report = netgen.lvs(layout, cell, schematic, run)
    if netgen.subckt(schematic, cell)[1]:
        assert match, f"netgen: {cell} does not match uniquely, see {report}"
    else:   # a tap has no device: netgen says "Not checked"; compare ports and emptiness instead
        assert "has no elements" in report.read_text()
        assert netgen.device_free_match(layout, cell, schematic), (
            f"{cell}: extracted {netgen.subckt(layout, cell)} vs schematic {netgen.subckt(schematic, cell)}")


def test_lvs_tap_in_use(built, run_dir):
    """inv_2 between two tap_1: only working taps tie VPB to VPWR and VNB to VGND, as the
    hand-written schematic of the row says; netgen must match it uniquely."""
    run = run_dir("lvs_inv_2_between_taps")
    gds, top = write_arrays(built, run / "gds", ["inv_2_between_taps"])["inv_2_between_taps"]
    schematic = REPO / "tests/cases/array_inv_2_between_taps.spice"
    layout = magic.extract_lvs(gds, top, schematic, run)
    match, report = netgen.lvs(layout, top, schematic, run)
    assert match, f"netgen: {top} does not match uniquely, see {report}"


def test_lvs_sees_a_swapped_connection(built, run_dir):
    """Control: the inverter against a schematic with one source moved to the wrong rail."""
    run = run_dir("lvs_swapped")
    cell = "kontakt_sc__inv_2"
    wrong = run / "wrong.spice"
    text = SCHEMATICS[cell].read_text()
    wrong.write_text(re.sub(r"^(XMN0 Y A) VGND", r"\1 VPWR", text, count=1, flags=re.M))
    assert wrong.read_text() != text
    layout = magic.extract_lvs(built / f"{cell}.gds", cell, SCHEMATICS[cell], run)
    match, _ = netgen.lvs(layout, cell, wrong, run)
    assert not match


@pytest.mark.parametrize("width, caught", [("0.655", True), ("0.625", True), ("0.65", False), ("0.63", False)])
def test_lvs_sees_a_device_width_off(built, run_dir, width, caught):
    """The width gate: netgen merges the inverter's two parallel nfet fingers (0.64 um each, 1.28)
    and compares W within the kit setup's 1 %. One finger in the schematic 0.015 wider or narrower
    (1.295 / 1.265: 1.2 % off) matches the topology but is a property error, which fails LVS (netgen
    still prints "Circuits match uniquely"); 0.01 (0.8 %) passes."""
    run = run_dir(f"lvs_width_{width}")
    cell = "kontakt_sc__inv_2"
    wrong = run / "wrong.spice"
    text = SCHEMATICS[cell].read_text()
    wrong.write_text(re.sub(r"^(XMN0 .*?\bw=)0\.64\b", rf"\g<1>{width}", text, count=1, flags=re.M))
    assert wrong.read_text() != text
    layout = magic.extract_lvs(built / f"{cell}.gds", cell, SCHEMATICS[cell], run)
    match, report = netgen.lvs(layout, cell, wrong, run)
    text = report.read_text()
    assert netgen.MATCH.search(text), report
    assert match is not caught and bool(netgen.PROPERTY_ERRORS.search(text)) is caught, report


def test_rc_netlist_simulates(kit, built, run_dir):
    """The R+C extracted inverter, ports in schematic order, inverts at the tt corner (two .op)."""
    run = run_dir("rc_op")
    cell = "kontakt_sc__inv_2"
    pex = magic.extract_rc(built / f"{cell}.gds", cell, SCHEMATICS[cell], run)
    ports, elements = netgen.subckt(pex, cell)
    assert ports == netgen.subckt(SCHEMATICS[cell], cell)[0]
    assert any(e.startswith("R") for e in elements) and any(e.startswith("C") for e in elements)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (run / "op.spice").write_text(f"""* .op of the extracted {cell}
.lib "{kit['models']}" tt
.include "{pex}"
X1 a 0 0 vdd vdd y {cell}
Vdd vdd 0 1.8
Va a 0 0
.control
op
print v(y)
alter Va 1.8
op
print v(y)
.endc
.end
""")
    proc = subprocess.run(["ngspice", "-b", "op.spice"], cwd=run, capture_output=True, text=True)
    values = [float(v) for v in re.findall(r"^v\(y\) = (\S+)", proc.stdout, re.M)]
    assert proc.returncode == 0 and len(values) == 2, proc.stdout[-2000:] + proc.stderr[-2000:]
    assert values[0] > 1.75 and values[1] < 0.05, values
