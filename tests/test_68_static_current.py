"""Level 68: static current (kontaktlint.checks.static_current). Every input vector of a cell held at
DC, the current per vector judged against a bound computed from our own cells' leakage at the corner.

- Our cells (every cell of the registry, every vector; a cell without inputs: its one state) give no
  finding at tt, ss and ff, and the bound is MULTIPLE x the largest current among them. All of them
  run in one ngspice session a corner (the module fixture `ours`), and the bound is computed there
  once a corner: check_cell's default bound reuses it without a session of its own.
- The notes' pseudo-nMOS inverter (tests/cases/pseudo_nmos_inv.spice) is found at its input-high
  vector only, far above the bound; a NAND2 with one pull-up gate on VGND at its one conducting
  vector only, while the same NAND2 intact is clean; a resistor from VPWR to VGND drawing 1.1x the
  bound is found, one drawing 0.9x is not. These five run in one batch, one session a corner.
- Batching: a cell alone and in a batch give the same currents within ngspice's tolerances; a batch
  whose session fails is split in two, down to the cell that fails it (counted sessions and splits).
- The kit (its Liberty, SPICE and CDL): a fixed subset, KIT_SUBSET, at ss in one session: every
  cell and vector is run, its findings (dlygate4sd3_1's) name kit cells, and the largest kit current
  under the bound stays within the bound's margin. The whole kit at all three corners is
  reports/kit_static_current.md, written by kit_report (make), not here.
"""
from __future__ import annotations

import functools
import re

import pytest

import cells
from kontaktlint import layout_nets, tech
from kontaktlint.checks import static_current as sc
from tests.cases import static_current_cases as cs

CORNERS = {c.name: c for c in tech.CORNERS}
TT = tech.CORNERS[0]
# The kit runs here at ss, the corner where it has findings (reports/kit_static_current.md has all
# three), so that the naming of findings is judged on real ones.
KIT_CORNER = next(c for c in tech.CORNERS if c.process == "ss")
# The kit subset: every KIT_STEP-th combinational cell of the kit's Liberty in name order (the 1st,
# the 17th, ...: 22 cells, of 0 to 6 inputs, among them a222oi_1 with 64 vectors) and KIT_EXTRA:
# dlygate4sd3_1, the cell with the kit's findings at ss (reports/kit_static_current.md).
KIT_STEP = 16
KIT_EXTRA = ("sky130_fd_sc_hd__dlygate4sd3_1",)
# One process a test module: CI's 2 cores are taken by pytest's workers.
JOBS = 1
# ngspice's convergence tolerances in LEAK_OPTIONS (abstol 1e-15 A, reltol 1e-3): how far the same
# cell's current may move between sessions (alone, or among other DUTs that take more iterations)
ABSTOL, RELTOL = 1e-15, 1e-3


def _tolerance(amps: float) -> float:
    return 2 * (RELTOL * abs(amps) + ABSTOL)


@pytest.fixture(scope="module")
def ours(kit, run_dir):
    """ours(corner) -> {our cell: Points}: every cell of the registry from its schematic, every vector,
    one session a corner, measured once (module), at the first test that asks for the corner (under
    pytest-xdist's load scheduling a worker measures only the corners its tests ask for)."""
    run = run_dir("static_current_ours")
    return functools.cache(lambda corner: sc.library_currents(CORNERS[corner], run / corner, JOBS))


@pytest.fixture(scope="module")
def bounds(ours, run_dir):
    """bounds(corner) -> our library's bound: from ours(corner), computed once; library_bound runs no
    session for it."""
    run = run_dir("static_current_bounds")

    def bound(corner: str) -> sc.Bound:
        ours(corner)
        got = sc.library_bound(CORNERS[corner], run / corner)
        assert not (run / corner).exists()          # no session: the currents ours(corner) measured
        return got

    return functools.cache(bound)


@pytest.fixture(scope="module")
def cases(bounds, run_dir):
    """cases(corner) -> ({case: Points}, BatchRun): the pseudo-nMOS inverter, the NAND2 intact and
    damaged, and two resistors sized from the corner's bound (1.1x and 0.9x), one batch a corner."""
    def measure(corner: str) -> tuple[dict[object, list[sc.Point] | None], sc.BatchRun]:
        run = run_dir(f"static_current_cases_{corner}")
        items = {"pseudo": sc.Item(cs.PSEUDO_NMOS, (cs.PSEUDO_NMOS_CELL,), cs.PSEUDO_NMOS_PINS),
                 "intact": sc.Item(cs.NAND2, (cs.NAND2_INTACT,), cs.NAND2_PINS),
                 "damaged": sc.Item(cs.NAND2, (cs.NAND2_DAMAGED,), cs.NAND2_PINS)}
        for factor in (1.1, 0.9):
            # each resistor a name of its own: one batch holds one subckt of a name
            name = f"{cs.RESISTOR_CELL}_{round(100 * factor)}"
            ohms = CORNERS[corner].vdd / (factor * bounds(corner).amps)
            items[factor] = sc.Item(cs.write_resistor(run / f"{name}.spice", ohms, name), (name,), cs.RESISTOR_PINS)
        got = sc.measure_batch(list(items.values()), CORNERS[corner], run / "batch")
        return {key: None if p is None else p[0] for key, p in zip(items, got.points)}, got

    return functools.cache(measure)


