"""kontakt_sc cell sources: one folder a cell family, each cell's layout builder (.py), hand-written
schematic (.spice), LEF and Verilog model side by side."""
from __future__ import annotations

import importlib
from pathlib import Path

CELLS_DIR = Path(__file__).resolve().parent

# cell name -> family folder
CELLS = {
    "kontakt_sc__inv_2": "inv",
    "kontakt_sc__tap_1": "tap",
}


def module(cell: str):
    return importlib.import_module(f"cells.{CELLS[cell]}.{cell}")


def view(cell: str, suffix: str) -> Path:
    """Path of a cell's committed view: view('kontakt_sc__inv_2', 'spice') -> cells/inv/kontakt_sc__inv_2.spice."""
    return CELLS_DIR / CELLS[cell] / f"{cell}.{suffix}"


def pins(cell: str) -> dict[str, tuple[str, str]]:
    """Pin -> (direction, use) as the LEF and Liberty give them."""
    return module(cell).PINS


def lef_class(cell: str) -> str:
    """LEF CLASS: CORE, or what the cell's source says (CORE WELLTAP for a tap)."""
    return getattr(module(cell), "LEF_CLASS", "CORE")
