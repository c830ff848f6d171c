"""Session fixtures shared by every sign-off test."""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

import cells
from kontaktlint import tech

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
CELLS = tuple(cells.CELLS)


@pytest.fixture(scope="session")
def kit() -> dict[str, Path]:
    try:
        return tech.pdk_paths()
    except tech.NoKit as exc:
        pytest.fail(str(exc))


@pytest.fixture(scope="session")
def kit_cells(kit) -> int:
    """How many cells of the kit GDS carry areaid.sc (their own or below), counted here, apart from
    the code the tests judge (layout_nets.standard_cells)."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(kit["kit_gds"]))
    index = layout.find_layer(*tech.LAYERS["areaid_sc"])
    return sum(1 for c in layout.each_cell() if not db.Region(c.begin_shapes_rec(index)).is_empty())


@pytest.fixture(autouse=True)
def _require_kit(kit) -> None:
    """Every test needs the kit: with PDK_ROOT/PDK unset, missing or not sky130A, every test fails
    with `nokit` before anything else of it runs (the session `kit` fixture fails once, fast, and
    pytest reports that failure for each test). No test passes without a kit."""


@pytest.fixture(scope="session")
def built(kit) -> Path:
    """build/gds as written by `python3 -m cells.build build/gds` (the Makefile runs it before pytest)."""
    gds = BUILD / "gds"
    missing = [c for c in CELLS + ("kontakt_sc",) if not (gds / f"{c}.gds").exists()]
    if missing:
        pytest.fail(f"cells not built ({', '.join(missing)}): run `make test`, which builds them first")
    return gds


def _worker() -> str:
    return os.environ.get("PYTEST_XDIST_WORKER", "main")


@pytest.fixture(scope="session")
def run_dir():
    """Factory: a fresh folder build/run/<worker>/<name>/ for one tool run."""

    def make(name: str) -> Path:
        safe = re.sub(r"[^A-Za-z0-9_.-]+", "_", name)
        path = BUILD / "run" / _worker() / safe
        if path.exists():
            shutil.rmtree(path)
        path.mkdir(parents=True)
        return path

    return make
