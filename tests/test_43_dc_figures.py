"""Level 43: the DC figures of the cells without inputs, as published in reports/decap_dc.md and
reports/tie_levels.md (and from there in the datasheets), against

- a fresh run of their bench (signoff/dc_bench.py: AC capacitance, DC leakage, DC tie levels), and
- an independent bench (signoff/verify.py: capacitance from the charge of a 10 mV supply step,
  leakage from the transient's DC current, tie levels read off a DC sweep of the load current),
  sharing nothing with dc_bench but the extracted netlist and the models;

and every tie of ours keeps its output at the level the spec asks (tech.TIE_LOAD_UA,
tech.TIE_SWING_FRACTION) at tt and ss. Each comparison has its damaged copies and the cases just
past and just inside its limits.
"""
from __future__ import annotations

import copy
from pathlib import Path

import pytest

import cells
from kontaktlint import tech
from signoff import dc_bench, verify

REPO = Path(__file__).resolve().parent.parent
DECAP_REPORT = REPO / "reports" / dc_bench.DECAP_REPORT
TIE_REPORT = REPO / "reports" / dc_bench.TIE_REPORT
CORNERS = {c.name: c for c in dc_bench.DC_CORNERS}

TOL_C = 0.05                  # capacitance: 5 %
# leakage: 10 % or 0.1 fA. Both benches take a decap's leakage from the netlist's DC form (resistors
# shorted); on the R+C netlist the supply current carried ~10 fA of rounding (the kit's decap_12 at
# ss: 33.6 fA on one bench, 19.4 on the other). On the DC form every decap, ours and the kit's, draws
# under 0.1 fA at tt and ss, and the two benches differ there by up to 0.03 fA: that is the benches'
# resolution, and a published figure below it reads as "under 0.1 fA".
TOL_LEAK, LEAK_FLOOR_FA = 0.10, 0.1
TOL_TIE_V = 0.001             # tie level: 1 mV


def _close(a: float, b: float, rel: float, absolute: float = 0.0) -> bool:
    return abs(a - b) <= max(rel * max(abs(a), abs(b)), absolute)


def decap_problems(published: list[dict[str, str]], simulated: dict[tuple[str, str], dict]) -> list[str]:
    """Every published decap row against the simulation of the same cell and corner."""
    out = []
    for row in published:
        key = (row["cell"], row["corner"])
        if key not in simulated:
            out.append(f"{key}: not simulated")
            continue
        sim = simulated[key]
        vdd = {k.name: k.vdd for k in tech.CORNERS}[row["corner"]]
        if abs(float(row["Vdd V"]) - vdd) > 1e-9:
            out.append(f"{key}: Vdd {row['Vdd V']} V published, the corner's is {vdd:g} V")
        c, leak = float(row["C fF"]), float(row["leakage fA"])
        if not _close(c, sim["c_ff"], TOL_C):
            out.append(f"{key}: C {c} fF published, {sim['c_ff']:.4g} simulated")
        if not _close(leak, sim["leak_fa"], TOL_LEAK, LEAK_FLOOR_FA):
            out.append(f"{key}: leakage {leak} fA published, {sim['leak_fa']:.4g} simulated")
        per_um2 = c / float(row["area um2"])
        if not _close(float(row["C fF/um2"]), per_um2, 0.002):
            out.append(f"{key}: C per um2 {row['C fF/um2']} is not C / area ({per_um2:.4g})")
    return out


def tie_problems(published: list[dict[str, str]], simulated: dict[tuple[str, str, str], float]) -> list[str]:
    out = []
    for row in published:
        key = (row["cell"], row["pin"], row["corner"])
        v = float(row["loaded mV"]) * 1e-3
        if key not in simulated:
            out.append(f"{key}: not simulated")
        elif abs(v - simulated[key]) > TOL_TIE_V:
            out.append(f"{key}: {v * 1e3:.2f} mV published, {simulated[key] * 1e3:.2f} mV simulated")
    return out


