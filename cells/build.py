"""Build every kontakt_sc cell's GDS from its source: `python3 -m cells.build OUTDIR`.

Writes OUTDIR/<cell>.gds (one flat top cell each) and OUTDIR/kontakt_sc.gds (all cells).
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from cells import CELLS, module
from kontaktlint.tech import DBU_UM, LIBRARY


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = DBU_UM
    return layout


def build_cell(cell: str) -> db.Layout:
    layout = new_layout()
    top = module(cell).build(layout)
    for other in [c for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
        raise RuntimeError(f"{cell}: left a sub-cell {other.name} after flattening")
    return layout


def write_gds(layout: db.Layout, path: Path) -> None:
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False      # the same source gives the same bytes
    layout.write(str(path), opts)


def build_all(outdir: Path) -> dict[str, Path]:
    outdir.mkdir(parents=True, exist_ok=True)
    library = new_layout()
    written = {}
    for cell in CELLS:
        layout = build_cell(cell)
        path = outdir / f"{cell}.gds"
        write_gds(layout, path)
        written[cell] = path
        library.read(str(path))
    path = outdir / f"{LIBRARY}.gds"
    write_gds(library, path)
    written[LIBRARY] = path
    return written


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python3 -m cells.build OUTDIR", file=sys.stderr)
        return 2
    for cell, path in build_all(Path(argv[0])).items():
        print(f"{cell}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