# --------------------------------------------------------------------------------------------
# Our cells and the bound
# --------------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", list(CORNERS))
def test_our_cells_every_vector_no_finding(ours, bounds, corner):
    got = ours(corner)
    assert sorted(got) == sorted(cells.CELLS)
    for cell, points in got.items():
        inputs = cells.signal_pins(cell, "input")
        # every vector, in binary order; a cell without inputs has its one state
        assert [p.vector for p in points] == sc.vectors(inputs), cell
        assert len(points) == 2 ** len(inputs)
        assert sc.judge(cell, points, bounds(corner)) == [], cell


@pytest.mark.parametrize("corner", list(CORNERS))
def test_bound_is_the_multiple_of_our_largest_current(ours, bounds, corner):
    """The stated bound (tech.STATIC_CURRENT_BOUND_A) is MULTIPLE x our cells' largest current as
    measured now, within BOUND_DRIFT: a library that leaks more (or less) fails here until the stated
    number is set again from it."""
    b = bounds(corner)
    largest = max(p.amps for points in ours(corner).values() for p in points)
    assert b == sc.bound_from(CORNERS[corner], ours(corner))
    assert b.leak_amps == largest and b.amps == tech.STATIC_CURRENT_BOUND_A[corner]
    assert abs(b.amps / (sc.MULTIPLE * largest) - 1) <= sc.BOUND_DRIFT, (b.amps, largest)
    assert b.cell in cells.CELLS
    # a logic cell leaks pA: the bound is a leakage figure, not a number of the solver's tolerance
    # (gmin 1e-15 S puts at most ~2 fA on a node)
    assert largest > 1000 * 1e-15 * CORNERS[corner].vdd


def test_check_cell_takes_our_library_bound_by_default(bounds, run_dir):
    b = bounds(TT.name)
    run = run_dir("static_current_default_bound")
    got = sc.check_cell(cs.PSEUDO_NMOS, cs.PSEUDO_NMOS_CELL, TT, run, pins=cs.PSEUDO_NMOS_PINS)
    assert [f.node for f in got] == ["A=1"] and b.text() in got[0].detail
    # the cell's own session, none for the bound (computed once, by the module fixture)
    assert sorted(p.name for p in run.iterdir()) == ["cell"]


def test_measure_alone_agrees_with_the_batch(ours, run_dir):
    """measure(): one cell in a session of its own gives the vectors and currents it gives among our
    other cells in the library's batch, within ngspice's tolerances."""
    run = run_dir("static_current_measure")
    got = sc.measure(cells.view("kontakt_sc__inv_2", "spice"), "kontakt_sc__inv_2", TT, run)
    assert [v for v, _ in got] == [{"A": 0}, {"A": 1}]
    batch = ours(TT.name)["kontakt_sc__inv_2"]
    for (vector, amps), point in zip(got, batch):
        assert isinstance(amps, float) and amps > 0
        assert vector == point.vector and abs(amps - point.amps) <= _tolerance(amps), (vector, amps, point)


# --------------------------------------------------------------------------------------------
# Cases: pseudo-nMOS, damaged NAND2, a resistor just past and just inside
# --------------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", list(CORNERS))
def test_cases_run_in_one_session(cases, corner):
    points, run = cases(corner)
    assert (run.sessions, run.splits, run.errors) == (1, 0, {})
    assert all(p is not None for p in points.values())


@pytest.mark.parametrize("corner", list(CORNERS))
def test_pseudo_nmos_inverter_found_at_input_high_only(bounds, cases, corner):
    b = bounds(corner)
    points = cases(corner)[0]["pseudo"]
    got = sc.judge(cs.PSEUDO_NMOS_CELL, points, b)
    # A=1 turns the nMOS on against the always-on pMOS load (gate on VGND): a direct path from VPWR
    # to VGND. A=0: the nMOS is off, the output high, only leakage flows (the notes, line 451).
    assert [(f.kind, f.node, f.count) for f in got] == [("over_bound", "A=1", None)], got
    high = next(p for p in points if p.vector == {"A": 1})
    low = next(p for p in points if p.vector == {"A": 0})
    assert high.amps > 1e4 * b.amps            # four orders of magnitude past the bound
    assert low.amps <= b.amps / 10             # and the input-low state well inside it
    assert "A at DC" in got[0].detail and f"{b.amps:.3g}" in got[0].detail


