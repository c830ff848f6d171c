"""Every committed Liberty entry against a second, independent bench (signoff/verify.py).

The bench shares only the Magic R+C extracted netlist and the kit's model library with the
characterizer: PWL stimulus, one copy of the cell per table point in one transient, `.meas` in
the deck, DC leakage and truth table from one copy per input vector; the Liberty is read with
liberty-parser. Every cell of cells.CELLS at every corner of tech.CORNERS, every arc found in the
simulated truth table:
- cell_rise/cell_fall/rise_transition/fall_transition at [0][0], [0][6], [6][0], [6][6], [3][3]
  within 2 % or 1 ps; pin capacitances within 5 %; rise/fall_power at [3][3] within 5 %; leakage
  per `when` state and cell_leakage_power within 10 %; timing_sense and function equal;
- the comparison catches every damaged copy of tests/cases/liberty_damage.py, reusing the
  simulated figures (no ngspice run per damage);
- the bench is converged: halving its largest time step and reltol moves no timing figure by more
  than 0.1 % or 0.1 ps and no energy or capacitance by more than 0.1 %;
- our leakage beside the kit cell's of the same function, simulated on the same bench in the same
  ngspice run, lands in the report and the report reads back.
"""
from __future__ import annotations

from pathlib import Path

import pytest

import cells
from kontaktlint import tech
from signoff import verify
from cases import liberty_damage as dmg

REPO = Path(__file__).resolve().parent.parent
CORNERS = {c.name: c for c in tech.CORNERS}
CORNERS_LIST = list(CORNERS)


def committed_path(corner: str) -> Path:
    return REPO / "lib" / f"{tech.LIBRARY}__{corner}.lib"


@pytest.fixture(scope="module")
def simulated(built, run_dir):
    """{corner: {cell: figures}} for our cells and the kit's, one DC deck per corner and one
    transient per cell and corner (sequential: the machine is shared)."""
    return verify.simulate_all(built, run_dir("verify65"), jobs=1)


def _rows(text_or_path, corner: str, cell: str, simulated) -> list[verify.Row]:
    lib = verify.read_liberty(text_or_path)
    return verify.compare(lib, cell, corner, simulated[corner][cell])


# ---------------------------------------------------------------------------------------------
# The committed Liberty
# ---------------------------------------------------------------------------------------------
def expected_figures(sim: dict) -> set[str]:
    """Figure names the comparison must have produced for one cell, from what was simulated."""
    names = {f"function {o}" for o in sim["outputs"]} | {"cell_leakage_power"}
    for arc in sim.get("arcs", []):
        label = f"{arc['related']}->{arc['output']}"
        names |= {f"timing_sense {label}"}
        names |= {f"{k} {label}" for k in verify.TIMING_KINDS + verify.POWER_KINDS}
    for pin in sim.get("pins", {}):
        names |= {f"{k} {pin}" for k in verify.CAP_KINDS}
    return names


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", list(cells.CELLS))
def test_committed_liberty_matches_independent_bench(simulated, corner, cell):
    sim = simulated[corner][cell]
    rows = _rows(committed_path(corner), corner, cell, simulated)
    missing = expected_figures(sim) - {r.figure for r in rows}
    assert not missing, f"{cell} {corner}: not compared: {sorted(missing)}"
    for arc in sim.get("arcs", []):
        label = f"{arc['related']}->{arc['output']}"
        for kind in verify.TIMING_KINDS:
            points = [r.point for r in rows if r.figure == f"{kind} {label}"]
            assert len(points) == len(verify.POINTS), f"{kind} {label}: {points}"
    bad = [r for r in rows if not r.ok]
    assert not bad, f"{cell} {corner}: {len(bad)} of {len(rows)} figures disagree with the bench:\n" + "\n".join(
        f"  {r.figure} {r.point}: Liberty {verify._fmt(r.liberty)}, simulated {verify._fmt(r.simulated)}"
        f" (tolerance {r.tol})" for r in bad)


def test_every_cell_has_its_arcs_and_states(simulated):
    """A cell with signal inputs has an arc per input and a leakage state per input vector."""
    for corner, by_cell in simulated.items():
        for cell in cells.CELLS:
            sim = by_cell[cell]
            assert not sim.get("error"), f"{cell} {corner}: {sim.get('error')}"
            assert len(sim["leakage"]) == 2 ** len(sim["inputs"])
            assert all(v is not None and v > 0 for _, v in sim["leakage"]) or not sim["inputs"], \
                (cell, corner, sim["leakage"], sim.get("leakage_unresolved"))
            if sim["inputs"] and sim["outputs"]:
                related = {a["related"] for a in sim["arcs"]}
                assert related == set(sim["inputs"]), f"{cell} {corner}: arcs only from {related}"


