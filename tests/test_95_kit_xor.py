"""Kit XOR (kontaktlint.checks.kit_xor): none of our cells is a kit cell; the check does find a kit
cell compared with itself, also when mirrored, and not when one shape differs."""
from __future__ import annotations

import klayout.db as db

from kontaktlint import layout_nets, tech
from kontaktlint.checks import kit_xor

OURS = ("kontakt_sc__inv_2", "kontakt_sc__tap_1")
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