@pytest.mark.parametrize("corner", list(CORNERS))
def test_nand2_with_a_grounded_pullup_gate_found_at_its_conducting_vector(bounds, cases, corner):
    b = bounds(corner)
    got = cases(corner)[0]
    damaged = sc.judge(cs.NAND2_DAMAGED, got["damaged"], b)
    # XMPB (gate on VGND) always pulls Y up. A path to VGND needs the whole pull-down on: XMNA (A=1)
    # in series with XMNB (B=1). With B low (A=1 B=0: "the other input high, this one low") XMNB is
    # off and nothing flows; with A low XMNA is off. So only A=1 B=1 draws current.
    assert [f.node for f in damaged] == ["A=1 B=1"], damaged
    assert sc.judge(cs.NAND2_INTACT, got["intact"], b) == []
    assert max(p.amps for p in got["damaged"]) > 1e4 * b.amps


@pytest.mark.parametrize("factor, found", [(1.1, True), (0.9, False)])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_resistor_just_past_and_just_inside_the_bound(bounds, cases, corner, factor, found):
    b = bounds(corner)
    points = cases(corner)[0][factor]
    assert len(points) == 1 and points[0].vector == {}
    assert points[0].amps == pytest.approx(factor * b.amps, rel=1e-3)
    got = sc.judge(cs.RESISTOR_CELL, points, b)
    assert [(f.kind, f.node) for f in got] == ([("over_bound", "")] if found else [])


# --------------------------------------------------------------------------------------------
# Batching: a session that fails is split, by count
# --------------------------------------------------------------------------------------------
def test_a_failing_batch_is_split_down_to_the_cell_that_fails_it(run_dir):
    """The shorted cell has no DC point: ngspice's op fails, the whole session with it (the other
    DUT's POINT lines alone would not be enough either: one missing line fails a session). The batch
    is split in two: the pseudo-nMOS half runs, the shorted half fails alone: 3 sessions, 1 split."""
    run = run_dir("static_current_split")
    shorted = cs.write_shorted(run / "shorted.spice")
    items = [sc.Item(cs.PSEUDO_NMOS, (cs.PSEUDO_NMOS_CELL,), cs.PSEUDO_NMOS_PINS),
             sc.Item(shorted, (cs.SHORTED_CELL,), cs.SHORTED_PINS)]
    got = sc.measure_batch(items, TT, run / "batch")
    assert (got.sessions, got.splits) == (3, 1)
    assert sorted(p.name for p in (run / "batch").iterdir()) == ["s", "s0", "s1"]
    assert list(got.errors) == [1] and got.points[1] is None
    assert [p.vector for p in got.points[0][0]] == [{"A": 0}, {"A": 1}]
    assert got.points[0][0][1].amps > 1e-6          # the pseudo-nMOS inverter's DC path, measured


def test_cut_gives_consecutive_batches_of_least_largest_work():
    """cut(): consecutive batches, together every cell once, at most `parts` of them; the largest
    batch_work is the least any cut into that many consecutive batches gives (every cut of the 6 cells
    into 3, tried); max_duts adds batches where one would hold more DUTs."""
    cells_ = [(2, 2), (2, 2), (4, 2), (8, 2), (64, 2), (64, 2)]
    starts = sc.cut(cells_, 3)
    assert starts[0] == 0 and starts == sorted(set(starts)) and len(starts) <= 3
    batches = [cells_[a:b] for a, b in zip(starts, starts[1:] + [len(cells_)])]
    assert sum(batches, []) == cells_
    best = min(max(sc.batch_work(cells_[:i]), sc.batch_work(cells_[i:j]), sc.batch_work(cells_[j:]))
               for i in range(1, 6) for j in range(i + 1, 6))
    assert max(sc.batch_work(b) for b in batches) == best
    assert sc.cut(cells_, 1) == [0] and sc.cut([], 4) == []
    # one part asked for, but at most 4 DUTs a batch: three batches of two cells
    assert sc.cut(cells_, 1, max_duts=4) == [0, 2, 4]


# --------------------------------------------------------------------------------------------
# The kit
# --------------------------------------------------------------------------------------------
def _liberty_combinational(text: str) -> dict[str, int]:
    """{cell: number of inputs} of the Liberty's combinational cells, read here with regular
    expressions apart from the module's liberty-parser reader: no ff/latch/statetable group, not a
    clock gate, a function on every output and at least one output."""
    out = {}
    for block in re.split(r"\n\s*cell\s*\(", text)[1:]:
        name = block.split(")")[0].strip().strip('"')
        if re.search(r"\b(ff|latch|statetable)\s*\(", block) or "clock_gating_integrated_cell" in block:
            continue
        pins = re.findall(r'\n\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{(.*?)\n\s*\}', block, re.S)
        directions = {p: re.search(r'direction\s*:\s*"?(\w+)', body).group(1) for p, body in pins}
        outputs = [p for p, d in directions.items() if d == "output"]
        functioned = {p for p, body in pins if re.search(r"\bfunction\s*:", body)}
        if outputs and set(outputs) <= functioned:
            out[name] = sum(d == "input" for d in directions.values())
    return out


