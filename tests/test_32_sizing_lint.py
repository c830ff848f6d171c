"""Sizing lint (kontaktlint.checks.sizing_lint): series devices scaled by the number put in series,
parallel ones left at unit (the notes' rule, ../shared/seeds/000_676c364cd3845b0e.txt line 426).
Hand-written netlists (tests/cases/sizing_*.spice, tests/cases/sizing_cases.py) just inside and one
grid step past each limit, the notes' AOI of figure 2.5 with each device one step narrower in turn,
our cells' schematics and the netlists Magic extracts from their layouts (clean), and the kit as a
report."""
from __future__ import annotations

import re
from collections import Counter

import pytest

import cells
from kontaktlint import tech
from kontaktlint.checks import sizing_lint
from signoff import magic, netgen
from tests.cases import sizing_cases

INV = "kontakt_sc__inv_2"


def _flagged(items) -> list[frozenset[str]]:
    """The element names of each flagged folded device, from a finding's detail."""
    return sorted((frozenset(f.detail.split()[1].split("+")) for f in items), key=sorted)


def _stacks(path, cell, **kw) -> sizing_lint.Stacks:
    ports, elements = netgen.subckt(path, cell)
    return sizing_lint.stacks(elements, ports, scale=sizing_lint.file_scale(path), **kw)


def _has_fets(cell: str) -> bool:
    _, elements = netgen.subckt(cells.view(cell, "spice"), cell)
    return bool(sizing_lint.fets(elements)[0])


def test_units_are_our_inverters():
    """Unit = tech.py's drive-1 widths, which our inverter is drawn in (per finger x fingers / its
    drive); the case files are written for those units (they must be rewritten if they change)."""
    ref = cells.module(INV)
    n = sizing_lint.drive(INV)
    assert (sizing_lint.UNIT_N, sizing_lint.UNIT_P) == (tech.UNIT_W_N, tech.UNIT_W_P)
    assert n and ref.FINGERS == n     # drive 2 = 2 fingers
    assert sizing_lint.UNIT_N == pytest.approx(ref.W_N * ref.FINGERS / n)
    assert sizing_lint.UNIT_P == pytest.approx(ref.W_P * ref.FINGERS / n)
    for case in sizing_cases.CASES.values():
        assert sizing_cases.units(case.path) == (sizing_lint.UNIT_N, sizing_lint.UNIT_P), case.file


@pytest.mark.parametrize("text, scale, nm", [
    ("0.64", None, 640), ("0.64u", None, 640), ("650000u", None, 650), ("1e+06u", None, 1000),
    ("1.97", None, 1970), ("1280", 1e-9, 1280), ("0.985e-6", None, 985), ("4.73e+06u", None, 4730)])
def test_length_forms(text, scale, nm):
    assert sizing_lint.length_nm(text, scale) == nm


@pytest.mark.parametrize("name", sorted(sizing_cases.CASES))
def test_hand_written_case(name):
    case = sizing_cases.CASES[name]
    unit_n, unit_p = sizing_cases.units(case.path)
    findings, notes = sizing_lint.check_netlist(case.path, name, unit_n, unit_p, sizing_lint.drive(name))
    assert _flagged(findings) == sorted(case.findings, key=sorted), "\n".join(f.line() for f in findings)
    assert _flagged(notes) == sorted(case.notes, key=sorted), "\n".join(f.line() for f in notes)
    assert all(f.kind in sizing_lint.KINDS and f.check == sizing_lint.CHECK and f.cell == name for f in findings)
    assert all(f.kind in sizing_lint.NOTES and f.cell == name for f in notes)
    assert all(f.count >= 2 for f in findings) and all(f.count <= 1 for f in notes)


def test_every_kind_fires_and_its_twin_one_step_inside_is_clean():
    twins = {"sizing_nand2step_1": "sizing_nand2_1", "sizing_nor2step_1": "sizing_nor2_1",
             "sizing_fingerstep_1": "sizing_fingers_1", "sizing_and2step_1": "sizing_and2_1",
             "sizing_scaledstep_1": "sizing_scaled_1", "sizing_widen_1": "sizing_widen_ok_1"}
    fired: Counter = Counter()
    for past, inside in twins.items():
        a, b = sizing_cases.CASES[past], sizing_cases.CASES[inside]
        assert a.file == b.file and (a.findings or a.notes) and not (b.findings or b.notes)
        units = sizing_cases.units(a.path)
        got = sizing_lint.check_netlist(a.path, past, *units, sizing_lint.drive(past))
        fired.update(f.kind for f in got[0] + got[1])
        assert sizing_lint.check_netlist(b.path, inside, *units, sizing_lint.drive(inside)) == ([], [])
    assert set(fired) == set(sizing_lint.KINDS) | set(sizing_lint.NOTES)


def test_aoi_depths_are_the_deepest_path():
    """Figure 2.5: pA||pB in series with pC||(pD-pE): pA, pB, pD, pE 3 deep, pC 2; every nfet 2."""
    st = _stacks(sizing_cases.AOI_FILE, sizing_cases.AOI)
    got = {s.device.names: s.depth for s in st.devices}
    assert got == {(name,): depth for name, depth in sizing_cases.AOI_DEPTH.items()}
    assert st.ends == ["Y"]
    unit = {"nfet": sizing_lint.UNIT_N, "pfet": sizing_lint.UNIT_P}
    for s in st.devices:     # the file's widths are the required ones
        assert s.device.w_nm == round(s.depth * unit[s.device.type] * 1000), s