# ---------------------------------------------------------------------------------------------
# Damaged copies, caught by the same comparison on the same simulated figures
# ---------------------------------------------------------------------------------------------
def damages() -> list[tuple[str, str, object, set[str]]]:
    """(cell, id, damage(text) -> text, figure kinds expected to fail) for every damage that
    applies to the cell in the committed Liberty at the first corner."""
    text = committed_path(tech.CORNERS[0].name).read_text()
    out = []
    table_kinds = set(dmg.TABLES)
    for cell in cells.CELLS:
        candidates = [
            ("swap_rise_fall", lambda t, c=cell: dmg.swap_rise_fall(t, c), table_kinds),
            ("swap_indices", lambda t, c=cell: dmg.swap_indices(t, c), set(dmg.TIMING_TABLES)),
            ("flip_timing_sense", lambda t, c=cell: dmg.flip_timing_sense(t, c), {"timing_sense"}),
            ("scale_leakage_x10", lambda t, c=cell: dmg.scale_leakage(t, c, 10.0),
             {"leakage_power", "cell_leakage_power"}),
        ]
        for fig in dmg.TABLES + dmg.PIN_CAPS + ("leakage_power", "cell_leakage_power"):
            candidates.append((f"double_{fig}", lambda t, c=cell, f=fig: dmg.double_values(t, c, f),
                               {fig}))
        for kind in dmg.TIMING_TABLES:
            candidates.append((f"row_min_{kind}", lambda t, c=cell, k=kind: dmg.row_min(t, c, k), {kind}))
        for kind in dmg.TABLES + ("timing", "internal_power", "leakage_power", "cell_leakage_power",
                                  "capacitance", "function"):
            candidates.append((f"duplicate_{kind}", lambda t, c=cell, k=kind: dmg.duplicate_entry(t, c, k),
                               {kind}))
        # one arc of a multi-input cell (its arcs by related_pin, sorted: the second is B's, A2's)
        timing, power = set(dmg.TIMING_TABLES), set(dmg.POWER_TABLES)
        candidates += [
            ("swap_related_pin_first_second", lambda t, c=cell: dmg.swap_related_pins(t, c, 0, 1), timing),
            ("halve_delay_second_arc", lambda t, c=cell: dmg.scale_arc(t, c, 1, ("cell_rise", "cell_fall"), 0.5),
             {"cell_rise", "cell_fall"}),
            ("halve_transition_last_arc",
             lambda t, c=cell: dmg.scale_arc(t, c, -1, ("rise_transition", "fall_transition"), 0.5),
             {"rise_transition", "fall_transition"}),
            ("double_power_second_arc", lambda t, c=cell: dmg.scale_arc(t, c, 1, dmg.POWER_TABLES, 2.0), power),
            ("drop_timing_second_arc", lambda t, c=cell: dmg.drop_arc(t, c, 1), {"timing"}),
            ("drop_internal_power_second_arc", lambda t, c=cell: dmg.drop_arc(t, c, 1, "internal_power"), power),
        ]
        if dmg.arc_count(text, cell) > 2:
            candidates.append(("swap_related_pin_first_last",
                               lambda t, c=cell: dmg.swap_related_pins(t, c, 0, -1), timing))
        for kind in dmg.TIMING_TABLES:
            candidates.append((f"row_min_{kind}_second_arc",
                               lambda t, c=cell, k=kind: dmg.row_min_arc(t, c, 1, k), {kind}))
        for name, func, kinds in candidates:
            try:
                func(text)
            except dmg.NotApplicable:
                continue
            out.append((cell, name, func, kinds))
    return out


DAMAGES = damages()
_BEFORE: dict[tuple[str, str], set] = {}     # (corner, cell) -> failing (figure, point) of the committed Liberty


def _kind(row: verify.Row) -> str:
    return row.figure.split()[0]


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell,name,damage,kinds", DAMAGES, ids=[f"{c}-{n}" for c, n, _, _ in DAMAGES])
def test_damaged_liberty_is_caught(simulated, corner, cell, name, damage, kinds):
    text = committed_path(corner).read_text()
    damaged = damage(text)                   # raises NotApplicable if it changes nothing here
    if (corner, cell) not in _BEFORE:
        _BEFORE[(corner, cell)] = {(r.figure, r.point) for r in _rows(text, corner, cell, simulated) if not r.ok}
    before = _BEFORE[(corner, cell)]
    after = [r for r in _rows(damaged, corner, cell, simulated) if not r.ok]
    new = [r for r in after if (r.figure, r.point) not in before]
    caught = [r for r in new if _kind(r) in kinds]
    assert caught, (f"{name} on {cell} at {corner} not caught by its check ({sorted(kinds)}); "
                    f"new failures: {[(r.figure, r.point) for r in new]}")


