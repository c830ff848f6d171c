"""Magic full-style DRC (well taps and latch-up included) of the cells in abutment: zero errors.

A cell is never checked alone (a lone cell has no tap: nwell.4, LU.2, LU.3); the layouts come from
tests/cases/arrays.py: inv_2 between two tap_1, and two-row abutment arrays (flipped row above).
"""
from __future__ import annotations

import pytest

from signoff import magic
from tests.cases.arrays import LAYOUTS, write_arrays


@pytest.fixture(scope="module")
def arrays(built, run_dir):
    return write_arrays(built, run_dir("magic_drc_arrays"))


def test_layouts_cover_inv_between_taps_and_arrays():
    assert "inv_2_between_taps" in LAYOUTS and any(len(rows) > 1 for rows in LAYOUTS.values())


@pytest.mark.parametrize("name", sorted(LAYOUTS))
def test_magic_full_drc_clean(arrays, run_dir, name):
    gds, top = arrays[name]
    errors = magic.drc(gds, top, run_dir(f"magic_drc_{name}"))
    listing = "\n".join(f"  {why} at {box}" for why, box in errors)
    assert not errors, f"{len(errors)} Magic drc(full) error boxes in {top}:\n{listing}"


def test_magic_drc_sees_missing_taps(built, run_dir):
    """Control: the inverter alone must fail the tap rules, or the checks above prove nothing."""
    errors = magic.drc(built / "kontakt_sc__inv_2.gds", "kontakt_sc__inv_2", run_dir("magic_drc_inv_alone"))
    rules = " ".join(why for why, _ in errors)
    assert "nwell.4" in rules or "LU." in rules, f"no tap/latch-up error on a lone inv_2: {errors}"
