"""Hand-written netlists for the sizing lint (tests/test_32_sizing_lint.py).

The cases are the SPICE files tests/cases/sizing_*.spice, several subckts a file; each file states
in its header the unit widths it is written for ("* units: nfet 0.64 pfet 0.985"), our inverter's
at drive 1, which the test holds against kontaktlint.checks.sizing_lint.UNIT_N / UNIT_P. Every
subckt's name ends in its drive (_1, _2).

CASES: subckt -> Case(file, findings, notes): the elements (by name, as the file spells them) of
the folded devices that must be flagged unscaled_series, and of those that must be noted
wide_parallel; () for a clean case. Each case that fires has a twin one grid step (0.005 um) inside
the limit that stays clean (nand2step/nand2, nor2step/nor2, fingerstep/fingers, and2step/and2,
scaledstep/scaled, widen/widen_ok).

AOI: the notes' figure 2.5, Y = !(A.B + C.(D+E)), every device at its required width; AOI_DEPTH is
its depth by the deepest-path reading (pA||pB in series with pC||(pD-pE)); narrower() writes a copy
with one element one grid step narrower.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from kontaktlint.tech import GRID_UM

HERE = Path(__file__).resolve().parent


@dataclass(frozen=True)
class Case:
    file: str
    findings: tuple[frozenset[str], ...] = ()   # element names of each flagged folded device
    notes: tuple[frozenset[str], ...] = ()

    @property
    def path(self) -> Path:
        return HERE / self.file


def _d(*names: str) -> frozenset[str]:
    return frozenset(names)


CASES: dict[str, Case] = {
    "sizing_nand2_1": Case("sizing_nand2.spice"),
    "sizing_nand2step_1": Case("sizing_nand2.spice", (_d("XMNB"),)),
    "sizing_nand2unit_1": Case("sizing_nand2.spice", (_d("XMNA"), _d("XMNB"))),
    "sizing_nor2_1": Case("sizing_nor2.spice"),
    "sizing_nor2step_1": Case("sizing_nor2.spice", (_d("XMPA"),)),
    "sizing_nor2unit_1": Case("sizing_nor2.spice", (_d("XMPA"), _d("XMPB"))),
    "sizing_aoi_1": Case("sizing_aoi.spice"),
    "sizing_widen_1": Case("sizing_parallel.spice", (), (_d("XMPA"), _d("XMNX"))),
    "sizing_widen_ok_1": Case("sizing_parallel.spice"),
    "sizing_fingers_1": Case("sizing_fingers.spice"),
    "sizing_fingerstep_1": Case("sizing_fingers.spice", (_d("XMNB0", "XMNB1"),)),
    "sizing_fingers_2": Case("sizing_fingers.spice"),
    "sizing_and2_1": Case("sizing_stages.spice"),
    "sizing_and2step_1": Case("sizing_stages.spice", (_d("XMNB"),)),
    "sizing_tg_1": Case("sizing_stages.spice"),
    "sizing_tgchain_1": Case("sizing_stages.spice", (_d("XMN1"), _d("XMP1"), _d("XMNT"), _d("XMPT"))),
    "sizing_scaled_1": Case("sizing_scale.spice"),
    "sizing_scaledstep_1": Case("sizing_scale.spice", (_d("XMNA"),)),
}

AOI = "sizing_aoi_1"
AOI_FILE = HERE / "sizing_aoi.spice"
AOI_DEPTH = {"XNA": 2, "XNB": 2, "XNC": 2, "XND": 2, "XNE": 2,
             "XPA": 3, "XPB": 3, "XPC": 2, "XPD": 3, "XPE": 3}

_UNITS = re.compile(r"^\* units: nfet ([\d.]+) pfet ([\d.]+)", re.M)


def units(path: Path) -> tuple[float, float]:
    """The unit widths (nfet, pfet) a case file says it is written for."""
    m = _UNITS.search(Path(path).read_text())
    if not m:
        raise ValueError(f"{path}: no '* units:' line")
    return float(m.group(1)), float(m.group(2))


def narrower(src: Path, element: str, out: Path) -> Path:
    """A copy of `src` with `element`'s w= one grid step smaller (plain micrometres, as sizing_aoi.spice
    writes them)."""
    pattern = re.compile(rf"^({re.escape(element)}\s.*?\bw=)([\d.]+)", re.M)
    text = Path(src).read_text()
    new, n = pattern.subn(lambda m: f"{m.group(1)}{round(float(m.group(2)) - GRID_UM, 3)}", text)
    if n != 1:
        raise ValueError(f"{src}: {element} found {n} times")
    out.write_text(new)
    return out
