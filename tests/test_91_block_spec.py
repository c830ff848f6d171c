"""Level 91: the block's spec (signoff/orfs/block_spec.toml), stated once, against what the tools read
and used; and the routed block's timing at every corner with extracted parasitics.

constraint.sdc is written by hand from the spec and compared (not generated): the flow and the
sign-off read that file, so the comparison is between two independent statements and catches a change
to either. The observations are made once for the module:
  - constraint.sdc and the flow's 6_final.sdc as OpenSTA reads them (write_sdc back),
  - the flow's variables (make print-VAR),
  - openroad on the routed 6_final.odb: OpenRCX SPEF, every corner's Liberty, WNS/TNS, limits,
    the worst paths' clock values, the PVT of the Liberty each scene timed with.
A copy of the spec with one value moved (one unit, or one unit of its last digit either way) must
not compare clean; neither may copies with Liberty lists exchanged.
"""
from __future__ import annotations

import re
from decimal import Decimal
from pathlib import Path

import pytest

from kontaktlint import tech
from signoff import block
from tests.cases import block_spec as cases
from tests.cases.block_flow import shared_block

REPO = Path(__file__).resolve().parent.parent
SPEC_TEXT = block.SPEC.read_text()
SHIFTS = [(eid, delta) for eid, _, literal in cases.numeric_entries(SPEC_TEXT) for delta in cases.offsets(literal)]


@pytest.fixture(scope="module")
def observed(kit, built, run_dir):
    paths = shared_block(built)
    run = run_dir("block_spec")
    res = block.results_dir(paths["flow"])
    sdc = {
        "constraint.sdc": block.sdc_values(block.spec_path(block.load_spec()["flow"]["sdc"], REPO), res / "6_final.v",
                                           run / "sdc_constraint", REPO),
        "flow 6_final.sdc": block.sdc_values(res / "6_final.sdc", res / "6_final.v", run / "sdc_final", REPO),
    }
    return {"sdc": sdc, "flow": block.flow_config(REPO, built, run / "flow_vars"),
            "timing": block.timing(REPO, paths["odb"], run / "timing"), "run": run, "paths": paths}


def _label(entry_id: str) -> str:
    """How compare_spec names an entry: "clock.period", or "corner <name>" for a [[corner]] value."""
    if entry_id.startswith("corner["):
        index = int(entry_id[len("corner["):entry_id.index("]")])
        return f"corner {block.load_spec()['corner'][index]['name']}"
    return entry_id


def test_spec_states_every_value():
    spec = block.load_spec()
    assert spec["clock"]["period"] > 0 and spec["clock"]["name"] and spec["clock"]["port"]
    assert spec["clock"]["uncertainty"] >= 0
    assert set(spec["io"]) == {"input_delay", "output_delay"}
    assert 0 < spec["derate"]["early"] <= 1 <= spec["derate"]["late"]
    assert set(spec["design_rules"]) == {"max_transition", "max_capacitance", "max_fanout"}
    names = [c["name"] for c in spec["corner"]]
    assert sorted(names) == sorted(c.name for c in tech.CORNERS), names
    meet = {c["name"]: set(c["must_meet"]) for c in spec["corner"]}
    assert "setup" in meet["ss_100C_1v60"] and "hold" in meet["ff_n40C_1v95"], meet
    for c in spec["corner"]:
        assert len(c["liberty"]) == 2 and all(c["name"] in lib for lib in c["liberty"]), c
        for lib in c["liberty"]:
            assert block.spec_path(lib, REPO).exists(), lib
        assert block.spec_path(c["rcx_rules"], REPO).exists()
    # every value is stated finer than 1e-4 can tell apart (the flow writes its SDC with 4 digits)
    for eid, _, literal in cases.numeric_entries(SPEC_TEXT):
        assert cases.last_unit(literal) >= Decimal(10) ** -(block.SDC_DIGITS_FLOW - 1), (eid, literal)


def test_intact_spec_matches_everything(observed):
    bad = block.compare_spec(block.load_spec(), REPO, observed)
    assert bad == [], "\n".join(bad)


def test_every_source_was_compared(observed):
    """The comparison has something to compare in every source (no empty report passes)."""
    assert set(observed["sdc"]) == {"constraint.sdc", "flow 6_final.sdc"}
    for source, values in observed["sdc"].items():
        assert values["clocks"] and values["input_delay"] and values["output_delay"], source
        assert values["derate"] and "max_fanout" in values, source
    assert observed["sdc"]["flow 6_final.sdc"]["propagated"] == ["core_clock"]
    assert observed["timing"]["routed_sdc"]["clocks"]
    for name, entry in observed["timing"]["corners"].items():
        for check in ("setup", "hold"):
            p = entry[f"{check}_paths"]
            assert p["uncertainty"] and p["input_external_delay"] and p["output_external_delay"], (name, check)
        assert p["corner"], name
        masters = set(entry["dcalc_pvt"])          # one of our inverters and one kit flip-flop
        assert block.INV in masters and len(masters) == 2, masters
        assert all(m == block.INV or m.startswith("sky130_fd_sc_hd__df") for m in masters), masters


@pytest.mark.parametrize("entry_id,delta", SHIFTS, ids=[f"{e}{d:+}" for e, d in SHIFTS])
def test_shifted_spec_fails(observed, entry_id, delta):
    text = cases.shifted(SPEC_TEXT, entry_id, delta)
    assert text != SPEC_TEXT
    bad = block.compare_spec(block.load_spec(text=text), REPO, observed)
    label = _label(entry_id)
    assert any(label in line for line in bad), f"{entry_id} {delta:+}: not caught; mismatches: {bad}"


