"""The committed datasheets equal the ones written from the committed views and the kit's."""
from pathlib import Path

import pytest

import cells
from kontaktlint import tech
from signoff import datasheet

REPO = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("cell", sorted(cells.CELLS))
def test_datasheet_is_current(kit, cell):
    committed = cells.view(cell, "md")
    assert committed.exists(), f"{committed} missing: run `python3 -m signoff.datasheet`"
    assert datasheet.datasheet(cell, REPO, kit) == committed.read_text(), (
        f"{committed} is stale: run `python3 -m signoff.datasheet`")


def test_datasheet_compares_with_the_kit(kit):
    text = datasheet.datasheet("kontakt_sc__inv_2", REPO, kit)
    assert "sky130_fd_sc_hd__inv_2" in text
    for figure in ("area um2", "A capacitance fF", "cell_rise ps", "cell_fall ps"):
        rows = [line for line in text.splitlines() if line.startswith(f"| {figure} |") and line.count("|") == 5]
        assert len(rows) == len(tech.CORNERS), figure         # one row a corner, with the kit's figure beside ours
        assert all("not in the kit" not in r for r in rows)


@pytest.mark.parametrize("cell", sorted(cells.CELLS))
def test_layout_picture_is_small_and_current(built, cell, tmp_path):
    """Each cell's layout picture is committed, under 60 KB, drawn from the built GDS as it is now,
    and shown in its datasheet."""
    from signoff import pictures
    committed = cells.view(cell, "layout.png")
    assert committed.exists(), f"{committed} missing: run `make`"
    assert 0 < committed.stat().st_size <= pictures.MAX_BYTES
    fresh = pictures.layout_png(built / f"{cell}.gds", cell, tmp_path / f"{cell}.layout.png")
    assert fresh.read_bytes() == committed.read_bytes(), f"{committed} is stale: run `make`"
    assert f"]({cell}.layout.png)" in cells.view(cell, "md").read_text()


def test_transfer_pictures_of_every_swept_cell():
    from signoff import noise_margin, pictures
    swept = noise_margin.swept_cells()
    assert swept and cells.of_kind("tie")
    for cell in swept:
        png = cells.view(cell, "transfer.png")
        assert png.exists() and 0 < png.stat().st_size <= pictures.MAX_BYTES, png
        assert f"]({cell}.transfer.png)" in cells.view(cell, "md").read_text()
    for cell in set(cells.CELLS) - set(swept):
        assert not cells.view(cell, "transfer.png").exists(), cell
