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

import cells
from kontaktlint import tech
from signoff import liberty
from signoff.characterize import INDEX, characterize_library

REPO = Path(__file__).resolve().parent.parent
INV = "kontakt_sc__inv_2"
KIT_INV = "sky130_fd_sc_hd__inv_2"
LOGIC = [c for c in cells.CELLS if cells.kind(c) == "logic"]


@pytest.fixture(scope="module")
def regenerated(built, run_dir) -> dict[str, Path]:
    run = run_dir("liberty60")
    by_corner = characterize_library(built, REPO / "cells", run / "char")
    areas = {cell: liberty.cell_area(built / f"{cell}.gds", cell) for cell in cells.CELLS}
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
    for cell in LOGIC:
        related = cells.signal_pins(cell, "input")
        for pin in related:
            for kind in liberty.TABLES:
                _, _, values = liberty.table(lib, cell, "Y", kind, pin)
                for row in values:
                    assert all(b > a for a, b in zip(row, row[1:])), f"{cell} {pin} {kind} does not grow with load: {row}"
                    assert row[-1] > 0
        timing = [g for g in liberty.find_group(liberty.find_cell(lib, cell), "pin", "Y")["groups"]
                  if g["type"] in ("timing", "internal_power")]
        assert sorted(g["simple"]["related_pin"] for g in timing) == sorted(related * 2), cell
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
    for cell in cells.CELLS:
        area = float(liberty.find_cell(lib, cell)["simple"]["area"])
        assert area == pytest.approx(liberty.cell_area(built / f"{cell}.gds", cell), abs=1e-6)
    for cell in cells.CELLS:             # the sites each source declares, independently of the GDS
        sites = cells.module(cell).SITES
        assert float(liberty.find_cell(lib, cell)["simple"]["area"]) == pytest.approx(sites * 0.46 * tech.ROW.height)
    assert cells.module(INV).SITES == 3                 # the kit's inv_2 width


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


def test_compare_notices_swapped_arcs(regenerated):
    """Control: a multi-input cell whose two first arcs trade their related_pin (A's tables filed
    under B and B's under A) differs from the regenerated file."""
    path = regenerated[tech.CORNERS[0].name]
    good = liberty.read_liberty(path)
    several = [c for c in LOGIC if len(cells.signal_pins(c, "input")) > 1]
    assert several, "no multi-input cell in the library"
    for cell in several:
        bad = copy.deepcopy(good)
        pin_y = liberty.find_group(liberty.find_cell(bad, cell), "pin", "Y")
        first, second = cells.signal_pins(cell, "input")[:2]
        for group in pin_y["groups"]:
            if group["type"] in ("timing", "internal_power"):
                swap = {first: second, second: first}
                group["simple"]["related_pin"] = swap.get(group["simple"]["related_pin"], group["simple"]["related_pin"])
        diffs = liberty.compare(good, bad)
        assert any("cell_" in d or "transition" in d for d in diffs), f"{cell}: {diffs[:5]}"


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


# ---------------------------------------------------------------------------------------------
# The tolerance gate of compare() at its edges: every kind of figure it judges, each side.
# Built on in-memory copies of the committed tt Liberty; `committed` stays intact, the figure is
# changed in the `regenerated` copy (the tolerance is taken relative to the committed figure).
# ---------------------------------------------------------------------------------------------
TAP = "kontakt_sc__tap_1"


def test_tolerance_gate_values():
    """The gate these edge cases are built for: 1 %, times also 0.5 ps, noise floors 1e-6."""
    assert liberty.REL_TOL == 0.01
    assert liberty.TIME_ABS_NS == 0.0005
    assert liberty.FLOOR == {"cap": 1e-6, "power": 1e-6, "leak": 1e-6}


