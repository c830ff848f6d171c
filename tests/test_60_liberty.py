"""The committed Liberty files against a fresh characterization.

Regenerates both corners (Magic R+C extraction, one ngspice session per cell and corner) into a
run folder; every committed figure must lie within 1 % of the regenerated one (times also pass
within 0.5 ps), and every cell, pin, arc and table must be there. Also: our table indices and
thresholds are the kit's, the area is the GDS prBoundary times the row height, and the
comparison itself notices a halved delay.
"""
from __future__ import annotations

import copy
from pathlib import Path

import pytest

from kontaktlint import tech
from signoff import liberty
from signoff.characterize import CELL_KIND, INDEX, characterize_library

REPO = Path(__file__).resolve().parent.parent
INV = "kontakt_sc__inv_2"
KIT_INV = "sky130_fd_sc_hd__inv_2"


@pytest.fixture(scope="module")
def regenerated(built, run_dir) -> dict[str, Path]:
    run = run_dir("liberty60")
    by_corner = characterize_library(built, REPO / "cells", run / "char")
    areas = {cell: liberty.cell_area(built / f"{cell}.gds", cell) for cell in CELL_KIND}
    return {c.name: liberty.write_liberty(by_corner[c.name], areas, c, run / liberty.lib_name(c))
            for c in tech.CORNERS}


@pytest.mark.parametrize("corner", tech.CORNERS, ids=lambda c: c.name)
def test_committed_liberty_matches_regenerated(regenerated, corner):
    committed = REPO / "lib" / liberty.lib_name(corner)
    assert committed.exists(), f"{committed} missing: run `python3 -m signoff.characterize build/gds lib cells`"
    diffs = liberty.compare(committed, regenerated[corner.name])
    assert not diffs, f"{committed.name} vs regenerated:\n" + "\n".join(diffs[:40])


@pytest.mark.parametrize("corner", tech.CORNERS, ids=lambda c: c.name)
def test_tables_are_plausible(regenerated, corner):
    """Delay and transition grow with the load; the library's header is the kit's convention."""
    lib = liberty.read_liberty(regenerated[corner.name])
    for kind in liberty.TABLES:
        _, _, values = liberty.table(lib, INV, "Y", kind)
        for row in values:
            assert all(b > a for a, b in zip(row, row[1:])), f"{kind} does not grow with load: {row}"
            assert row[-1] > 0
    assert lib["args"] == [f"{tech.LIBRARY}__{corner.name}"]
    op = liberty.find_group(lib, "operating_conditions", corner.name)["simple"]
    assert float(op["voltage"]) == corner.vdd and float(op["temperature"]) == corner.temp_c


@pytest.mark.parametrize("corner", tech.CORNERS, ids=lambda c: c.name)
def test_indices_and_thresholds_are_the_kits(kit, corner):
    kit_lib = liberty.read_liberty(kit["kit_ref"] / "lib" / f"{tech.KIT_LIBRARY}__{corner.name}.lib")
    i1, i2, _ = liberty.table(kit_lib, KIT_INV, "Y", "cell_rise")
    ours = INDEX[corner.name]
    assert all(abs(a - b) <= 1e-6 for a, b in zip(i1, ours[0])) and len(i1) == len(ours[0])
    assert all(abs(a - b) <= 1e-6 for a, b in zip(i2, ours[1])) and len(i2) == len(ours[1])
    committed = liberty.read_liberty(REPO / "lib" / liberty.lib_name(corner))
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                 "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                 "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        assert float(committed["simple"][name]) == float(kit_lib["simple"][name]), name


def test_area_from_gds(built):
    lib = liberty.read_liberty(REPO / "lib" / liberty.lib_name(tech.CORNERS[0]))
    for cell in CELL_KIND:
        area = float(liberty.find_cell(lib, cell)["simple"]["area"])
        assert area == pytest.approx(liberty.cell_area(built / f"{cell}.gds", cell), abs=1e-6)
    assert float(liberty.find_cell(lib, INV)["simple"]["area"]) == pytest.approx(4 * 0.46 * tech.ROW.height)


def test_compare_notices_a_halved_delay(regenerated):
    """Control: the comparison must report a delay halved, a cap off by 2 % and a lost arc."""
    path = regenerated[tech.CORNERS[0].name]
    good = liberty.read_liberty(path)
    assert liberty.compare(good, copy.deepcopy(good)) == []

    bad = copy.deepcopy(good)
    pin_y = liberty.find_group(liberty.find_cell(bad, INV), "pin", "Y")
    cell_rise = next(t for arc in pin_y["groups"] for t in arc["groups"] if t["type"] == "cell_rise")
    rows = cell_rise["complex"]["values"][0]
    row = [float(v) for v in rows[3].split(",")]
    row[3] /= 2
    rows[3] = ", ".join(liberty.num(v) for v in row)
    diffs = liberty.compare(good, bad)
    assert len(diffs) == 1 and "cell_rise" in diffs[0] and "values[3][3]" in diffs[0], diffs

    bad = copy.deepcopy(good)
    pin_a = liberty.find_group(liberty.find_cell(bad, INV), "pin", "A")
    pin_a["simple"]["capacitance"] = liberty.num(float(pin_a["simple"]["capacitance"]) * 1.02)
    assert len(liberty.compare(good, bad)) == 1

    bad = copy.deepcopy(good)
    pin_y = liberty.find_group(liberty.find_cell(bad, INV), "pin", "Y")
    pin_y["groups"] = [g for g in pin_y["groups"] if g["type"] != "timing"]
    assert any("timing" in d and "missing" in d for d in liberty.compare(good, bad))


@pytest.mark.parametrize("corner", tech.CORNERS, ids=lambda c: c.name)
def test_damaged_liberty_caught_by_regeneration(regenerated, run_dir, corner):
    """CI damage: a copy of the committed Liberty with inv_2's cell_rise table halved fails the
    regeneration check that passes on the intact file."""
    from tests.cases import damage
    run = run_dir(f"damage_liberty_{corner.name}")
    bad = damage.liberty_delay_halved(REPO / "lib" / liberty.lib_name(corner), run, INV, "cell_rise")
    diffs = liberty.compare(bad, regenerated[corner.name])
    assert diffs and all("cell_rise" in d for d in diffs), diffs
    assert len(diffs) >= 49 or any("values" in d for d in diffs)
