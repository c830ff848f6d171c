"""Tie topology (kontaktlint.checks.tie_topology): a tie output comes from a FET's diffusion on its
rail and drives no gate of its own cell; no FET gate sits straight on VPWR or VGND. Hand-written
cases just inside and just past each rule (tests/cases/tie_cases.py), our built cells (clean), a
damaged copy of each of our ties, a small hierarchical block, the CLI, and the kit as a report
(its decap cells tie gates to the rails: found)."""
from __future__ import annotations

import subprocess
import sys

import pytest

import cells
from kontaktlint import layout_nets
from kontaktlint.checks import tie_topology
from tests.cases import tie_cases

REPO_CELLS = tuple(cells.CELLS)
INV = "kontakt_sc__inv_2"


def _case(run_dir, name):
    case = tie_cases.CASES[name]
    path = tie_cases.write_fets(run_dir(f"tie_{name}") / f"{name}.gds", name, case.fets, case.joins)
    return case, path


@pytest.mark.parametrize("name", sorted(tie_cases.CASES))
def test_hand_written_case(run_dir, name):
    case, path = _case(run_dir, name)
    layout = layout_nets.read(path)
    netlist = tie_topology.extract(layout, name)
    assert len(netlist.fets) == len(case.fets) and not netlist.errors, (netlist.fets, netlist.errors)
    got = tie_topology.check(layout, name, outputs=case.outputs)
    assert tuple(sorted(f.kind for f in got)) == case.expect, "\n".join(f.line() for f in got)
    assert all(f.check == "tie_topology" and f.cell == name for f in got)


def test_limit_is_one_device(run_dir):
    """The same inverter on a tie-low's output passes, and fails once LO is drawn onto VGND: the
    only change is that one wire."""
    inside, _ = _case(run_dir, "inv_on_tie_inside")
    past, path = _case(run_dir, "inv_on_tie_past")
    assert inside.fets == past.fets and past.joins == {"LO": "VGND"} and inside.expect == ()
    got = tie_topology.check(layout_nets.read(path), "inv_on_tie_past", outputs={})
    assert sorted((f.kind, f.node) for f in got) == [("gate_on_rail", "VGND")] * 2


def test_core_takes_a_device_netlist():
    """The rules run on a DeviceNetlist alone (no layout): the same code serves a cell and a block."""
    nl = tie_topology.DeviceNetlist("by_hand", names={0: {"VPWR"}, 1: {"VGND"}, 2: {"HI"}, 3: set()},
                                    top_names={0: {"VPWR"}, 1: {"VGND"}, 2: {"HI"}, 3: set()})
    nl.fets = [tie_topology.Fet("nfet", 3, 3, 1, 0.0, 0.0), tie_topology.Fet("pfet", 2, 3, 0, 1.0, 0.0)]
    assert tie_topology.check_netlist(nl, {"HI": "1"}) == []
    nl.fets[1] = tie_topology.Fet("pfet", 2, 2, 0, 1.0, 0.0)          # output device's gate on HI
    assert [f.kind for f in tie_topology.check_netlist(nl, {"HI": "1"})] == ["tie_output_on_gate"]
    nl.fets[1] = tie_topology.Fet("pfet", 2, 1, 0, 1.0, 0.0)          # its gate on VGND
    assert [f.kind for f in tie_topology.check_netlist(nl, {"HI": "1"})] == ["gate_on_rail"]
    assert [f.kind for f in tie_topology.check_netlist(nl, {"HI": "0"})] == ["gate_on_rail", "tie_output_not_driven"]


def test_our_cells_have_no_findings(built):
    layout = layout_nets.read(built / "kontakt_sc.gds")
    for name in REPO_CELLS:
        outputs = tie_topology.tie_outputs(name)
        if cells.kind(name) == "tie":
            assert outputs and set(outputs.values()) <= {"0", "1"}, f"{name}: no constant output in the registry"
        netlist = tie_topology.extract(layout, name)
        assert not netlist.errors, (name, netlist.errors)
        if cells.kind(name) in ("logic", "tie", "decap"):
            assert netlist.fets, f"{name}: no FET extracted"
        got = tie_topology.check(layout, name)
        assert got == [], "\n".join(f.line() for f in got)


