"""Level 67: static transfer curves and noise margins (signoff/noise_margin.py) of every inverter and
every tie's internal stage, at every corner.

- Both margins are positive, VOL < VIL < VIH < VOH, and the fitted slope at each point is -1.
- The published levels (reports/noise_margins.md, and from there the datasheets) equal an
  independent reading (signoff/verify.py transfer_points: its own deck, 0.5 mV steps, ngspice's
  deriv() and meas) within TOL_V, and a fresh run of the sweep.
- The notes' closed forms (eq. 2.16-2.22 of 000_676c364cd3845b0e.txt, lines 282-314) stand beside
  them, evaluated with our own Vt; the two ways the notes write the margins agree.
- The gate has its cases just past and just inside each limit; a tie without a sweepable stage
  raises, it is never skipped.
"""
from __future__ import annotations

from pathlib import Path

import pytest

import cells
from kontaktlint import tech
from signoff import noise_margin as nm
from signoff import verify

REPO = Path(__file__).resolve().parent.parent
REPORT = REPO / "reports" / "noise_margins.md"
TOL_V = 0.002          # 2 mV: the report rounds to 1 mV
KEYS = ("vil", "vih", "vol", "voh", "nml", "nmh")


def published() -> dict[tuple[str, str], dict[str, float]]:
    """{(cell, corner): {vil, vih, vol, voh, nml, nmh} in V} from the committed report ("sim / cf")."""
    out = {}
    for line in REPORT.read_text().splitlines():
        cols = [c.strip() for c in line.strip("|").split("|")]
        if line.startswith("| ") and cols[0] in cells.CELLS:
            sims = [float(c.split("/")[0]) * 1e-3 for c in cols[6:12]]
            out[(cols[0], cols[1])] = dict(zip(KEYS, sims))
    return out


@pytest.fixture(scope="module")
def results(kit, built, tmp_path_factory):
    run = tmp_path_factory.mktemp("noise_margin")
    return {(r.cell, r.corner.name): r for r in nm.run_all(built, run, jobs=2)}


@pytest.fixture(scope="module")
def independent(results, built, tmp_path_factory):
    run = tmp_path_factory.mktemp("noise_margin_independent")
    out = {}
    benches = {c: nm.bench_for(c, built, run / c) for c in {c for c, _ in results}}
    for (cell, corner), _ in results.items():
        b = benches[cell]
        out[(cell, corner)] = verify.transfer_points(b.netlist, b.subckt, b.ports, b.drive, b.sense,
                                                     next(k for k in tech.CORNERS if k.name == corner),
                                                     run / cell / corner)
    return out


def test_every_inverter_and_tie_is_swept_at_every_corner(results):
    want = {c for c in cells.CELLS if nm.is_inverter(c) or cells.kind(c) == "tie"}
    assert cells.of_kind("tie"), "the library has no tie cell"
    assert {c for c, _ in results} == want
    assert {(c, k.name) for c in want for k in tech.CORNERS} == set(results)


def test_margins_positive_at_every_corner(results):
    for key, r in results.items():
        assert nm.problems(r.figures, r.vin, r.vout) == [], key
        assert r.figures.nml > 0 and r.figures.nmh > 0, key


def test_published_levels_match_independent_reading(independent):
    pub = published()
    assert set(pub) == set(independent)
    for key, ind in independent.items():
        for k in ("vil", "vih", "vol", "voh"):
            assert abs(pub[key][k] - ind[k]) <= TOL_V, (key, k, pub[key][k], ind[k])
        assert abs(pub[key]["nml"] - (ind["vil"] - ind["vol"])) <= TOL_V, key
        assert abs(pub[key]["nmh"] - (ind["voh"] - ind["vih"])) <= TOL_V, key


def test_published_levels_match_fresh_sweep(results):
    pub = published()
    for key, r in results.items():
        for k in KEYS:
            assert abs(pub[key][k] - getattr(r.figures, k)) <= TOL_V, (key, k)