def test_cdl_elements_become_model_calls():
    """The CDL's M lines call the combined models' subckts with w, l and m kept (m = parallel devices);
    its X lines call the renamed subckts; a resistor without a value becomes a strap."""
    line = ("MMI24 X net60 VPWR VPB pfet_01v8_hvt m=4 w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 "
            "topography=normal area=0.063 perim=1.14")
    assert sc._cdl_line(line) == "XMMI24 X net60 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=4 w=1.0 l=0.15"
    assert sc._cdl_line("XI2 LO LO VGND VNB VPB VPWR nd2right / sky130_fd_sc_hd__nand2_2") == \
        "XI2 LO LO VGND VNB VPB VPWR nd2right sky130_fd_sc_hd__nand2_2" + sc.CDL_SUFFIX
    assert sc._cdl_line("rI12 VGND LO sky130_fd_pr__res_generic_po") == f"rI12 VGND LO {sc.CDL_STRAP_OHMS:g}"


def test_kit_netlist_holds_both_schematics_and_what_they_call_once(kit, run_dir):
    run = run_dir("static_current_netlist")
    text = sc.kit_netlist("sky130_fd_sc_hd__macro_sparecell", run / "n.spice").read_text()
    for name in ("macro_sparecell", "conb_1", "nand2_2", "nor2_2", "inv_2"):
        assert f".subckt sky130_fd_sc_hd__{name} " in text
        assert f".subckt sky130_fd_sc_hd__{name}{sc.CDL_SUFFIX} " in text
    # several cells in one netlist: each subckt once, though macro_sparecell calls nand2_2 too
    text = sc.kit_netlist(["sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__macro_sparecell"], run / "m.spice").read_text()
    for name in ("macro_sparecell", "nand2_2"):
        for suffix in ("", sc.CDL_SUFFIX):
            assert text.count(f".subckt sky130_fd_sc_hd__{name}{suffix} ") == 1


def test_kit_subset_at_ss(kit, run_dir):
    """KIT_SUBSET at ss in one batch, one session (one test: under pytest-xdist one worker runs it).
    Every cell and vector is run; every finding names a real kit cell (dlygate4sd3_1 is in the subset
    for its findings at ss, reports/kit_static_current.md: without findings there would be nothing to
    name); the largest kit current under the bound stays within its margin."""
    expected = _liberty_combinational(kit["kit_lib_tt"].read_text())
    names = sorted(expected)
    assert all(c in expected for c in KIT_EXTRA)
    subset = {c: expected[c] for c in sorted(set(names[::KIT_STEP]) | set(KIT_EXTRA))}
    assert len(subset) == 23 and max(subset.values()) == 6
    res = sc.run_kit(run_dir("static_current_kit"), JOBS, (KIT_CORNER,), list(subset))
    text = sc.report_text(res)

    # the counts: every cell, both schematics (SPICE and CDL), every vector; one batch (one worker), one
    # session at the one corner, nothing split, nothing failed
    assert res.cells == sorted(subset)
    assert res.failures == []
    assert (res.workers, res.batches, res.sessions, res.splits) == (1, 1, 1, 0)
    assert res.vectors == {KIT_CORNER.name: 2 * sum(2 ** n for n in subset.values())}
    assert "ngspice sessions: 1 (1 batches x 1 corners, 0 split)" in text and "cells not run: 0" in text

    # the findings name real kit cells
    assert res.findings
    real = set(layout_nets.standard_cells(layout_nets.read(kit["kit_gds"])))
    spice = kit["kit_spice"].read_text()
    for f in res.findings:
        assert f.check == sc.CHECK and f.kind in sc.KINDS
        assert f.cell in real and f".subckt {f.cell} " in spice, f.line()
        assert KIT_CORNER.name in f.detail and re.search(r"; (spice|cdl) netlist$", f.detail), f.line()
    assert {r.cell for r in res.records} == {f.cell for f in res.findings}

    # the bound's MULTIPLE rests on this: a leaking kit cell (no finding) draws at most a fraction of
    # the bound; the largest is a wide cell, a few times to a few tens of times our inv_2
    found = {(r.cell, r.view, r.corner) for r in res.records}
    under = [r for r in res.highest if (r.cell, r.view, r.corner) not in found]
    assert under and max(r.amps / r.bound for r in under) < 0.5
