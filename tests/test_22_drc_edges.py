"""DRC gates proved at one grid step on each side of every rule the PCells draw to.

tests/cases/drc_edges.py draws each case (diff, tap, poly, licon, li1, mcon, met1, nwell; width,
spacing, enclosure) once at rule - 0.005 um into the "under" layout and once exactly at the rule
into the "at" layout. Magic drc(full) and the kit's KLayout deck run once per layout (4 tool runs,
concurrently, in one module fixture). Then:

* each under case must get an error of its own rule whose box lies at that structure, and its site
  may carry no error of any other rule (the step under breaks exactly the rule under test);
* the at layout must be clean in both tools: zero errors of any rule.

Where the KLayout deck has no rule for a case (licon enclosures by diff/tap/poly, nwell enclosure
of diff/tap) the case is Magic-only; test_klayout_deck_gap pins that down, so that a deck that gains
the rule shows up here and the case table gets its rule name.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import klayout.rdb as rdb
import pytest

from kontaktlint import tech
from signoff import klayout_drc, magic
from tests.cases.drc_edges import (AT, CASE_BY_NAME, CASES, MATERIALS, SITE_PITCH_UM, UNDER,
                                   site_origin, touches, write_edge_layouts)

Box = tuple[float, float, float, float]
TOOLS = ("magic", "klayout")


def _klayout_items(run, top) -> list[tuple[str, Box]]:
    """(rule, bounding box in um) of every marker the deck wrote to run/TOP.lyrdb."""
    report = rdb.ReportDatabase("drc")
    report.load(str(run / f"{top}.lyrdb"))
    items = []
    for item in report.each_item():
        rule = report.category_by_id(item.category_id()).name()
        boxes = []
        for value in item.each_value():
            if value.is_edge_pair():
                boxes.append(value.edge_pair().bbox())
            elif value.is_polygon():
                boxes.append(value.polygon().bbox())
            elif value.is_box():
                boxes.append(value.box())
            elif value.is_edge():
                boxes.append(value.edge().bbox())
        if not boxes:
            raise AssertionError(f"deck marker of {rule} without geometry: {item}")
        for b in boxes:
            items.append((rule, (round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))))
    return items


def _run_magic(gds, top, run):
    return [(why, box) for why, box in magic.drc(gds, top, run)]


def _run_klayout(gds, top, run):
    counts = klayout_drc.drc(gds, top, run)
    items = _klayout_items(run.resolve(), top)
    per_rule: dict[str, int] = {}
    for rule, _ in items:
        per_rule[rule] = per_rule.get(rule, 0) + 1
    # markers with several values would count more than once: only compare the rule sets
    assert set(per_rule) == set(counts), f"report read back {per_rule}, driver counted {counts}"
    return items


@pytest.fixture(scope="module")
def layouts(run_dir):
    return write_edge_layouts(run_dir("drc_edges_layouts"))


@pytest.fixture(scope="module")
def results(layouts, run_dir):
    """{(tool, which): [(rule or message, box um)]}: one run of each tool on each layout."""
    jobs = {}
    with ThreadPoolExecutor(max_workers=4) as pool:
        for which in (UNDER, AT):
            gds, top, _ = layouts[which]
            jobs[("magic", which)] = pool.submit(_run_magic, gds, top, run_dir(f"drc_edges_magic_{which}"))
            jobs[("klayout", which)] = pool.submit(_run_klayout, gds, top,
                                                   run_dir(f"drc_edges_klayout_{which}"))
        return {key: job.result() for key, job in jobs.items()}


def _site(name: str) -> Box:
    x, y = site_origin(CASES.index(CASE_BY_NAME[name]))
    h = SITE_PITCH_UM / 2
    return (x - h, y - h, x + h, y + h)


def _inside(box: Box, region: Box) -> bool:
    return box[0] >= region[0] and box[1] >= region[1] and box[2] <= region[2] and box[3] <= region[3]


def _matches(tool: str, rule_or_message: str, expected: str) -> bool:
    return expected in rule_or_message if tool == "magic" else rule_or_message == expected


def test_cases_cover_the_eight_materials_from_tech_rules():
    assert {c.material for c in CASES} == set(MATERIALS)
    for material in MATERIALS:
        kinds = {c.kind for c in CASES if c.material == material}
        assert "width" in kinds, f"{material}: no width case"
        assert "enclosure" in kinds or material in ("licon", "mcon"), f"{material}: no enclosure case"
        assert "spacing" in kinds, f"{material}: no spacing case"
    assert all(c.magic or c.klayout for c in CASES), "a case that no tool checks"
    for case in CASES:
        value = getattr(tech.RULES, case.rule)
        assert case.drawn(UNDER) == round(value - tech.GRID_UM, 3) and case.drawn(AT) == value


@pytest.mark.parametrize("name", [c.name for c in CASES if c.magic])
def test_magic_fails_one_step_under(results, layouts, name):
    _check_under(results, layouts, "magic", CASE_BY_NAME[name])


@pytest.mark.parametrize("name", [c.name for c in CASES if c.klayout])
def test_klayout_fails_one_step_under(results, layouts, name):
    _check_under(results, layouts, "klayout", CASE_BY_NAME[name])


def _check_under(results, layouts, tool, case):
    expected = case.magic if tool == "magic" else case.klayout
    focus = layouts[UNDER][2][case.name]
    site = _site(case.name)
    errors = results[(tool, UNDER)]
    here = [(r, b) for r, b in errors if _inside(b, site)]
    hits = [(r, b) for r, b in here if _matches(tool, r, expected) and touches(b, focus)]
    assert hits, (f"{tool}: {case.name} drawn at {case.drawn(UNDER)} um (rule {case.rule} = "
                  f"{case.value}) gave no {expected} error at {focus}; errors at this site: {here}")
    others = [(r, b) for r, b in here if not _matches(tool, r, expected)]
    assert not others, f"{tool}: {case.name} breaks other rules besides {expected}: {others}"


@pytest.mark.parametrize("name", [c.name for c in CASES if not c.klayout])
def test_klayout_deck_gap(results, name):
    """The deck has no rule for this case: it reports nothing at the under structure. If this
    fails, the deck checks the rule now: name its rule in the case table."""
    errors = [(r, b) for r, b in results[("klayout", UNDER)] if _inside(b, _site(name))]
    assert not errors, f"deck now reports {errors} at {name}: put that rule into the case table"


@pytest.mark.parametrize("name", [c.name for c in CASES if not c.magic])
def test_magic_gap(results, name):
    """Magic has no rule for this case (its GDS reader makes the mcon contact only where li1 is):
    it reports nothing at the under structure; the KLayout deck is the gate. If this fails, Magic
    checks the rule now: name its rule in the case table."""
    errors = [(r, b) for r, b in results[("magic", UNDER)] if _inside(b, _site(name))]
    assert not errors, f"Magic now reports {errors} at {name}: put that rule into the case table"


@pytest.mark.parametrize("tool", TOOLS)
def test_at_layout_is_clean(results, layouts, tool):
    errors = results[(tool, AT)]
    listing = "\n".join(f"  {r} at {b}" for r, b in errors)
    assert not errors, f"{tool}: {len(errors)} errors in {layouts[AT][1]} (all cases at the rule):\n{listing}"


def test_under_layout_errors_all_belong_to_a_case(results):
    """No error of the under layout falls outside the cases' sites (nothing unattributed)."""
    sites = [_site(c.name) for c in CASES]
    for tool in TOOLS:
        stray = [(r, b) for r, b in results[(tool, UNDER)] if not any(_inside(b, s) for s in sites)]
        assert not stray, f"{tool}: errors outside every case site: {stray}"