def _table_cell(lib: dict, pin: str, kind: str, row: int, col: int):
    """(get, set) of values[row][col] of table `kind` on inv_2's pin."""
    p = liberty.find_group(liberty.find_cell(lib, INV), "pin", pin)
    t = next(t for arc in p["groups"] for t in arc["groups"] if t["type"] == kind)
    rows = t["complex"]["values"][0]

    def get() -> float:
        return [float(v) for v in rows[row].split(",")][col]

    def put(value: float) -> None:
        items = [float(v) for v in rows[row].split(",")]
        items[col] = value
        rows[row] = ", ".join(liberty.num(v) for v in items)

    return get, put


def _simple(group: dict, name: str):
    def get() -> float:
        return float(group["simple"][name])

    def put(value: float) -> None:
        group["simple"][name] = liberty.num(value)

    return get, put


def _leakage(lib: dict, when: str):
    cell = liberty.find_cell(lib, INV)
    group = next(g for g in cell["groups"] if g["type"] == "leakage_power" and g["simple"]["when"] == when)
    return _simple(group, "value")


# figure id -> (kind of quantity, locator on a Liberty dict, text every diff line must carry)
FIGURES = {
    "cell_rise": ("time", lambda lib: _table_cell(lib, "Y", "cell_rise", 6, 6), "cell_rise"),
    "cell_fall": ("time", lambda lib: _table_cell(lib, "Y", "cell_fall", 6, 6), "cell_fall"),
    "cell_fall_small": ("time", lambda lib: _table_cell(lib, "Y", "cell_fall", 0, 0), "cell_fall"),
    "cell_rise_small": ("time", lambda lib: _table_cell(lib, "Y", "cell_rise", 0, 0), "cell_rise"),
    "rise_transition": ("time", lambda lib: _table_cell(lib, "Y", "rise_transition", 6, 6), "rise_transition"),
    "fall_transition": ("time", lambda lib: _table_cell(lib, "Y", "fall_transition", 6, 6), "fall_transition"),
    "rise_transition_small": ("time", lambda lib: _table_cell(lib, "Y", "rise_transition", 0, 0), "rise_transition"),
    "fall_transition_small": ("time", lambda lib: _table_cell(lib, "Y", "fall_transition", 0, 0), "fall_transition"),
    "rise_power": ("power", lambda lib: _table_cell(lib, "Y", "rise_power", 6, 6), "rise_power"),
    "fall_power": ("power", lambda lib: _table_cell(lib, "Y", "fall_power", 6, 6), "fall_power"),  # negative
    "capacitance": ("cap", lambda lib: _simple(liberty.find_group(liberty.find_cell(lib, INV), "pin", "A"),
                                               "capacitance"), "capacitance"),
    "rise_capacitance": ("cap", lambda lib: _simple(liberty.find_group(liberty.find_cell(lib, INV), "pin", "A"),
                                                    "rise_capacitance"), "rise_capacitance"),
    "fall_capacitance": ("cap", lambda lib: _simple(liberty.find_group(liberty.find_cell(lib, INV), "pin", "A"),
                                                    "fall_capacitance"), "fall_capacitance"),
    "max_capacitance": ("cap", lambda lib: _simple(liberty.find_group(liberty.find_cell(lib, INV), "pin", "Y"),
                                                   "max_capacitance"), "max_capacitance"),
    "cell_leakage_power": ("leak", lambda lib: _simple(liberty.find_cell(lib, INV), "cell_leakage_power"),
                           "cell_leakage_power"),
    "leakage_power_!A": ("leak", lambda lib: _leakage(lib, "!A"), "leakage_power()[!A]"),
    "leakage_power_A": ("leak", lambda lib: _leakage(lib, "A"), "leakage_power()[A]"),
    "tap_cell_leakage_power": ("leak", lambda lib: _simple(liberty.find_cell(lib, TAP), "cell_leakage_power"),
                               "cell_leakage_power"),
}
# relative band (1 %): figures large enough that 1 % is above the 0.5 ps band / the floor
RELATIVE = [f for f in FIGURES if not f.endswith("_small") and f != "tap_cell_leakage_power"]
ABS_TIME = [f for f in FIGURES if f.endswith("_small")]          # below 50 ps: the 0.5 ps band rules
FLOORED = ["capacitance", "rise_power", "fall_power", "cell_leakage_power", "leakage_power_!A",
           "leakage_power_A", "tap_cell_leakage_power"]