@pytest.mark.parametrize("element", sorted(sizing_cases.AOI_DEPTH))
def test_aoi_one_step_narrower(element, run_dir):
    path = sizing_cases.narrower(sizing_cases.AOI_FILE, element, run_dir(f"sizing_aoi_{element}") / "aoi.spice")
    findings, notes = sizing_lint.check_netlist(path, sizing_cases.AOI, sizing_lint.UNIT_N, sizing_lint.UNIT_P, 1)
    assert _flagged(findings) == [frozenset({element})], "\n".join(f.line() for f in findings)
    assert findings[0].count == sizing_cases.AOI_DEPTH[element] and notes == []


def test_aoi_clean():
    assert sizing_lint.check_netlist(sizing_cases.AOI_FILE, sizing_cases.AOI, sizing_lint.UNIT_N,
                                     sizing_lint.UNIT_P, 1) == ([], [])


def test_fingers_are_summed():
    st = _stacks(sizing_cases.CASES["sizing_fingers_2"].path, "sizing_fingers_2")
    nfets = sorted((s.device.names, s.device.w_nm, s.depth) for s in st.devices if s.device.type == "nfet")
    assert [(len(n), w, d) for n, w, d in nfets] == [(4, 2560, 2), (4, 2560, 2)]


@pytest.mark.parametrize("cell", sorted(cells.CELLS))
def test_our_schematic_is_clean(cell):
    findings, notes = sizing_lint.check_ours(cell)
    assert findings == [], "\n".join(f.line() for f in findings)


def test_our_inverter_is_one_folded_pair():
    ref = cells.module(INV)
    st = _stacks(cells.view(INV, "spice"), INV)
    got = sorted((s.device.type, s.device.fingers, s.device.w_nm, s.depth) for s in st.devices)
    assert got == [("nfet", ref.FINGERS, round(ref.W_N * ref.FINGERS * 1000), 1),
                   ("pfet", ref.FINGERS, round(ref.W_P * ref.FINGERS * 1000), 1)]


@pytest.mark.parametrize("cell", sorted(c for c in cells.CELLS if _has_fets(c)))
def test_our_extracted_netlist_is_clean(cell, built, run_dir):
    """The netlist Magic extracts from the built layout: no finding, and the same folded devices
    (type, depth, width) and as many outputs as the schematic."""
    ext = magic.extract_lvs(built / f"{cell}.gds", cell, cells.view(cell, "spice"), run_dir(f"sizing_ext_{cell}"))
    findings, _ = sizing_lint.check_ours(cell, ext)
    assert findings == [], "\n".join(f.line() for f in findings)
    sch, lay = _stacks(cells.view(cell, "spice"), cell), _stacks(ext, cell)
    key = lambda st: sorted((s.device.type, s.depth, s.device.w_nm) for s in st.devices)
    assert key(lay) == key(sch) and len(lay.ends) == len(sch.ends)


def test_kit_report(kit, run_dir):
    out = run_dir("sizing_kit") / "kit_sizing_lint.md"
    got = sizing_lint.kit_report(out)
    text = out.read_text()
    spice = kit["kit_spice"].read_text()
    lib = set(re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', kit["kit_lib_tt"].read_text(), re.M))
    judged = [c for c in set(re.findall(r"^\.subckt\s+(\S+)", spice, re.M)) if c in lib
              and re.search(r"_[1-9]\d*$", c)]
    assert got["cells"] == len(judged) > 400
    assert f"- cells judged: {len(judged)} " in text

    # units: the kit's inv_1 widths as its SPICE gives them
    inv = re.search(rf"^\.subckt {sizing_lint.KIT_REFERENCE} .*?^\.ends", spice, re.M | re.S).group(0)
    widths = {t: [sizing_lint.length_nm(w) for w in re.findall(rf"{t}\S* w=(\S+)", inv)] for t in ("nfet", "pfet")}
    assert (got["unit_n"], got["unit_p"]) == (sum(widths["nfet"]) / 1000, sum(widths["pfet"]) / 1000)

    # the kit's nand2_1: both series nfets at 1 x unit: two unscaled_series, nothing else
    nand = [f for f in got["findings_list"] if f.cell == f"{tech.KIT_LIBRARY}__nand2_1"]
    assert [(f.kind, f.layer, f.count) for f in nand] == [("unscaled_series", "nfet", 2)] * 2
    assert all(f" W {got['unit_n']:.3f} um <" in f.detail for f in nand)

    # counts in the text agree with the lists; notes are apart from the findings
    by_kind = Counter(f.kind for f in got["findings_list"])
    notes = Counter(f.kind for f in got["notes_list"])
    assert got["findings"] == dict(by_kind) and got["notes"] == dict(notes)
    assert set(by_kind) <= set(sizing_lint.KINDS) and set(notes) <= set(sizing_lint.NOTES)
    assert f"findings: {sum(by_kind.values())}; notes: {sum(notes.values())}" in text
    rows = re.findall(r"^\| (\w+)(?: \(note\))? \| (\d+) \| (\d+) \| ([^|]*) \| ([^|]*) \|$", text, re.M)
    assert {k: int(n) for k, n, *_ in rows} == {k: by_kind.get(k, 0) + notes.get(k, 0)
                                                for k in list(sizing_lint.KINDS) + list(sizing_lint.NOTES)}
    for kind, n, _, meaning, verdict in rows:
        assert int(n) == 0 or (meaning.strip() and verdict.strip()), kind
    assert got["output_stage"] + got["internal_stage"] == sum(by_kind.values())
