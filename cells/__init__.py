"""kontakt_sc cell sources: one folder a cell family, each cell's layout builder (.py), hand-written
schematic (.spice), LEF, Verilog model and datasheet side by side.

A cell describes itself in its builder module, and every flow reads it from there:

    NAME            "kontakt_sc__inv_2"
    SITES           width in unithd sites
    KIND            one of KINDS: logic, tie, fill, decap, tap, diode
    PINS            {pin: (direction, use)}, in the order the schematic's subckt gives them
    FUNCTION        {output pin: Liberty boolean function}, e.g. {"Y": "!A"}, {"HI": "1"}; {} if none
    LEF_CLASS       LEF CLASS, e.g. "CORE", "CORE WELLTAP", "CORE SPACER", "CORE TIEHIGH"
    FOOTPRINT       Liberty cell_footprint (our own: the resizer never swaps a kit cell in)
    KIT_EQUIVALENT  the sky130_fd_sc_hd cell of the same function and size, to compare with; None
                    where the kit has no single cell of the function
    build(layout)   draws the cell from our PCells, returns its (flat) top cell
Optional:
    KIT_COMPOSITION where KIT_EQUIVALENT is None: the smallest kit cells that compose the function,
                    [(kit cell, {kit pin: net})], a net being one of our pins or an internal name
    SPARE           True for a spare cell: the block places one of it, inputs tied off

Adding a cell means adding its folder (or its files in a family folder): CELLS is discovered.
"""
from __future__ import annotations

import importlib
from pathlib import Path

CELLS_DIR = Path(__file__).resolve().parent
PREFIX = "kontakt_sc__"
KINDS = ("logic", "tie", "fill", "decap", "tap", "diode")
REQUIRED = ("NAME", "SITES", "KIND", "PINS", "FUNCTION", "LEF_CLASS", "FOOTPRINT", "KIT_EQUIVALENT", "build")


def _discover() -> dict[str, str]:
    found = {}
    for source in sorted(CELLS_DIR.glob(f"*/{PREFIX}*.py")):
        found[source.stem] = source.parent.name
    return found


# cell name -> family folder, from the folders
CELLS: dict[str, str] = _discover()


class CellSourceError(RuntimeError):
    """A cell source does not declare what the flows read from it."""


def module(cell: str):
    if cell not in CELLS:
        raise KeyError(f"{cell}: no cells/<family>/{cell}.py")
    mod = importlib.import_module(f"cells.{CELLS[cell]}.{cell}")
    missing = [name for name in REQUIRED if not hasattr(mod, name)]
    if missing:
        raise CellSourceError(f"cells/{CELLS[cell]}/{cell}.py does not declare {', '.join(missing)}")
    if mod.NAME != cell:
        raise CellSourceError(f"cells/{CELLS[cell]}/{cell}.py declares NAME {mod.NAME!r}")
    if mod.KIND not in KINDS:
        raise CellSourceError(f"{cell}: KIND {mod.KIND!r} is not one of {', '.join(KINDS)}")
    return mod


def view(cell: str, suffix: str) -> Path:
    """Path of a cell's committed view: view('kontakt_sc__inv_2', 'spice') -> cells/inv/kontakt_sc__inv_2.spice."""
    return CELLS_DIR / CELLS[cell] / f"{cell}.{suffix}"


def pins(cell: str) -> dict[str, tuple[str, str]]:
    """Pin -> (direction, use) as the LEF and Liberty give them."""
    return module(cell).PINS


def kind(cell: str) -> str:
    return module(cell).KIND


def function(cell: str) -> dict[str, str]:
    return dict(module(cell).FUNCTION)


def lef_class(cell: str) -> str:
    return module(cell).LEF_CLASS


def footprint(cell: str) -> str:
    return module(cell).FOOTPRINT


def kit_equivalent(cell: str) -> str:
    return module(cell).KIT_EQUIVALENT


def kit_composition(cell: str) -> list[tuple[str, dict[str, str]]]:
    """The kit cells to compare a cell with, wired to its pins: its KIT_EQUIVALENT alone (pins by
    the same names), or its KIT_COMPOSITION."""
    mod = module(cell)
    if mod.KIT_EQUIVALENT:
        return [(mod.KIT_EQUIVALENT, {p: p for p in mod.PINS})]
    composition = getattr(mod, "KIT_COMPOSITION", None)
    if not composition:
        raise CellSourceError(f"{cell}: neither KIT_EQUIVALENT nor KIT_COMPOSITION")
    return [(kit, dict(wiring)) for kit, wiring in composition]


def spare(cell: str) -> bool:
    return bool(getattr(module(cell), "SPARE", False))


def of_kind(*kinds: str) -> list[str]:
    return [cell for cell in CELLS if kind(cell) in kinds]


def signal_pins(cell: str, direction: str | None = None) -> list[str]:
    return [p for p, (d, use) in pins(cell).items() if use == "signal" and (direction is None or d == direction)]


def supply_pins(cell: str) -> list[str]:
    """The cell's supply and bias pins in the kit's order VPWR, VGND, VPB, VNB."""
    return [p for p in ("VPWR", "VGND", "VPB", "VNB") if p in pins(cell)]


def pg_pins(cell: str) -> list[tuple[str, dict[str, str]]]:
    """Liberty pg_pin groups, spelled as the kit's Liberty spells them (sorted by name). A cell
    without VPB/VNB pins (a tap ties the wells itself) gets no related_bias_pin."""
    have = pins(cell)
    table = {
        "VGND": {"pg_type": "primary_ground", "related_bias_pin": "VNB", "voltage_name": "VGND"},
        "VNB": {"pg_type": "pwell", "physical_connection": "device_layer", "voltage_name": "VNB"},
        "VPB": {"pg_type": "nwell", "physical_connection": "device_layer", "voltage_name": "VPB"},
        "VPWR": {"pg_type": "primary_power", "related_bias_pin": "VPB", "voltage_name": "VPWR"},
    }
    out = []
    for pin in sorted(p for p in have if p in table):
        attrs = dict(table[pin])
        if attrs.get("related_bias_pin") and attrs["related_bias_pin"] not in have:
            del attrs["related_bias_pin"]
        out.append((pin, attrs))
    return out