FLOOR_BASE = {"cap": 5e-6, "power": 5e-6, "leak": 5e-6}        # 1 % of it (5e-8) is far below the floor


@pytest.fixture(scope="module")
def tt_lib() -> dict:
    return liberty.read_liberty(REPO / "lib" / liberty.lib_name(tech.CORNERS[0]))


def _diffs_with(lib: dict, figure: str, committed_value: float | None, regenerated_value) -> list[str]:
    """compare() of a copy (figure set to committed_value, or intact) with a copy whose figure is
    regenerated_value(committed figure)."""
    committed = copy.deepcopy(lib)
    _, locate, _ = FIGURES[figure]
    if committed_value is not None:
        locate(committed)[1](committed_value)
    regenerated = copy.deepcopy(committed)
    get, put = locate(regenerated)
    put(regenerated_value(get()))
    assert locate(regenerated)[0]() != locate(committed)[0]()
    return liberty.compare(committed, regenerated)


def _check(diffs: list[str], figure: str, fails: bool) -> None:
    if fails:
        assert len(diffs) == 1 and FIGURES[figure][2] in diffs[0], diffs
    else:
        assert diffs == [], diffs


@pytest.mark.parametrize("change,fails", [(+1.1, True), (-1.1, True), (+0.9, False), (-0.9, False)],
                         ids=["+1.1%", "-1.1%", "+0.9%", "-0.9%"])
@pytest.mark.parametrize("figure", RELATIVE)
def test_relative_tolerance_edges(tt_lib, figure, change, fails):
    kind, locate, _ = FIGURES[figure]
    value = locate(tt_lib)[0]()
    band = liberty.TIME_ABS_NS if kind == "time" else liberty.FLOOR[kind]
    assert liberty.REL_TOL * abs(value) > 1.2 * band, f"{figure} = {value}: too small for the 1 % band"
    diffs = _diffs_with(tt_lib, figure, None, lambda v: v * (1 + change / 100))
    _check(diffs, figure, fails)


@pytest.mark.parametrize("offset_ps,fails", [(+0.55, True), (-0.55, True), (+0.45, False), (-0.45, False)],
                         ids=["+0.55ps", "-0.55ps", "+0.45ps", "-0.45ps"])
@pytest.mark.parametrize("figure", ABS_TIME)
def test_time_absolute_band_edges(tt_lib, figure, offset_ps, fails):
    value = FIGURES[figure][1](tt_lib)[0]()
    # 1 % of it is below 0.45 ps: only the 0.5 ps band lets 0.45 ps pass
    assert liberty.REL_TOL * abs(value) < 0.45e-3, f"{figure} = {value}: 1 % rules, not 0.5 ps"
    diffs = _diffs_with(tt_lib, figure, None, lambda v: v + offset_ps * 1e-3)
    _check(diffs, figure, fails)


@pytest.mark.parametrize("offset,fails", [(+1.1e-6, True), (-1.1e-6, True), (+0.9e-6, False), (-0.9e-6, False)],
                         ids=["+1.1floor", "-1.1floor", "+0.9floor", "-0.9floor"])
@pytest.mark.parametrize("figure", FLOORED)
def test_noise_floor_edges(tt_lib, figure, offset, fails):
    """A small committed figure (set to 5e-6, where 1 % is 5e-8; the tap's leakage as committed,
    a few 1e-8 nW at tt): the floor 1e-6 of its quantity rules."""
    kind = FIGURES[figure][0]
    base = None if figure == "tap_cell_leakage_power" else FLOOR_BASE[kind]
    value = FIGURES[figure][1](tt_lib)[0]() if base is None else base
    assert liberty.REL_TOL * abs(value) < 0.1 * liberty.FLOOR[kind], f"{figure} = {value}: 1 % would rule"
    diffs = _diffs_with(tt_lib, figure, base, lambda v: v + offset)
    _check(diffs, figure, fails)