def test_swapped_or_scaled_levels_are_caught(independent):
    """Damaged copies of the report's figures: VIL and VIH swapped, VOH halved, one level 2.5 mV off."""
    key, ind = next(iter(independent.items()))
    good = dict(ind)
    for name, bad in (("swap", dict(good, vil=good["vih"], vih=good["vil"])),
                      ("half", dict(good, voh=good["voh"] / 2)),
                      ("past", dict(good, vol=good["vol"] + 1.25 * TOL_V))):
        assert any(abs(bad[k] - ind[k]) > TOL_V for k in ("vil", "vih", "vol", "voh")), name
    inside = dict(good, vol=good["vol"] + 0.75 * TOL_V)
    assert all(abs(inside[k] - ind[k]) <= TOL_V for k in ("vil", "vih", "vol", "voh"))


def test_closed_forms_evaluated_and_consistent(results):
    for key, r in results.items():
        c = r.closed
        nmh, nml = nm.closed_form_margins(r.corner.vdd, r.vtn, r.vtp)
        assert c.nmh == pytest.approx(nmh, abs=1e-12) and c.nml == pytest.approx(nml, abs=1e-12), key
        assert 0.2 < r.vtn < 1.0 and 0.2 < r.vtp < 1.2, (key, r.vtn, r.vtp)
        assert abs(r.vtn - r.vthn_op) < 0.15 and abs(r.vtp - r.vthp_op) < 0.15, key
    text = REPORT.read_text()
    assert "000_676c364cd3845b0e.txt" in text and "lines 282, 286, 300, 304" in text


@pytest.mark.parametrize("what", ["nml", "nmh"])
def test_margin_gate_just_past_and_inside(what):
    base = dict(vil=0.7, vih=0.9, vol=0.05, voh=1.75)
    fig = nm.Figures(**base)
    assert nm.problems(fig) == []
    if what == "nml":
        inside, past = nm.Figures(**dict(base, vol=0.7 - 1e-6)), nm.Figures(**dict(base, vol=0.7 + 1e-6))
    else:
        inside, past = nm.Figures(**dict(base, voh=0.9 + 1e-6)), nm.Figures(**dict(base, voh=0.9 - 1e-6))
    assert nm.problems(inside) == []
    assert any(what.upper() in p for p in nm.problems(past))


def test_slope_limit_just_past_and_inside():
    vin = [i * 1e-3 for i in range(0, 1801)]
    for slope, ok in ((-1 - 0.9 * nm.SLOPE_TOL, True), (-1 + 0.9 * nm.SLOPE_TOL, True),
                      (-1 - 1.1 * nm.SLOPE_TOL, False), (-1 + 1.1 * nm.SLOPE_TOL, False)):
        vout = [1.8 + slope * (v - 0.7) for v in vin]
        fig = nm.Figures(vil=0.7, vih=0.9, vol=0.05, voh=1.75)
        got = [p for p in nm.problems(fig, vin, vout) if "slope at VIL" in p]
        assert (got == []) is ok, (slope, got)


def test_tie_without_a_stage_raises(tmp_path, monkeypatch):
    """A tie whose output device's gate sits on a rail has no stage to sweep: NoSweepableStage."""
    tie = cells.of_kind("tie")[0]
    text = cells.view(tie, "spice").read_text()
    out_pin = cells.signal_pins(tie, "output")[0]
    stage = nm.tie_stage(tie)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in stage.output_devices:
            words[2] = "VGND"
        lines.append(" ".join(words))
    damaged = tmp_path / f"{tie}.spice"
    damaged.write_text("\n".join(lines) + "\n")
    real_view = cells.view
    monkeypatch.setattr(cells, "view", lambda c, s: damaged if (c, s) == (tie, "spice") else real_view(c, s))
    with pytest.raises(nm.NoSweepableStage):
        nm.tie_stage(tie)
    assert out_pin