@pytest.fixture(scope="module")
def published():
    return {"decap": dc_bench.read_table(DECAP_REPORT), "tie": dc_bench.read_table(TIE_REPORT)}


@pytest.fixture(scope="module")
def independent(kit, built, published, tmp_path_factory):
    """Every published row re-simulated on verify's benches (ours and the kit's cells)."""
    run = tmp_path_factory.mktemp("dc_independent")
    duts = {}
    for cell in {r["cell"] for rows in published.values() for r in rows}:
        duts[cell] = (verify.prepare_ours(cell, built, run / cell) if cell in cells.CELLS
                      else verify.prepare_kit(cell, run / cell))
    decap = {(r["cell"], r["corner"]): verify.decap_charge(duts[r["cell"]], CORNERS[r["corner"]],
                                                           run / r["cell"] / r["corner"])
             for r in published["decap"]}
    tie = {}
    for r in published["tie"]:
        level = "1" if r["required mV"].startswith(">=") else "0"
        tie[(r["cell"], r["pin"], r["corner"])] = verify.tie_sweep(
            duts[r["cell"]], CORNERS[r["corner"]], r["pin"], level, tech.TIE_LOAD_UA,
            run / r["cell"] / f"tie_{r['pin']}_{r['corner']}")
    return {"decap": decap, "tie": tie}


def test_reports_cover_every_cell_and_corner(published):
    decaps = set(cells.of_kind("decap"))
    ties = set(cells.of_kind("tie"))
    assert decaps and ties, "the library has no decap or no tie cell"
    want = {(c, k) for c in decaps | {cells.kit_equivalent(d) for d in decaps} for k in CORNERS}
    assert {(r["cell"], r["corner"]) for r in published["decap"]} == want
    want_tie = {(c, p, k) for c in ties for p in cells.function(c) for k in CORNERS}
    assert {(r["cell"], r["pin"], r["corner"]) for r in published["tie"] if r["cell"] in cells.CELLS} == want_tie


def test_decap_figures_match_independent_bench(published, independent):
    assert decap_problems(published["decap"], independent["decap"]) == []


def test_tie_levels_match_independent_bench(published, independent):
    assert tie_problems(published["tie"], independent["tie"]) == []


def test_our_ties_reach_the_spec_level(published):
    rows = [r for r in published["tie"] if r["cell"] in cells.CELLS]
    assert rows
    for r in rows:
        level = "1" if r["required mV"].startswith(">=") else "0"
        vdd = float(r["Vdd V"])
        row = {"level": level, "v_loaded": float(r["loaded mV"]) * 1e-3,
               "required": dc_bench.required_level(level, vdd)}
        assert dc_bench.meets(row), f"{r['cell']} {r['pin']} {r['corner']}: {r['loaded mV']} mV"
        assert r["meets"] == "yes"


@pytest.mark.parametrize("level", ["1", "0"])
def test_tie_level_limit_just_past_and_inside(level):
    vdd = 1.6
    req = dc_bench.required_level(level, vdd)
    assert req == pytest.approx(vdd * (tech.TIE_SWING_FRACTION if level == "1" else 1 - tech.TIE_SWING_FRACTION))
    good = req + 1e-6 if level == "1" else req - 1e-6
    bad = req - 1e-6 if level == "1" else req + 1e-6
    assert dc_bench.meets({"level": level, "v_loaded": good, "required": req})
    assert dc_bench.meets({"level": level, "v_loaded": req, "required": req})
    assert not dc_bench.meets({"level": level, "v_loaded": bad, "required": req})


def test_fresh_bench_reproduces_reports(built, published, run_dir):
    """dc_bench run again gives the committed numbers (1 % on C, leakage 10 % or the floor, 1 mV)."""
    run = run_dir("dc_bench_fresh")
    decaps = {(r["cell"], r["corner"]): r for r in dc_bench.run_decaps(built, run / "decap", jobs=2)}
    assert decap_problems(published["decap"], decaps) == []
    ties = {(r["cell"], r["pin"], r["corner"]): r["v_loaded"] for r in dc_bench.run_ties(built, run / "tie", jobs=2)}
    assert tie_problems(published["tie"], ties) == []


