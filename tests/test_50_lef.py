"""LEF views: Magic regenerates each committed LEF byte for byte, and it carries what a placer needs."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import cells
from signoff import magic

REPO = Path(__file__).resolve().parent.parent


def committed(cell: str) -> Path:
    return REPO / "cells" / cells.CELLS[cell] / f"{cell}.lef"


def pins(lef: str) -> dict[str, str]:
    """{pin name: text of its PIN ... END name block}."""
    return dict(re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", lef, re.M | re.S))


@pytest.fixture(scope="module")
def regenerated(built, run_dir):
    run = run_dir("lef")
    return {cell: magic.write_lef(built / f"{cell}.gds", cell, committed(cell).with_suffix(".spice"),
                                  run / cell, cells.pins(cell), cells.lef_class(cell))
            for cell in cells.CELLS}


@pytest.mark.parametrize("cell", sorted(cells.CELLS))
def test_lef_equals_committed(regenerated, cell):
    assert committed(cell).exists(), f"{committed(cell)} missing: run `python3 -m signoff.magic lef build/gds cells`"
    assert regenerated[cell].read_bytes() == committed(cell).read_bytes(), (
        f"{committed(cell)} is stale: regenerate with `python3 -m signoff.magic lef build/gds cells`")


@pytest.mark.parametrize("cell", sorted(cells.CELLS))
def test_lef_content(regenerated, cell):
    lef = regenerated[cell].read_text()
    assert re.search(rf"^MACRO {cell}$", lef, re.M)
    assert re.search(rf"^\s*CLASS {cells.lef_class(cell)} ;", lef, re.M)
    assert re.search(r"^\s*SITE unithd ;", lef, re.M)
    assert re.search(r"^\s*SYMMETRY X Y R90 ;", lef, re.M)
    found = pins(lef)
    assert set(found) == set(cells.pins(cell)), found.keys()
    for name, (direction, use) in cells.pins(cell).items():
        block = found[name]
        assert re.search(rf"DIRECTION {direction.upper()} ;", block), (name, block)
        assert re.search(rf"USE {use.upper()} ;", block), (name, block)
    for name in ("VPWR", "VGND"):
        block = found[name]
        assert "SHAPE ABUTMENT ;" in block, block
        assert "LAYER met1 ;" in block, block
        assert "LAYER li1 ;" not in block, f"li1 in the {name} pin (lef write without -toplayer?)"
