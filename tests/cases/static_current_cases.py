"""Cases for the static current check (tests/test_68_static_current.py).

- PSEUDO_NMOS: tests/cases/pseudo_nmos_inv.spice, the reference notes' pseudo-nMOS inverter;
- NAND2: tests/cases/nand2_pullup_grounded.spice, a hand-written NAND2 intact and with one pull-up
  gate on VGND;
- write_resistor(path, ohms, name): a cell that is one resistor from VPWR to VGND (no inputs: one
  state), sized by the test from the computed bound; each resistor of one batch a name of its own;
- write_shorted(path): a cell with a 0 V source from VPWR to VGND, which no DC point can satisfy with
  the rails at Vdd and 0 (ngspice's op fails at every step): the DUT that strands a batch.
Each with its pins as the registry spells them ({pin: (direction, use)}).
"""
from __future__ import annotations

from pathlib import Path

CASES = Path(__file__).resolve().parent
SUPPLIES = {"VGND": ("inout", "ground"), "VNB": ("inout", "ground"), "VPB": ("inout", "power"),
            "VPWR": ("inout", "power")}

PSEUDO_NMOS = CASES / "pseudo_nmos_inv.spice"
PSEUDO_NMOS_CELL = "pseudo_nmos_inv"
PSEUDO_NMOS_PINS = {"A": ("input", "signal"), "Y": ("output", "signal"), **SUPPLIES}

NAND2 = CASES / "nand2_pullup_grounded.spice"
NAND2_INTACT = "nand2_intact"
NAND2_DAMAGED = "nand2_pullup_grounded"
NAND2_PINS = {"A": ("input", "signal"), "B": ("input", "signal"), "Y": ("output", "signal"), **SUPPLIES}

RESISTOR_CELL = "vpwr_vgnd_resistor"
RESISTOR_PINS = dict(SUPPLIES)

SHORTED_CELL = "vpwr_vgnd_shorted"
SHORTED_PINS = dict(SUPPLIES)


def write_resistor(path: Path, ohms: float, name: str = RESISTOR_CELL) -> Path:
    """A cell `name` without inputs whose only element is a resistor of `ohms` from VPWR to VGND."""
    path = Path(path)
    path.write_text(f"* {name}: one resistor from VPWR to VGND (tests/cases/static_current_cases.py)\n"
                    f".subckt {name} VGND VNB VPB VPWR\n"
                    f"R0 VPWR VGND {ohms:.9g}\n"
                    f".ends {name}\n")
    return path


def write_shorted(path: Path) -> Path:
    """SHORTED_CELL: a 0 V source from VPWR to VGND (a loop of voltage sources with the bench's rails)."""
    path = Path(path)
    path.write_text(f"* {SHORTED_CELL}: VPWR shorted to VGND by a 0 V source (tests/cases/static_current_cases.py)\n"
                    f".subckt {SHORTED_CELL} VGND VNB VPB VPWR\n"
                    "V0 VPWR VGND 0\n"
                    f".ends {SHORTED_CELL}\n")
    return path