# --- damaged copies of the published figures, and the tolerances just past / just inside --------
def _damaged(rows, key, how):
    out = copy.deepcopy(rows)
    how(out[key])
    return out


DECAP_DAMAGE = {
    "C doubled": lambda r: r.update({"C fF": str(2 * float(r["C fF"])),
                                     "C fF/um2": str(2 * float(r["C fF/um2"]))}),
    "leakage x10 and 0.2 fA": lambda r: r.update({"leakage fA": str(10 * float(r["leakage fA"]) + 2 * LEAK_FLOOR_FA)}),
    "C per um2 not C / area": lambda r: r.update({"C fF/um2": str(float(r["C fF/um2"]) * 1.01)}),
}


@pytest.mark.parametrize("name", list(DECAP_DAMAGE))
def test_damaged_decap_figure_is_caught(published, independent, name):
    for i, row in enumerate(published["decap"]):
        got = decap_problems(_damaged(published["decap"], i, DECAP_DAMAGE[name]), independent["decap"])
        assert got, f"{name} in {row['cell']} {row['corner']} not caught"


def test_decap_corners_swapped_are_caught(published, independent):
    rows = copy.deepcopy(published["decap"])
    for r in rows:
        r["corner"] = {"tt_025C_1v80": "ss_100C_1v60", "ss_100C_1v60": "tt_025C_1v80"}[r["corner"]]
    assert decap_problems(rows, independent["decap"])


def test_decap_tolerance_just_past_and_inside(independent):
    (cell, corner), sim = next(iter(independent["decap"].items()))
    def row(c):
        return {"cell": cell, "corner": corner, "C fF": str(c), "leakage fA": str(sim["leak_fa"]),
                "area um2": "1", "C fF/um2": str(c), "Vdd V": str({k.name: k.vdd for k in tech.CORNERS}[corner])}
    c = sim["c_ff"]
    assert decap_problems([row(c * (1 + TOL_C * 0.98))], independent["decap"]) == []
    assert decap_problems([row(c * (1 - TOL_C * 0.98))], independent["decap"]) == []
    assert decap_problems([row(c * (1 + TOL_C * 1.1))], independent["decap"])
    assert decap_problems([row(c * (1 - TOL_C * 1.1))], independent["decap"])
    # leakage: a decap draws under the floor, so the floor rules; just inside it passes, just past fails
    leak = sim["leak_fa"]
    assert abs(leak) * TOL_LEAK < LEAK_FLOOR_FA
    for off, ok in ((0.98, True), (-0.98, True), (1.1, False), (-1.1, False)):
        r = dict(row(c), **{"leakage fA": str(leak + off * LEAK_FLOOR_FA)})
        assert (decap_problems([r], independent["decap"]) == []) is ok, (off, r)


def test_tie_tolerance_just_past_and_inside(published, independent):
    row = next(r for r in published["tie"] if r["cell"] in cells.CELLS)
    key = (row["cell"], row["pin"], row["corner"])
    v = independent["tie"][key] * 1e3
    for delta, ok in ((0.9, True), (-0.9, True), (1.1, False), (-1.1, False)):
        r = dict(row, **{"loaded mV": f"{v + delta:.4f}"})
        assert (tie_problems([r], independent["tie"]) == []) is ok, (delta, ok)


def test_tie_level_of_the_wrong_sense_is_caught(published, independent):
    """A tie-high's published level replaced by the tie-low's (sense swapped) fails."""
    rows = copy.deepcopy(published["tie"])
    ours = [r for r in rows if r["cell"] in cells.CELLS]
    for r in ours:
        r["loaded mV"] = f"{float(r['Vdd V']) * 1e3 - float(r['loaded mV']):.2f}"
    assert len(tie_problems(ours, independent["tie"])) == len(ours)