@pytest.mark.parametrize("delta", [Decimal(1), Decimal("0.001"), Decimal("-0.001")], ids=str)
def test_shifted_period_fails_in_every_source(observed, delta):
    """The period one unit off, or one unit of its last digit either way, fails against each source:
    the hand-written SDC, the flow's SDC, the routed session's SDC and every corner's paths."""
    text = cases.shifted(SPEC_TEXT, "clock.period", delta)
    bad = [line for line in block.compare_spec(block.load_spec(text=text), REPO, observed) if "clock.period" in line]
    sources = ["constraint.sdc:", "flow 6_final.sdc:", "routed session SDC:"]
    sources += [f"routed {c['name']}:" for c in block.load_spec()["corner"]]
    for source in sources:
        assert any(line.startswith(source) for line in bad), f"{source} not flagged for period {delta:+}: {bad}"


def test_swapped_corner_liberty_fails(observed):
    text = cases.swap_corner_liberty(SPEC_TEXT, 0, 2)
    bad = block.compare_spec(block.load_spec(text=text), REPO, observed)
    for name in ("ss_100C_1v60", "ff_n40C_1v95"):
        assert any(line.startswith(f"corner {name}: liberty") for line in bad), bad


def test_flow_liberty_of_another_corner_fails(observed):
    spec = block.load_spec()
    other = next(n for n, c in enumerate(spec["corner"]) if c["name"] != spec["flow"]["corner"])
    text = cases.flow_liberty_of(SPEC_TEXT, other)
    bad = block.compare_spec(block.load_spec(text=text), REPO, observed)
    assert any(line.startswith("flow LIB_FILES") for line in bad), bad


def test_each_corner_timed_with_its_liberty(observed):
    """OpenSTA's delay calculation in each scene used arcs of that corner's PVT (ours and the kit's)."""
    for name, entry in observed["timing"]["corners"].items():
        temp, vdd = block.corner_pvt(name)
        for cell, pvts in entry["dcalc_pvt"].items():
            assert pvts == [{"V": vdd, "T": temp}], (name, cell, pvts)


def shared_block_pwr_v(observed) -> str:
    return Path(observed["paths"]["pwr_v"]).read_text()


def test_spef_extracted_and_annotated(observed):
    timed = observed["timing"]
    spef = Path(timed["spef"])
    assert spef.parent == observed["run"] / "timing" and spef.stat().st_size > 0
    assert spef.read_text(errors="replace").startswith("*SPEF")
    assert timed["spef_nets"] >= block.MIN_SIGNAL_NETS
    # every driver is annotated but the dangling outputs of the clock tree's dummy loads (CTS
    # balances the tree with cells whose output drives no net, so there is nothing to extract)
    m = re.search(r"Found (\d+) unannotated drivers\.\n((?:\s+\S+\n?)*)", timed["annotation"])
    assert m, timed["annotation"]
    pins = m[2].split()
    assert int(m[1]) == len(pins)
    pwr_v = shared_block_pwr_v(observed)
    for inst_pin in pins:
        inst, pin = inst_pin.rsplit("/", 1)
        # an escaped name (our spares, u_spares.spare_<n>) is written \name followed by a space
        body = re.search(rf"\s\\?{re.escape(inst)}\s+\((.*?)\);", pwr_v, re.S)
        assert body and f".{pin}(" not in body[1], f"{inst_pin} drives a net but has no parasitics"
    assert "Found 0 partially unannotated drivers." in timed["annotation"], timed["annotation"]


def test_setup_at_ss_and_hold_at_ff_met(observed):
    corners = observed["timing"]["corners"]
    ss, ff = corners["ss_100C_1v60"]["setup"], corners["ff_n40C_1v95"]["hold"]
    # the same endpoints (flip-flop data pins and outputs) are timed at every corner, setup and hold
    counts = {(e["setup"]["endpoints"], e["hold"]["endpoints"]) for e in corners.values()}
    assert len(counts) == 1 and next(iter(counts))[0] == next(iter(counts))[1] > 0, corners
    assert ss["worst_slack"] >= 0, f"setup at ss_100C_1v60: worst slack {ss['worst_slack']} ns"
    assert ff["worst_slack"] >= 0, f"hold at ff_n40C_1v95: worst slack {ff['worst_slack']} ns"
    assert block.timing_failures(observed["timing"]) == []


def test_design_rule_limits_met(observed):
    for name, entry in observed["timing"]["corners"].items():
        assert entry["limit_violations"] == 0, (name, entry["limit_report"])
        assert "max slew" in entry["limit_report"] and "max capacitance" in entry["limit_report"], name


def test_slower_corner_is_slower(observed):
    """Arrival-time sanity of the three scenes: the worst setup slack grows from ss over tt to ff."""
    c = observed["timing"]["corners"]
    slack = [c[n]["setup"]["worst_slack"] for n in ("ss_100C_1v60", "tt_025C_1v80", "ff_n40C_1v95")]
    assert slack[0] < slack[1] < slack[2], slack


def test_report_of_this_run(observed):
    """The report the Makefile command writes, from this run: every corner with its WNS/TNS and its
    Liberty/RC pair; the committed reports/block_timing.md names the same pairs."""
    spec = block.load_spec()
    text = block.timing_report(observed["timing"], spec, REPO)
    committed = (REPO / "reports" / "block_timing.md").read_text()
    pairs = [line for line in text.splitlines() if line.startswith("| ") and "OpenRCX" in line]
    assert len(pairs) == len(spec["corner"])
    for name, entry in observed["timing"]["corners"].items():
        row = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
        assert f"{entry['setup']['wns']:.3f}" in row and f"{entry['hold']['tns']:.3f}" in row
    for line in pairs:
        assert line in committed, f"reports/block_timing.md lacks the pair: {line}"
