"""Level 90: a block placed and routed by OpenROAD-flow-scripts with our cells, signed off.

The flow and every sign-off step run once for the test session (signoff.block.run_block into
build/run/block/, shared with test_91 and test_92 by tests/cases/block_flow.py); each test below checks
one result of that run.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import klayout.db as db
import pytest

import cells
from kontaktlint import tech
from signoff import block
from tests.cases.block_flow import shared_block

REPO = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def blk(kit, built):
    paths = shared_block(built)
    summary = json.loads(paths["summary"].read_text())
    return paths, summary


def _step_ok(summary: dict, name: str) -> None:
    assert name not in summary["errors"], f"{name} failed: {summary['errors'][name]}"


def test_flow_finished_with_routed_gds(blk):
    paths, summary = blk
    assert paths["gds"].name == "6_final.gds" and paths["gds"].stat().st_size > 0
    assert paths["odb"].exists()
    log = paths["flow_log"].read_text(errors="replace")
    assert "6_final.gds" in log
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    assert layout.has_cell(block.TOP)
    # routed: every signal net has a wire in the final ODB and the detailed router left no violation
    _step_ok(summary, "odb")
    assert summary["signal_nets"] >= block.MIN_SIGNAL_NETS
    assert summary["unrouted_nets"] == [], f"unrouted nets: {summary['unrouted_nets'][:20]}"
    assert paths["route_drc"].exists()
    assert paths["route_drc"].read_text().strip() == "", f"detailed-route violations: {paths['route_drc']}"


def _gds_instances(paths, cell: str) -> int:
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    assert layout.has_cell(cell), f"{cell} is not in the merged GDS"
    index = layout.cell(cell).cell_index()
    return sum(inst.size() for inst in layout.cell(block.TOP).each_inst() if inst.cell_index == index)


def test_every_cell_of_ours_is_in_the_block(blk):
    """Each cell of the library stands in the routed block at least once, as often in the final ODB as
    in the merged GDS (and, for the cells with a function, in the power-aware netlist)."""
    paths, summary = blk
    _step_ok(summary, "odb")
    pwr_v = paths["pwr_v"].read_text()
    counts = {}
    for cell in cells.CELLS:
        n_odb = summary["masters"].get(cell, {}).get("count", 0)
        assert n_odb > 0, f"{cell} is not in the routed block"
        assert _gds_instances(paths, cell) == n_odb, cell
        if cells.function(cell):
            assert len(re.findall(rf"^\s*{cell}\s", pwr_v, re.M)) == n_odb, cell
        counts[cell] = n_odb
    (paths["summary"].parent / "our_cells.json").write_text(json.dumps(counts, indent=1))


def test_every_inverter_and_tie_is_ours(blk):
    """The kit's cells of our logic functions (inverters, NAND2, NOR2) and its tie cells are
    dont_use: none is left in the block."""
    paths, summary = blk
    _step_ok(summary, "odb")
    kit_banned = set(block.kit_dont_use(block.platform_liberty()))
    assert "sky130_fd_sc_hd__inv_2" in kit_banned and "sky130_fd_sc_hd__conb_1" in kit_banned
    for cell in cells.of_kind("logic"):
        kit = cells.kit_equivalent(cell)
        assert kit is None or kit in kit_banned, f"{kit}, of {cell}'s function, is not dont_use"
    assert not kit_banned & set(summary["masters"]), sorted(kit_banned & set(summary["masters"]))
    assert summary["masters"][block.INV]["count"] >= 1


def test_spare_cells_kept_and_tied_off(blk):
    """Each SPARE cell of ours stands in the routed block as u_spares.spare_<n> (kept by the flow past
    synthesis and the floorplan's dead-logic elimination), every input on a net that only our tie-low
    cell drives; the power-aware netlist gives its supplies."""
    paths, summary = blk
    _step_ok(summary, "odb")
    spares = block.spare_cells()
    assert spares and any(len(cells.signal_pins(c, "input")) > 1 for c in spares), spares
    text = paths["pwr_v"].read_text()
    instances = {m.group(2): (m.group(1), m.group(3)) for m in
                 re.finditer(r"^\s*(\w+)\s+(\\?u_spares\.\S+)\s*\((.*?)\);", text, re.M | re.S)}
    tielo, tielo_pin = block.roles()["tielo"]
    tie_nets = {net for m in re.finditer(rf"^\s*{tielo}\s+\S+\s*\((.*?)\);", text, re.M | re.S)
                for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", m.group(1)) if pin == tielo_pin}
    assert tie_nets, f"no {tielo} in the block"
    for n, cell in enumerate(spares):
        name = next((i for i in instances if i.lstrip("\\").startswith(f"u_spares.spare_{n}")), None)
        assert name, f"spare {cell} (u_spares.spare_{n}) is not in the routed block: {sorted(instances)}"
        master, body = instances[name]
        assert master == cell, (name, master)
        conn = dict(re.findall(r"\.(\w+)\(([^()]*)\)", body))
        for pin in cells.signal_pins(cell, "input"):
            assert conn.get(pin, "").strip() in tie_nets, f"{name}.{pin} on {conn.get(pin)!r}, not a tie-low output"
        assert conn.get("VPWR", "").strip() and conn.get("VGND", "").strip(), (name, conn)


def test_only_our_tap_cell(blk):
    paths, summary = blk
    _step_ok(summary, "odb")
    masters = summary["masters"]
    kit_taps = [m for m in masters if block.KIT_TAP_PATTERN.match(m)]
    assert not kit_taps, f"kit tap cells in the block: {kit_taps}"
    placed_by_tapcell = {m for m, info in masters.items() if info["tapcell"]}
    assert placed_by_tapcell == {block.TAP}, f"tapcell inserted: {placed_by_tapcell}"
    welltaps = {m for m, info in masters.items() if "WELLTAP" in info["type"]}
    assert welltaps <= {block.TAP}, f"well-tap masters in the block: {welltaps}"
    assert masters[block.TAP]["count"] == masters[block.TAP]["tapcell"] > 0
    assert _gds_instances(paths, block.TAP) == masters[block.TAP]["count"]


def test_block_carries_our_cell_layouts(blk, built):
    """The merged GDS holds our cells as built (ADDITIONAL_GDS), not some other layout of that name."""
    paths, _ = blk
    routed, ours = db.Layout(), db.Layout()
    routed.read(str(paths["gds"]))
    ours.read(str(built / "kontakt_sc.gds"))
    for cell in cells.CELLS:
        a, b = routed.cell(cell), ours.cell(cell)
        assert a is not None and b is not None, cell
        layers = {(i.layer, i.datatype) for ly in (routed, ours) for i in ly.layer_infos()}
        for layer, datatype in sorted(layers):
            ra = db.Region(a.begin_shapes_rec(routed.layer(layer, datatype)))
            rb = db.Region(b.begin_shapes_rec(ours.layer(layer, datatype)))
            assert (ra ^ rb).is_empty(), f"{cell}: layer {layer}/{datatype} differs from build/gds"
        met1 = tech.LAYERS["met1"]
        assert not db.Region(b.begin_shapes_rec(ours.layer(*met1))).is_empty(), f"{cell}: no met1"


def test_magic_drc_full_zero(blk):
    paths, summary = blk
    _step_ok(summary, "magic_drc")
    errors = summary["magic_drc"]
    shown = "\n".join(f"  {why} at {box}" for why, box in errors[:30])
    assert not errors, f"Magic drc(full) on the flattened block: {len(errors)} error boxes\n{shown}"


def test_klayout_deck_zero(blk):
    paths, summary = blk
    _step_ok(summary, "klayout_drc")
    assert paths["klayout_drc"].exists()
    assert summary["klayout_drc"] == {}, f"sky130A_mr.drc: {summary['klayout_drc']}"


def test_lvs_match(blk):
    paths, summary = blk
    _step_ok(summary, "extract")
    _step_ok(summary, "lvs")
    text = paths["lvs"].read_text(errors="replace")
    assert block.MATCH.search(text), f"netgen: no unique match, see {paths['lvs']}"
    assert summary["lvs_match"] is True


def test_kit_cells_are_the_process_kits_layouts(blk, kit):
    """The merged GDS carries the kit's cells as the process kit under PDK_ROOT draws them (not the
    flow platform's copy, which differs in six cells)."""
    paths, summary = blk
    _step_ok(summary, "odb")
    routed, ref = db.Layout(), db.Layout()
    routed.read(str(paths["gds"]))
    ref.read(str(kit["kit_gds"]))
    used = sorted(m for m in summary["masters"] if m.startswith(block.KIT_PREFIX))
    assert used
    layers = {(i.layer, i.datatype) for ly in (routed, ref) for i in ly.layer_infos()}
    for name in used:
        a, b = routed.cell(name), ref.cell(name)
        assert a is not None and b is not None, name
        for layer, datatype in sorted(layers):
            la, lb = routed.find_layer(layer, datatype), ref.find_layer(layer, datatype)
            ra = db.Region(a.begin_shapes_rec(la)) if la is not None else db.Region()
            rb = db.Region(b.begin_shapes_rec(lb)) if lb is not None else db.Region()
            assert (ra ^ rb).is_empty(), f"{name}: layer {layer}/{datatype} differs from {kit['kit_gds']}"


def test_tie_topology_of_the_routed_block(blk):
    """The QA kit's tie topology over the whole routed block, through its routing stack: no gate on a
    rail, every tie output off the rails; our ties are in it."""
    from kontaktlint import layout_nets
    from kontaktlint.checks import tie_topology
    paths, summary = blk
    _step_ok(summary, "odb")
    result = tie_topology.check_block(layout_nets.read(paths["gds"]), block.TOP)
    assert result.findings == [], "\n".join(f.line() for f in result.findings[:20])
    assert result.power_nets == result.ground_nets == 1, result        # one VPWR and one VGND net
    # every placed cell is extracted (the GDS's via cells count as instances too)
    assert result.fets > 1000 and result.instances >= sum(m["count"] for m in summary["masters"].values())
    assert all(summary["masters"].get(t, {}).get("count", 0) >= 1 for t in cells.of_kind("tie"))


def test_structure_of_the_routed_block(blk):
    """The QA kit's structural checks over the routed block: every instance on the site grid and its
    row's flip, every row's wells, every pair of cells side by side, and every cell check on each of
    our masters: zero findings. The kit's masters are counted, not judged (their findings are the kit
    reports'); a wells finding names the master at fault, never one of ours."""
    from kontaktlint import kit as qa
    from kontaktlint import layout_nets
    paths, summary = blk
    _step_ok(summary, "odb")
    got = qa.block_structure(layout_nets.read(paths["gds"]), block.TOP, set(cells.CELLS))
    found = [f for items in got.findings.values() for f in items]
    assert found == [], "\n".join(f.line() for f in found[:20])
    assert set(got.findings) == set(qa.CELL_CHECKS)
    assert got.counts["our_masters"] == len(cells.CELLS)
    assert got.counts["masters"] > got.counts["our_masters"]
    placed = sum(m["count"] for m in summary["masters"].values())
    assert got.counts["pairs"] > placed // 2, (got.counts, placed)     # most cells abut a neighbour
