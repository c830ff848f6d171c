"""Level 92: the routed block's sign-off catches damage (tests/cases/block_damage.py).

Each damage is made on a copy in its own run folder from the session's one flow run (shared with
test_90 and test_91, tests/cases/block_flow.py), then the check named for it runs on the copy:
  - one routed met2 wire cut                       -> block LVS (Magic extraction + netgen) fails
  - two pins of one instance swapped in pwr.v      -> block LVS fails
  - a met2 spacing violation planted in the GDS    -> Magic drc(full) and the KLayout deck fail,
                                                      at the planted place
The intact run passes these checks (test_90_block.py).
"""
from __future__ import annotations

import json
from pathlib import Path

import klayout.rdb as rdb
import pytest

from signoff import block, klayout_drc, magic
from tests.cases import block_damage as damage
from tests.cases.block_flow import shared_block

REPO = Path(__file__).resolve().parent.parent
SWAP_PINS = ("A", "Y")            # input and output of one of our inverters in the routed netlist


@pytest.fixture(scope="module")
def intact(kit, built):
    paths = shared_block(built)
    summary = json.loads(paths["summary"].read_text())
    for step in ("odb", "extract", "lvs", "magic_drc", "klayout_drc"):
        assert step not in summary["errors"], f"intact sign-off step {step} failed: {summary['errors'][step]}"
    assert summary["lvs_match"] is True and summary["magic_drc"] == [] and summary["klayout_drc"] == {}
    return paths


def _lvs(layout_spice: Path, pwr_v: Path, run: Path) -> tuple[bool, Path]:
    return block.lvs(layout_spice, block.cell_spice(REPO), pwr_v, run)


def _final(report: Path) -> str:
    """netgen's verdict on the top cell (the last "Netlists ..." line, then the final result)."""
    text = report.read_text(errors="replace")
    verdicts = [line for line in text.splitlines() if line.startswith("Netlists ")]
    final = [line for line in text.splitlines() if line.startswith("Final result")]
    return " / ".join(verdicts[-1:] + final[-1:])


def test_cut_wire_fails_lvs(intact, run_dir):
    run = run_dir("block_damage_cut")
    bad = run / "cut.gds"
    info = damage.cut_routed_wire(intact["gds"], block.TOP, bad)
    layout = block.extract(bad, run / "extract")
    match, report = _lvs(layout, intact["pwr_v"], run / "lvs")
    info["lvs"] = _final(report)
    (run / "damage.json").write_text(json.dumps(info))
    assert not match, f"LVS still matches with the wire at {info['wire_um']} cut at {info['gap_um']}: {report}"
    assert "Final result" in report.read_text()
    assert "Netlists do not match" in report.read_text(), info["lvs"]


def test_swapped_pins_fail_lvs(intact, run_dir):
    run = run_dir("block_damage_swap")
    instance, pins = damage.first_instance_of(intact["pwr_v"], block.INV, SWAP_PINS), SWAP_PINS
    bad = run / "pwr_swapped.v"
    info = damage.swap_instance_pins(intact["pwr_v"], instance, pins, bad)
    assert bad.read_text() != intact["pwr_v"].read_text()
    match, report = _lvs(intact["layout_spice"], bad, run / "lvs")
    info["lvs"] = _final(report)
    (run / "damage.json").write_text(json.dumps(info))
    assert not match, f"LVS still matches with {instance} {info['before']} -> {info['after']}: {report}"


@pytest.fixture(scope="module")
def planted(intact, run_dir):
    run = run_dir("block_damage_spacing")
    bad = run / "spacing.gds"
    info = damage.plant_met2_spacing(intact["gds"], block.TOP, bad)
    (run / "damage.json").write_text(json.dumps(info))
    return run, bad, info


def _near(box: list[float], planted_um: list[float], reach: float = 0.2) -> bool:
    l, b, r, t = planted_um
    return box[0] <= r + reach and box[2] >= l - reach and box[1] <= t + reach and box[3] >= b - reach


def test_planted_spacing_fails_magic_drc(planted):
    run, bad, info = planted
    errors = magic.drc(bad, block.TOP, run / "magic_drc")
    assert errors, f"Magic drc(full): no error with a met2 box {info['gap_um']} um from a wire"
    at_plant = [(why, box) for why, box in errors if _near(list(box), info["planted_um"])]
    assert at_plant, f"no Magic error at {info['planted_um']}: {errors[:10]}"
    assert any("Metal2 spacing" in why or "m2.2" in why for why, _ in at_plant), at_plant


def test_planted_spacing_fails_klayout_deck(planted):
    run, bad, info = planted
    counts = klayout_drc.drc(bad, block.TOP, run / "klayout_drc", pins16to20=True)
    assert counts.get("m2.2", 0) >= 1, f"sky130A_mr.drc: {counts}"
    report = rdb.ReportDatabase("drc")
    report.load(str(run / "klayout_drc" / f"{block.TOP}.lyrdb"))
    boxes = []
    for item in report.each_item():
        if report.category_by_id(item.category_id()).name() != "m2.2":
            continue
        for value in item.each_value():
            if value.is_edge_pair():
                bbox = value.edge_pair().bbox()
            elif value.is_polygon():
                bbox = value.polygon().bbox()
            elif value.is_box():
                bbox = value.box()
            else:
                continue
            boxes.append([bbox.left, bbox.bottom, bbox.right, bbox.top])
    assert boxes and all(_near(b, info["planted_um"]) for b in boxes), (boxes, info)
