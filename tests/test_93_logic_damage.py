"""Damaged copies of the logic cells, each caught by the check named for it (issue: the logic cells
with the electrical QA), with the intact cell clean beside it:
- static current: nand2_1's schematic with one pull-up finger's gate on VGND (always on): found at
  A=1 B=1, the one vector whose pull-down conducts, and nowhere else;
- sizing lint: a series nfet of nand2_1 and of the AOI left at unit width (one finger removed), and
  the same device one grid step (0.005 um) short of its scaled width;
- LVS and the Verilog-vector comparison: the AOI with A1 and C1 swapped (their pin labels exchanged
  in the layout);
- LVS: the AOI with its inner node n1 cut (a slot across the met1 that joins its two diffusions).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

import cells
from kontaktlint import tech
from kontaktlint.checks import sizing_lint
from kontaktlint.checks import static_current as sc
from signoff import magic, netgen
from tests.cases import damage

NAND2 = "kontakt_sc__nand2_1"
AOI = "kontakt_sc__a2o21oi_1"
TT = tech.CORNERS[0]
SS = tech.CORNERS[1]


def test_damaged_cells_are_in_the_library():
    assert NAND2 in cells.CELLS and AOI in cells.CELLS


@pytest.mark.parametrize("corner", [TT, SS], ids=lambda c: c.name)
def test_nand2_pullup_gate_grounded_caught_by_static_current(run_dir, corner):
    run = run_dir(f"damage93_static_{corner.name}")
    bad = damage.schematic_edit(cells.view(NAND2, "spice"), run, "XMP0", gate="VGND")
    found = sc.check_cell(bad, NAND2, corner, run / "damaged", pins=cells.pins(NAND2))
    assert [(f.kind, f.node) for f in found] == [("over_bound", "A=1 B=1")], found
    assert sc.check_cell(cells.view(NAND2, "spice"), NAND2, corner, run / "intact", pins=cells.pins(NAND2)) == []


# (cell, finger to damage, the device's other finger's width: the sum is one step short)
SERIES = {NAND2: ("XMN3", 0.64), AOI: ("XMNA1_1", 0.64)}


@pytest.mark.parametrize("cell", sorted(SERIES))
def test_unscaled_series_nfet_caught_by_sizing_lint(run_dir, cell):
    run = run_dir(f"damage93_unscaled_{cell}")
    element, _ = SERIES[cell]
    assert sizing_lint.check_ours(cell)[0] == []
    bad = damage.schematic_edit(cells.view(cell, "spice"), run, element, remove=True)
    findings, _ = sizing_lint.check_ours(cell, bad)
    assert len(findings) == 1 and findings[0].layer == "nfet", findings
    assert findings[0].count == 2                                  # its depth: a 2-deep stack


@pytest.mark.parametrize("cell", sorted(SERIES))
def test_series_nfet_one_grid_step_short_caught_by_sizing_lint(run_dir, cell):
    run = run_dir(f"damage93_step_{cell}")
    element, width = SERIES[cell]
    bad = damage.schematic_edit(cells.view(cell, "spice"), run, element, width_um=round(width - tech.GRID_UM, 3))
    findings, _ = sizing_lint.check_ours(cell, bad)
    assert len(findings) == 1 and findings[0].layer == "nfet", findings


def _dc_outputs(netlist: Path, cell: str, corner, run: Path) -> dict[str, float]:
    """Y of the netlist's cell at every input vector (DC, one ngspice session): {bits: volts}."""
    inputs = cells.signal_pins(cell, "input")
    ports = netgen.subckt(netlist, cell)[0]
    lines = [f"* {cell} vectors", f'.lib "{tech.pdk_paths()["models"]}" {corner.process}',
             f'.include "{netlist}"', f".temp {corner.temp_c}",
             f"Vpwr vpwr 0 {corner.vdd}", f"Vpb vpb 0 {corner.vdd}", "Vgnd vgnd 0 0", "Vnb vnb 0 0"]
    lines += [f"V{p.lower()} {p.lower()} 0 0" for p in inputs]
    lines += [f"Xdut {' '.join(p.lower() for p in ports)} {cell}", ".control"]
    for bits in range(2 ** len(inputs)):
        vec = [(bits >> (len(inputs) - 1 - k)) & 1 for k in range(len(inputs))]
        lines += [f"alter v{p.lower()} dc = {corner.vdd * b}" for p, b in zip(inputs, vec)]
        lines += ["op", f'echo "VEC {"".join(map(str, vec))} $&v(y)"', "destroy all"]
    lines += ['echo "DONE"', ".endc", ".end", ""]
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (run / "vec.sp").write_text("\n".join(lines))
    proc = subprocess.run(["ngspice", "-b", "vec.sp"], cwd=run, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, errors="replace")
    assert "DONE" in proc.stdout, proc.stdout[-2000:] + proc.stderr[-2000:]
    return {b: float(v) for b, v in re.findall(r'^"?VEC (\d+) ([-+0-9.eE]+)"?$', proc.stdout, re.M)}


def _model_mismatches(volts: dict[str, float], cell: str, vdd: float) -> list[str]:
    """Vectors at which Y disagrees with the cell's Verilog model (its assign, evaluated here)."""
    m = re.search(r"assign\s+Y\s*=\s*([^;]+);", cells.view(cell, "v").read_text())
    expr = m.group(1)
    inputs = cells.signal_pins(cell, "input")
    bad = []
    for bits, v in volts.items():
        want = eval(f"({expr}) & 1", {}, dict(zip(inputs, map(int, bits))))
        if (v > 0.5 * vdd) != bool(want):
            bad.append(bits)
    return bad


@pytest.mark.parametrize("corner", [TT, SS], ids=lambda c: c.name)
def test_aoi_a1_c1_swapped_caught_by_lvs_and_vectors(built, run_dir, corner):
    run = run_dir(f"damage93_swap_{corner.name}")
    bad = damage.labels_swapped(built / f"{AOI}.gds", run, "A1", "C1")
    schematic = cells.view(AOI, "spice")
    (run / "lvs").mkdir()
    layout = magic.extract_lvs(bad, AOI, schematic, run / "lvs")
    match, report = netgen.lvs(layout, AOI, schematic, run / "lvs")
    assert not match, f"LVS matches with A1 and C1 swapped: {report}"
    rc = magic.extract_rc(bad, AOI, schematic, run / "rc")
    (run / "sim").mkdir()
    mismatches = _model_mismatches(_dc_outputs(rc, AOI, corner, run / "sim"), AOI, corner.vdd)
    assert mismatches, "the extracted netlist with A1 and C1 swapped still follows the model"
    intact = magic.extract_rc(built / f"{AOI}.gds", AOI, schematic, run / "rc_intact")
    (run / "sim_intact").mkdir()
    assert _model_mismatches(_dc_outputs(intact, AOI, corner, run / "sim_intact"), AOI, corner.vdd) == []


# A slot across the met1 that joins n1's two diffusion columns (4.755 and 6.655 um, its body at
# y 0.385-0.525; cells/aoi/kontakt_sc__a2o21oi_1.py), between the columns 5.635 and 6.655.
N1_SLOT = (6.35, 0.33, 6.45, 0.58)


def test_aoi_inner_node_cut_caught_by_lvs(built, run_dir):
    run = run_dir("damage93_cut")
    bad = damage.met1_cut(built / f"{AOI}.gds", run, N1_SLOT)
    schematic = cells.view(AOI, "spice")
    layout = magic.extract_lvs(bad, AOI, schematic, run)
    match, report = netgen.lvs(layout, AOI, schematic, run)
    assert not match, f"LVS matches with n1 cut: {report}"
