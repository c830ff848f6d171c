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