def test_damage_functions_change_only_their_cell():
    """A damage leaves the other cells' figures as they were (compared as liberty-parser trees)."""
    text = committed_path(tech.CORNERS[0].name).read_text()
    for cell, name, damage, _ in DAMAGES:
        damaged = verify.read_liberty(damage(text))
        original = verify.read_liberty(text)
        for other in cells.CELLS:
            if other == cell:
                continue
            a = [str(g) for g in original.groups if g.group_name == "cell" and verify._name(g.args[0]) == other]
            b = [str(g) for g in damaged.groups if g.group_name == "cell" and verify._name(g.args[0]) == other]
            assert a == b, f"{name} on {cell} changed {other}"


# ---------------------------------------------------------------------------------------------
# The bench itself
# ---------------------------------------------------------------------------------------------
def test_bench_is_converged(simulated, built, run_dir, monkeypatch):
    """Halving the largest time step and reltol of the transient moves no compared figure by more than
    0.1 % or 0.1 ps (times) / 0.1 % (energies, capacitances): the bench's own error is far below
    the 2 % / 5 % tolerances. At the first corner, every cell with arcs."""
    corner = tech.CORNERS[0]
    run = run_dir("verify65_converged")
    duts = verify.prepare_all(built, run, [c for c in cells.CELLS if simulated[corner.name][c].get("arcs")],
                              kits=False)
    lib = verify.read_liberty(committed_path(corner.name))
    monkeypatch.setattr(verify, "TRAN_STEPS_PER_RAMP", 2 * verify.TRAN_STEPS_PER_RAMP)
    monkeypatch.setattr(verify, "TRAN_RELTOL", 0.5 * verify.TRAN_RELTOL)
    ours = [c for c in duts if c in cells.CELLS]
    assert ours, "no cell with a timing arc"
    dc = verify.run_dc_each(corner, [duts[c] for c in ours], run / "dc")
    for cell in ours:
        fine = verify.simulate_timing(corner, duts[cell], dc, lib, run / cell)
        coarse = simulated[corner.name][cell]
        for a_fine, a_coarse in zip(fine["arcs"], coarse["arcs"]):
            assert a_fine["figures"].keys() == a_coarse["figures"].keys()
            mid = a_fine["points"][verify.POINTS.index(verify.MID)]
            for key, value in a_fine["figures"].items():
                if key[0] in verify.POWER_KINDS and key[1] != mid:
                    continue                  # internal power is compared at [3][3] only
                other = a_coarse["figures"][key]
                limit = max(1e-3 * abs(value), 1e-4 if key[0] in verify.TIMING_KINDS else 0.0)
                assert abs(other - value) <= limit, f"{cell} {key}: {other} vs {value} at half the step"
        for pin, caps in fine["pins"].items():
            for kind, value in caps.items():
                assert abs(coarse["pins"][pin][kind] - value) <= 1e-3 * abs(value), (cell, pin, kind)


def test_kit_cells_on_the_same_bench(simulated):
    """The kit's cell of the same function (or, for a cell without one, its KIT_COMPOSITION wired into
    one circuit) was simulated in the same DC pass as ours (one deck a cell, the same options and
    continuation), with the same input vectors and, on each of our outputs, the same truth table (the
    kit's conb_1 has both constants where each tie of ours has one); a cell with arcs had the kit side
    timed on the same arcs at the same table points."""
    for corner, by_cell in simulated.items():
        for cell in cells.CELLS:
            kit_cell = verify.kit_bench_name(cell)
            ours, kit = by_cell[cell], by_cell[kit_cell]
            assert not ours.get("error") and not kit.get("error"), (cell, kit_cell, corner)
            assert ours["dc_seconds"] == kit["dc_seconds"], "not the same DC pass"
            assert [v for v, _ in ours["truth"]] == [v for v, _ in kit["truth"]], (cell, corner)
            assert [o for _, o in ours["truth"]] == [{p: k[p] for p in o} for (_, o), (_, k) in
                                                     zip(ours["truth"], kit["truth"])], (cell, corner)
            assert len(kit["leakage"]) == len(ours["leakage"])
            assert bool(ours["junction"]) == bool(kit["junction"]), (cell, kit_cell)
            if cells.kit_equivalent(cell) is None:
                assert kit_cell == "+".join(k for k, _ in cells.kit_composition(cell)), kit_cell
            if ours.get("arcs"):
                arcs = [(a["output"], a["related"], a["points"]) for a in ours["arcs"]]
                assert [(a["output"], a["related"], a["points"]) for a in kit.get("arcs", [])] == arcs, \
                    f"{kit_cell} not timed on {cell}'s arcs and points at {corner}"


