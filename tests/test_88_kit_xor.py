"""Kit XOR (kontaktlint.checks.kit_xor): none of our cells is a kit cell nor near one; the check does
find a kit cell compared with itself, also when mirrored, and not when one shape differs.

Near equality at its limit (kit_xor.NEAR_STEP_UM, one 0.005 um grid step): the kit's inv_2 copied
under another name with one li1 shape moved by one grid step (left, right, up, down; also mirrored)
is still found as the kit's ("near_kit_cell"); moved by two grid steps it is not. The command line
reports the near finding and exits 1."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import cells
from kontaktlint import layout_nets, tech
from kontaktlint.checks import kit_xor

REPO = Path(__file__).resolve().parent.parent
OURS = tuple(cells.CELLS)
STEP = 5                      # one 0.005 um grid step in dbu (1 nm)
DIRECTIONS = {"left": (-1, 0), "right": (1, 0), "up": (0, 1), "down": (0, -1)}
KIT_INV = "sky130_fd_sc_hd__inv_2"


def copy_cell(source: db.Layout, name: str, trans: db.Trans | None = None) -> db.Layout:
    """A new layout holding a flat copy of `name` (optionally transformed)."""
    layout = db.Layout()
    layout.dbu = source.dbu
    cell = layout.create_cell("copy")
    cell.copy_tree(source.cell(name))
    if trans is not None:
        cell.transform(trans)
    return layout


def test_our_cells_equal_no_kit_cell(kit, built, run_dir):
    index = kit_xor.KitIndex(layout_nets.read(kit["kit_gds"]))
    ours = layout_nets.read(built / "kontakt_sc.gds")
    lines = []
    for cell in OURS:
        findings, nearest = kit_xor.compare(ours, cell, index)
        # neither equal ("equals_kit_cell") nor near ("near_kit_cell") to any kit cell
        assert findings == [], "\n".join(f.line() for f in findings)
        assert nearest is not None, f"{cell}: no kit cell of the same size to compare with"
        assert nearest.xor_area_um2 > 0
        lines.append(f"{cell}: nearest {nearest.kit_cell} ({nearest.orientation}) {nearest.xor_area_um2:.4f} um2")
    (run_dir("kit_xor_ours") / "nearest.txt").write_text("\n".join(lines) + "\n")


def test_kit_cell_against_itself_is_found(kit):
    layout = layout_nets.read(kit["kit_gds"])
    index = kit_xor.KitIndex(layout)
    for trans, orient in ((None, "R0"), (db.Trans(db.Trans.M0, db.Vector(0, 0)), "MX"),
                          (db.Trans(db.Trans.M90, db.Vector(5000, 700)), "MY")):
        copy = copy_cell(layout, KIT_INV, trans)
        findings, nearest = kit_xor.compare(copy, "copy", index)
        assert [f.kind for f in findings] == ["equals_kit_cell"], findings
        assert KIT_INV in findings[0].detail and orient in findings[0].detail
        assert nearest.kit_cell == KIT_INV and nearest.xor_area_um2 == 0


def test_one_changed_shape_is_no_longer_equal(kit):
    layout = layout_nets.read(kit["kit_gds"])
    index = kit_xor.KitIndex(layout)
    copy = copy_cell(layout, KIT_INV)
    li1 = copy.layer(*tech.LAYERS["li1"])
    patch = db.Box(1025, 1075, 1235, 1325)        # free li1 room between the right-hand rail stubs
    assert copy.cell("copy").begin_shapes_rec_touching(li1, patch).at_end(), "patch spot is not free"
    copy.cell("copy").shapes(li1).insert(patch)
    findings, nearest = kit_xor.compare(copy, "copy", index)
    assert findings == []
    assert nearest.kit_cell == KIT_INV
    assert abs(nearest.xor_area_um2 - patch.area() * copy.dbu ** 2) < 1e-9


@pytest.fixture(scope="module")
def kit_layout(kit) -> db.Layout:
    return layout_nets.read(kit["kit_gds"])


@pytest.fixture(scope="module")
def kit_index(kit_layout) -> kit_xor.KitIndex:
    return kit_xor.KitIndex(kit_layout)


def copy_with_moved_shape(source: db.Layout, dx: int, dy: int, trans: db.Trans | None = None,
                          name: str = "renamed") -> db.Layout:
    """The kit inv_2 under another name, its input li1 box (A) moved by (dx, dy) dbu, then `trans`."""
    layout = db.Layout()
    layout.dbu = source.dbu
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(KIT_INV))
    li1 = layout.layer(*tech.LAYERS["li1"])
    boxes = [s for s in cell.shapes(li1).each() if s.is_box()]
    assert len(boxes) == 1, "expected one li1 box (input A) in the kit inv_2"
    before = boxes[0].box
    boxes[0].box = before.moved(dx, dy)
    assert boxes[0].box != before
    if trans is not None:
        cell.transform(trans)
    return layout


def test_near_limit_is_one_grid_step():
    assert kit_xor.NEAR_STEP_UM == pytest.approx(STEP * 0.001)
    # the opening removes a sliver one grid step wide and keeps one two steps wide
    assert 2 * kit_xor.NEAR_SIZE_DBU >= STEP and 2 * kit_xor.NEAR_SIZE_DBU < 2 * STEP


@pytest.mark.parametrize("direction", DIRECTIONS)
def test_shape_moved_one_grid_step_is_near(kit_layout, kit_index, direction):
    ux, uy = DIRECTIONS[direction]
    copy = copy_with_moved_shape(kit_layout, ux * STEP, uy * STEP)
    findings, nearest = kit_xor.compare(copy, "renamed", kit_index)
    assert [(f.kind, f.cell) for f in findings] == [("near_kit_cell", "renamed")], findings
    assert KIT_INV in findings[0].detail and "(R0)" in findings[0].detail
    assert nearest.kit_cell == KIT_INV and nearest.xor_area_um2 > 0


@pytest.mark.parametrize("direction", DIRECTIONS)
def test_shape_moved_two_grid_steps_is_not_near(kit_layout, kit_index, direction):
    ux, uy = DIRECTIONS[direction]
    copy = copy_with_moved_shape(kit_layout, 2 * ux * STEP, 2 * uy * STEP)
    findings, nearest = kit_xor.compare(copy, "renamed", kit_index)
    assert findings == [], "\n".join(f.line() for f in findings)
    assert nearest.kit_cell == KIT_INV and nearest.xor_area_um2 > 0


def test_mirrored_copy_moved_one_grid_step_is_near(kit_layout, kit_index):
    copy = copy_with_moved_shape(kit_layout, STEP, 0, db.Trans(db.Trans.M90, db.Vector(5000, 700)))
    findings, _ = kit_xor.compare(copy, "renamed", kit_index)
    assert [f.kind for f in findings] == ["near_kit_cell"], findings
    assert KIT_INV in findings[0].detail and "MY" in findings[0].detail


def test_cli_reports_near_kit_cell(kit_layout, run_dir):
    run = run_dir("kit_xor_cli")
    near = run / "near.gds"
    copy_with_moved_shape(kit_layout, STEP, 0, name="kontakt_sc__renamed_inv").write(str(near))
    proc = subprocess.run([sys.executable, "-m", "kontaktlint", "--gds", str(near),
                           "--cells", "kontakt_sc__renamed_inv"], cwd=REPO, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "near_kit_cell (1):" in proc.stdout and KIT_INV in proc.stdout, proc.stdout
    assert "equals_kit_cell" not in proc.stdout, proc.stdout
