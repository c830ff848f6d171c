"""Damaged copies of the built cells (tests/cases/damage.py), each caught by the check named for it.

The Liberty damage (a delay halved) is caught by the regeneration check in test_60_liberty.py, where
the regenerated Liberty already is. The structural damages sit beside the check named for them,
each one grid step past its limit on each side with the intact cell clean:
  grid_site (test_81): the cell shifted off the site grid, areaid.sc or prBoundary removed, one
      grid step wider or narrower than whole sites (tests/cases/damage_grid_site.py);
  wells (test_82): the nwell bottom raised and lowered, an nsdm/psdm edge moved toward the other
      implant (tests/cases/damage_wells.py);
  pin_access (test_83): a pin reduced to one reachable track (tests/cases/damage_pin_access.py);
  contact_count (test_84): one rail mcon removed, on either rail (damage.one_rail_mcon_removed);
  abutment (test_86): two abutting cells whose nwell bands miss by one grid step
      (damage.nwell_bottom_moved).
"""
from __future__ import annotations

from pathlib import Path

import cells
import pytest

import klayout.db as db

from kontaktlint.checks import contact_count, lef_vs_gds
from signoff import magic, netgen
from tests.cases import damage
from tests.cases.arrays import INV, TAP, write_arrays

REPO = Path(__file__).resolve().parent.parent


def _gds_dir_with(built: Path, damaged: Path, run: Path) -> Path:
    """A copy of build/gds in `run` with one cell's GDS replaced by its damaged copy."""
    gds_dir = run / "gds"
    gds_dir.mkdir()
    for cell in cells.CELLS:
        src = damaged if damaged.name == f"{cell}.gds" else built / f"{cell}.gds"
        (gds_dir / f"{cell}.gds").write_bytes(src.read_bytes())
    return gds_dir


def test_spacing_below_rule_caught_by_drc(built, run_dir):
    run = run_dir("damage_drc")
    bad = damage.li1_spacing_below_rule(built / f"{INV}.gds", run)
    gds, top = write_arrays(_gds_dir_with(built, bad, run), run / "arrays", ["inv_2_between_taps"])["inv_2_between_taps"]
    errors = magic.drc(gds, top, run / "magic")
    assert any("li.3" in rule for rule, _ in errors), errors


def test_only_contact_removed_caught_by_lvs(built, run_dir):
    run = run_dir("damage_lvs")
    bad = damage.only_ptap_licon_removed(built / f"{TAP}.gds", run)
    gds, top = write_arrays(_gds_dir_with(built, bad, run), run / "arrays", ["inv_2_between_taps"])["inv_2_between_taps"]
    schematic = REPO / "tests/cases/array_inv_2_between_taps.spice"
    (run / "lvs").mkdir()
    layout = magic.extract_lvs(gds, top, schematic, run / "lvs")
    match, report = netgen.lvs(layout, top, schematic, run / "lvs")
    assert not match, f"LVS still matches without the p tap's licon: {report}"


def test_one_of_two_contacts_removed_caught_by_contact_count(built, run_dir):
    run = run_dir("damage_contacts")
    bad = damage.one_of_two_poly_licons_removed(built / f"{INV}.gds", run)
    gds, top = write_arrays(_gds_dir_with(built, bad, run), run / "arrays", ["inv_2_between_taps"])["inv_2_between_taps"]
    assert magic.drc(gds, top, run / "magic") == [], "the damage must leave DRC clean"
    layout = db.Layout()
    layout.read(str(bad))
    _, findings = contact_count.check_layout(layout, [INV])
    assert [(f.kind, f.node) for f in findings] == [("single_licon_poly", "A")], findings
    intact = db.Layout()
    intact.read(str(built / f"{INV}.gds"))
    assert contact_count.check_layout(intact, [INV])[1] == []


def test_lef_pin_moved_caught_by_lef_check(built, run_dir):
    run = run_dir("damage_lef")
    lef = cells.view(INV, "lef")
    bad = damage.lef_pin_moved_off_li1(lef, run, pin="A")
    layout = db.Layout()
    layout.read(str(built / f"{INV}.gds"))
    _, findings, _ = lef_vs_gds.check_layout(layout, lef_vs_gds.parse_lef(bad), [INV])
    assert any(f.kind == "pin_off_metal" and f.node == "A" for f in findings), findings
    _, clean, _ = lef_vs_gds.check_layout(layout, lef_vs_gds.parse_lef(lef), [INV])
    assert clean == []


GRID_UM = 0.005
STEPS = {"left": (-GRID_UM, 0.0), "right": (GRID_UM, 0.0), "up": (0.0, GRID_UM), "down": (0.0, -GRID_UM)}


@pytest.mark.parametrize("direction", STEPS)
def test_lef_pin_moved_one_grid_step_caught_by_lef_check(built, run_dir, direction):
    """The same damage at its smallest: pin A moved by one 0.005 um grid step each way."""
    run = run_dir(f"damage_lef_step_{direction}")
    lef = cells.view(INV, "lef")
    dx, dy = STEPS[direction]
    bad = damage.lef_pin_moved_off_li1(lef, run, pin="A", dx_um=dx, dy_um=dy)
    assert bad.read_text() != lef.read_text()
    layout = db.Layout()
    layout.read(str(built / f"{INV}.gds"))
    _, findings, _ = lef_vs_gds.check_layout(layout, lef_vs_gds.parse_lef(bad), [INV])
    assert sorted({(f.kind, f.node) for f in findings}) == [("metal_not_in_lef", "A"), ("pin_off_metal", "A")], findings