def test_damaged_copy_of_our_ties_fails(built, run_dir):
    """Each of our ties with its output wired to its output device's gate: tie_output_on_gate."""
    ties = cells.of_kind("tie")
    if not ties:
        pytest.skip("no cell of kind 'tie' in the registry yet")
    out = run_dir("tie_damaged_ours")
    for name in ties:
        for pin in tie_topology.tie_outputs(name):
            path = tie_cases.tie_output_on_gate(built / f"{name}.gds", name, pin, out / f"{name}_{pin}.gds")
            got = tie_topology.check(layout_nets.read(path), name)
            assert any(f.kind == "tie_output_on_gate" and f.node == pin for f in got), \
                "\n".join(f.line() for f in got)


def test_damaged_copy_of_a_driven_output(built, run_dir):
    """The same damage on the built inverter, its Y declared a constant: found (the damage works
    on a real cell's layout, whether or not our ties are drawn yet)."""
    path = tie_cases.tie_output_on_gate(built / f"{INV}.gds", INV, "Y", run_dir("tie_damaged_inv") / "inv.gds")
    layout = layout_nets.read(path)
    got = tie_topology.check(layout, INV, outputs={"Y": "0"})
    assert [f.kind for f in got] == ["tie_output_on_gate"] * 4, "\n".join(f.line() for f in got)
    assert tie_topology.check(layout_nets.read(built / f"{INV}.gds"), INV, outputs={"Y": "0"}) == []


def test_block_gate_on_vgnd(built, run_dir):
    """Two of our inverters in a top cell: A of the first wired down to VGND gives one gate_on_rail
    per FET of that instance only; Y of the first to A of the second (a signal) gives none."""
    out = run_dir("tie_block")
    bad = tie_cases.write_block(built / f"{INV}.gds", out / "vgnd.gds", "vgnd")
    result = tie_topology.check_block(layout_nets.read(bad), "tie_block")
    assert result.fets == 8 and result.instances == 2
    assert len(result.findings) == 4 and {f.kind for f in result.findings} == {"gate_on_rail"}
    assert len({f.detail.split(" in ")[1].split(" ")[0] for f in result.findings}) == 1   # one instance
    assert all(f.x < 1.84 for f in result.findings)      # the first inverter (0 to 1.84 um)
    for wire in ("chain", None):
        ok = tie_cases.write_block(built / f"{INV}.gds", out / f"{wire}.gds", wire)
        assert tie_topology.check_block(layout_nets.read(ok)).findings == []


def test_block_gate_on_a_tie_output(built, run_dir):
    """Each of our ties beside our inverter in a top cell, A on the tie's output: no finding (just
    inside: one device from the rail). The tie's output also wired onto its rail (just past): a
    gate_on_rail per inverter FET and the tie instance's output on the rail."""
    ties = cells.of_kind("tie")
    if not ties:
        pytest.skip("no cell of kind 'tie' in the registry yet")
    out = run_dir("tie_block_ties")
    for name in ties:
        for pin, value in tie_topology.tie_outputs(name).items():
            rail = "VPWR" if value == "1" else "VGND"
            inside = tie_cases.write_tie_block(built / f"{name}.gds", name, pin, built / f"{INV}.gds",
                                               out / f"{name}_{pin}_inside.gds", None)
            got = tie_topology.check_block(layout_nets.read(inside)).findings
            assert got == [], "\n".join(f.line() for f in got)
            past = tie_cases.write_tie_block(built / f"{name}.gds", name, pin, built / f"{INV}.gds",
                                             out / f"{name}_{pin}_past.gds", rail)
            got = tie_topology.check_block(layout_nets.read(past)).findings
            assert sorted((f.kind, f.node) for f in got) == \
                [("gate_on_rail", rail)] * 4 + [("tie_output_on_rail", pin)], "\n".join(f.line() for f in got)