def test_same_bench_report(simulated, run_dir):
    """reports/same_bench.md: every cell with arcs beside its kit cell or composition, every arc at
    every corner (delays, transitions, internal energy), each input's capacitance, and the areas
    from the LEF SIZE (a composition's the sum of its kit cells')."""
    path = verify.write_same_bench(run_dir("verify65_same_bench"), simulated)
    rows = [[c.strip() for c in line.strip("|").split("|")] for line in path.read_text().splitlines()
            if line.startswith("| kontakt")]
    kit_lef = verify.tech.pdk_paths()["kit_lef"]
    for cell in cells.CELLS:
        if not simulated[CORNERS_LIST[0]][cell].get("arcs"):
            continue
        kit_cell = verify.kit_bench_name(cell)
        mine = [r for r in rows if r[0] == cell]
        assert all(r[5] == kit_cell for r in mine), (cell, {r[5] for r in mine})
        area = [r for r in mine if r[2] == "area um2"]
        assert len(area) == 1, (cell, area)
        kit_area = sum(verify.lef_area(kit_lef, k) for k, _ in cells.kit_composition(cell))
        assert float(area[0][4]) == pytest.approx(verify.lef_area(cells.view(cell, "lef"), cell), rel=1e-3)
        assert float(area[0][6]) == pytest.approx(kit_area, rel=1e-3), (cell, area[0])
        for corner in CORNERS:
            for arc in simulated[corner][cell]["arcs"]:
                label = f"{arc['related']}->{arc['output']} "
                figures = {r[2] for r in mine if r[1] == corner and r[3].startswith(label)}
                assert figures == {f"{k} ps" for k in verify.TIMING_KINDS} | {f"{k} fJ" for k in verify.POWER_KINDS}, \
                    (cell, corner, label, figures)
                assert [r for r in mine if r[1] == corner and r[2] == f"{arc['related']} capacitance fF"]


def test_report_reads_back(simulated, run_dir):
    """The report's leakage table (ours, kit simulated, kit Liberty) reads back as simulated, for
    every cell and corner; the kit Liberty's figure is the kit's own (liberty-parser)."""
    run = run_dir("verify65_report")
    libs = {k: verify.read_liberty(committed_path(k)) for k in CORNERS}
    rows = verify.compare_all(libs, simulated)
    path = verify.write_report(run, simulated, rows, 0.0)
    table = verify.read_leakage_report(path)
    assert {(t["cell"], t["corner"]) for t in table} == {(c, k) for c in cells.CELLS for k in CORNERS}
    for t in table:
        sim = simulated[t["corner"]]
        # nan where a vector's leakage is not resolved on the bench (its rows fail in the comparison)
        assert t["ours"] == pytest.approx(sim[t["cell"]]["leakage_avg"], rel=1e-3, nan_ok=True)
        assert t["kit_sim"] == pytest.approx(sim[t["kit_cell"]]["leakage_avg"], rel=1e-3, nan_ok=True)
        stated = verify.kit_stated_leakage(CORNERS[t["corner"]], t["kit_cell"])
        assert t["kit_lib"] == (None if stated is None else pytest.approx(stated, rel=1e-3))
    assert path.read_text().count("| FAIL |") == sum(not r.ok for r in rows)


@pytest.mark.parametrize("lib_value,sim,ok", [
    (0.0, 0.99 * verify.LEAK_ZERO_NW, True), (0.0, -0.99 * verify.LEAK_ZERO_NW, True),
    (0.0, 1.01 * verify.LEAK_ZERO_NW, False), (0.0, -1.01 * verify.LEAK_ZERO_NW, False),
    (1.099e-3, 1e-3, True), (0.901e-3, 1e-3, True), (1.101e-3, 1e-3, False), (0.899e-3, 1e-3, False),
    (2.9e-14, 2.9e-14, True), (2.9e-13, 2.9e-14, False),     # a junction current: 10 %, however small
])
def test_leakage_gate_just_past_and_inside(lib_value, sim, ok):
    assert verify._leak_ok(lib_value, sim) is ok
