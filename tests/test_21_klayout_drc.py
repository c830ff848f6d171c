"""The kit's KLayout DRC deck (feol, beol, offgrid) on the abutment layouts: zero errors."""
from __future__ import annotations

import klayout.db as db
import pytest

from kontaktlint import tech
from signoff import klayout_drc
from tests.cases.arrays import LAYOUTS, write_arrays


@pytest.fixture(scope="module")
def arrays(built, run_dir):
    return write_arrays(built, run_dir("klayout_drc_arrays"))


@pytest.mark.parametrize("name", sorted(LAYOUTS))
def test_klayout_deck_clean(arrays, run_dir, name):
    gds, top = arrays[name]
    counts = klayout_drc.drc(gds, top, run_dir(f"klayout_drc_{name}"))
    assert not counts, f"KLayout deck errors in {top}: {counts}"


def test_klayout_deck_sees_a_planted_error(built, run_dir):
    """Control: a met1 sliver below the width rule inside the inverter must be reported."""
    run = run_dir("klayout_drc_planted")
    layout = db.Layout()
    layout.read(str(built / "kontakt_sc__inv_2.gds"))
    cell = layout.cell("kontakt_sc__inv_2")
    width = tech.um(tech.RULES.met1_width) - 20
    cell.shapes(layout.layer(*tech.LAYERS["met1"])).insert(db.Box(0, 1000, width, 1600))
    layout.write(str(run / "planted.gds"))
    counts = klayout_drc.drc(run / "planted.gds", "kontakt_sc__inv_2", run / "deck")
    assert any(rule.startswith("m1.1") for rule in counts), counts