def test_block_cli(built, run_dir):
    out = run_dir("tie_block_cli")
    bad = tie_cases.write_block(built / f"{INV}.gds", out / "vgnd.gds", "vgnd")
    res = subprocess.run([sys.executable, "-m", "kontaktlint", "block", "--gds", str(bad), "--top", "tie_block"],
                         capture_output=True, text=True)
    assert res.returncode == 1 and res.stdout.count("gate_on_rail:") == 4, res.stdout + res.stderr
    ok = tie_cases.write_block(built / f"{INV}.gds", out / "chain.gds", "chain")
    res = subprocess.run([sys.executable, "-m", "kontaktlint", "block", "--gds", str(ok)],
                         capture_output=True, text=True)
    assert res.returncode == 0 and "0 findings" in res.stdout, res.stdout + res.stderr
    res = subprocess.run([sys.executable, "-m", "kontaktlint", "block", "--gds", str(ok), "--top", "nope"],
                         capture_output=True, text=True)
    assert res.returncode == 2


def test_cells_cli(built, run_dir):
    """`python3 -m kontaktlint --gds` runs the check on every cell: clean on ours, exit 1 on a gate
    on VGND."""
    ok = subprocess.run([sys.executable, "-m", "kontaktlint", "--gds", str(built / "kontakt_sc.gds"), "--no-xor"],
                        capture_output=True, text=True)
    assert "tie_topology" not in ok.stdout, ok.stdout
    _, path = _case(run_dir, "inv_gate_on_vgnd")
    res = subprocess.run([sys.executable, "-m", "kontaktlint", "--gds", str(path), "--no-xor"],
                         capture_output=True, text=True)
    assert res.returncode == 1 and "gate_on_rail" in res.stdout, res.stdout + res.stderr


def test_kit_ties_from_liberty(kit):
    ties = tie_topology.liberty_ties(str(kit["kit_lib_tt"]))
    assert ties["sky130_fd_sc_hd__conb_1"] == {"HI": "1", "LO": "0"}
    assert all(set(p.values()) <= {"0", "1"} for p in ties.values())


def test_kit_conb_resistors_do_not_crash(kit):
    """conb_1 drives HI/LO through poly resistors, no FET: extracted without error, and reported as
    an output on its rail through poly only (the resistor marker is not in tech.LAYERS)."""
    layout = layout_nets.read(kit["kit_gds"])
    name = "sky130_fd_sc_hd__conb_1"
    netlist = tie_topology.extract(layout, name)
    assert netlist.fets == [] and not netlist.errors
    got = tie_topology.check(layout, name)
    assert sorted((f.kind, f.node) for f in got) == [("tie_output_on_rail", "HI"), ("tie_output_on_rail", "LO")]
    assert all("through poly only" in f.detail for f in got)


def test_kit_run_finds_the_decap_gates(kit, kit_cells):
    """Every kit cell is checked (a report, not zero); each of the kit's decap cells ties its MOS
    capacitors' gates to the rails and is found; the logic cells have none."""
    layout = layout_nets.read(kit["kit_gds"])
    checked, findings = tie_topology.check_layout(layout, kit=tie_topology.kit_ties())
    assert checked == kit_cells > 400
    decaps = [c for c in layout_nets.standard_cells(layout) if c.startswith("sky130_fd_sc_hd__decap_")]
    assert len(decaps) >= 5
    for cell in decaps:
        got = [f for f in findings if f.cell == cell]
        assert {(f.kind, f.node) for f in got} == {("gate_on_rail", "VPWR"), ("gate_on_rail", "VGND")}, cell
    # the logic cells are clean: every gate_on_rail is in a decap or the spare-cell macro
    assert all("decap" in f.cell or "sparecell" in f.cell for f in findings if f.kind == "gate_on_rail")


def test_shared_extraction_gives_the_same_findings(kit):
    """The kit runner's tie topology (on layout_nets.extract, the extraction every check shares)
    finds what the check's own extraction finds, cell for cell."""
    layout = layout_nets.read(kit["kit_gds"])
    ties = tie_topology.kit_ties()
    names = layout_nets.standard_cells(layout)
    own = tie_topology.check_layout(layout, names, kit=ties)[1]
    shared = [f for n in names for f in tie_topology.check_nets(layout, layout_nets.extract(layout, n), kit=ties)[0]]
    key = lambda f: (f.cell, f.kind, f.node)    # noqa: E731
    assert sorted(map(key, own)) == sorted(map(key, shared)) and len(own) > 20
