"""The QA kit over sky130_fd_sc_hd, as `make` runs it: `python3 -m kontaktlint kit` writes one short
report per check (cells, findings by kind with their meaning and verdict, worst examples), every
kit cell carrying areaid.sc is checked by every check on one shared extraction, and the same
findings come out on one worker and on several. The bench (`kit --bench`) prints its ratio; it is a
benchmark, never a timed test: only that it runs and prints is checked here."""
from __future__ import annotations

import re
import subprocess
import sys

import pytest

from kontaktlint import kit as qa
from kontaktlint import layout_nets
from kontaktlint.checks import abutment, contact_count, grid_site, pin_access, tie_topology, wells


@pytest.fixture(scope="module")
def reports(kit, built, run_dir):
    out = run_dir("kit_report")
    # the layout checks (the netlist checks' kit runs are tested in test_32 and test_68)
    res = subprocess.run([sys.executable, "-m", "kontaktlint", "kit", "--out", str(out), "--jobs", "2",
                          "--layout-only", "--ours", str(built / "kontakt_sc.gds")], capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    return out, res.stdout


def test_one_report_per_check_over_every_cell(reports, kit_cells):
    out, stdout = reports
    cells = kit_cells
    assert cells > 400
    for check in qa.CELL_CHECKS:
        text = (out / f"kit_{check}.md").read_text()
        assert f"- cells checked (carrying areaid.sc): {cells}\n" in text, check
        n = int(re.search(r"findings: (\d+)\n", text).group(1))
        assert f"{check} {n} findings" in stdout, (check, stdout)
    assert (out / "kit_xor.md").exists()


def test_every_kind_that_fires_on_the_kit_has_a_verdict(reports):
    """A kind the kit shows must say whether the kit is at fault or the check lacks a rule."""
    out, _ = reports
    for check in qa.CELL_CHECKS:
        text = (out / f"kit_{check}.md").read_text()
        rows = re.findall(r"^\| (\w+) \| (\d+) \| (\d+) \| ([^|]*) \| ([^|]*) \|$", text, re.M)
        for kind, n, _, meaning, verdict in rows:
            if kind == "none" or n == "0":
                continue
            assert meaning.strip() and verdict.strip(), f"{check}/{kind}: no meaning or no verdict"


def test_tie_report_names_the_kits_tie_cells(reports):
    text = (reports[0] / "kit_tie_topology.md").read_text()
    assert "conb_1 (HI=1, LO=0)" in text and "gate_on_rail" in text and "FETs extracted:" in text


def test_rail_table_one_mcon_a_site(reports):
    text = (reports[0] / "kit_contact_count.md").read_text()
    assert "| mcons | 1 | 2 | 3 | 4 | 5 | 6 | 8 | 12 | 16 |" in text


def test_workers_give_the_same_findings(kit):
    """One worker and two give the same findings over a slice of the kit (the fork shares the read)."""
    layout = layout_nets.read(kit["kit_gds"])
    names = layout_nets.standard_cells(layout)[::9]
    ctx, _ = qa.kit_context(kit)
    one = qa.run(layout, names, ctx, 1)
    two = qa.run(layout, names, ctx, 2)
    assert sorted(one.findings) == sorted(two.findings) == sorted(qa.CELL_CHECKS)
    for check in qa.CELL_CHECKS:
        assert [f.line() for f in one.findings[check]] == [f.line() for f in two.findings[check]], check
    assert one.counts == two.counts and one.counts["fets"] > 100


def test_every_check_module_is_run():
    assert set(qa.MODULES.values()) == {grid_site, wells, pin_access, contact_count, qa.lef_vs_gds,
                                        tie_topology, abutment}


def test_bench_prints_its_ratio(kit):
    res = subprocess.run([sys.executable, "-m", "kontaktlint", "kit", "--bench", "--jobs", "2"],
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    assert re.search(r"ratio: \d+x one read \(target: at most 20x\)", res.stdout), res.stdout
    print(res.stdout)
