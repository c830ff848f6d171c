"""tap_1, extracted, with its n-well junction, in ngspice.

Magic extracts no well junction from a tap: the characterization bench (signoff/ngspice/tap_bench.sp,
signoff.characterize.characterize_tap) adds the kit's n-well / p-substrate diode
(sky130_fd_pr__model__parasitic__diode_ps2nw), its area and perimeter measured on the GDS, between the
nets the layout connects the p tap and the n-well to. The tap's DC test: at every corner the current
VPWR -> VGND is the reverse current of that junction alone (the bench's reference diode, same size,
same voltage), within 1 %, and it is what the committed Liberty states as the tap's leakage.
A rail short draws more than the junction; an n tap tied to VGND leaves no junction between the
rails and draws nothing: both fail. The damaged copy (tests/cases/tap_damage.py) must fail.
"""
from __future__ import annotations

from pathlib import Path

import cells

import pytest

from kontaktlint import tech
from signoff import liberty
from signoff.characterize import characterize_tap
from signoff.magic import extract_rc
from tests.cases.tap_damage import n_tap_on_vgnd

REPO = Path(__file__).resolve().parent.parent
TAP = "kontakt_sc__tap_1"
REL_TOL = 0.01
LIB_RESOLUTION_NW = 1e-10        # the Liberty prints leakage with 10 decimals (nW)


def tap_dc(gds: Path, run: Path, corner) -> dict:
    netlist = extract_rc(gds, TAP, cells.view(TAP, "spice"), run / "extract")
    return characterize_tap(TAP, netlist, corner, run / corner.name, gds=gds)


def check_tap_dc(r: dict) -> None:
    """The tap's DC test: VPWR -> VGND carries the junction's reverse current and nothing else."""
    for got, junction, vdd in ((r["leakage_current_a"], r["junction_current_a"], r["vdd"]),
                               (r["leakage_current_1v8_a"], r["junction_current_1v8_a"], 1.8)):
        assert junction > 0, f"{r['corner']}: the reference junction carries no reverse current"
        assert abs(got - junction) <= REL_TOL * junction, (
            f"{r['corner']} at {vdd} V: the tap draws {got:.4e} A from VPWR to VGND, its n-well "
            f"junction ({r['junction']['area_um2']:.4g} um2, {r['junction']['perimeter_um']:.4g} um, "
            f"anode {r['junction']['anode']}, cathode {r['junction']['cathode']}) alone {junction:.4e} A: "
            + ("a DC path between the rails" if got > junction else "the n-well is not reverse-biased "
               "between VPWR and VGND (n tap not on VPWR?)"))


def test_tap_junction_geometry(kit, built, run_dir):
    r = tap_dc(built / f"{TAP}.gds", run_dir("sim41_geometry"), tech.CORNERS[0])
    row = tech.ROW
    width = row.site_width + 2 * row.nwell_over_side
    height = row.height + row.nwell_over_top - row.nwell_bottom
    assert r["junction"]["area_um2"] == pytest.approx(width * height, abs=1e-6)
    assert r["junction"]["perimeter_um"] == pytest.approx(2 * (width + height), abs=1e-6)
    assert (r["junction"]["anode"], r["junction"]["cathode"]) == ("vgnd", "vpwr")


@pytest.mark.parametrize("corner", tech.CORNERS, ids=lambda c: c.name)
def test_tap_leakage(kit, built, run_dir, corner):
    r = tap_dc(built / f"{TAP}.gds", run_dir(f"sim41_tap_{corner.name}"), corner)
    check_tap_dc(r)
    lib = liberty.read_liberty(REPO / "lib" / liberty.lib_name(corner))
    committed = float(liberty.find_cell(lib, TAP)["simple"]["cell_leakage_power"])
    want_nw = r["leakage_current_a"] * corner.vdd * 1e9
    assert abs(committed - want_nw) <= max(REL_TOL * want_nw, LIB_RESOLUTION_NW), (
        f"{corner.name}: the Liberty says {committed} nW, the tap with its junction {want_nw:.4e} nW")


def test_tap_n_tap_on_vgnd_fails(kit, built, run_dir):
    run = run_dir("sim41_tap_damaged")
    damaged = n_tap_on_vgnd(built / f"{TAP}.gds", run / f"{TAP}.gds")
    r = tap_dc(damaged, run, tech.CORNERS[0])
    assert r["junction"]["cathode"] == "vgnd"
    with pytest.raises(AssertionError, match="not reverse-biased"):
        check_tap_dc(r)
