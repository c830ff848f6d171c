"""Abutment layouts for the DRC and LVS tests, written from the built cells (and the kit's, read at
run time). Every cell of the registry (cells.CELLS) takes part; none is named here but the tap that
closes each run and the inverter of the LVS-in-use layout.

Layouts (`write_arrays(gds_dir, out_dir)` -> {name: (gds path, top cell)}):
- `<cell>_between_taps`: tap_1 | cell | tap_1, for every cell of ours;
- `abutment`: every ordered pair of our cells, each in R0 and mirrored in x (MY, the placer's FN),
  as a segment tap | a | b | tap; segments abut tap to tap; rows are stacked, every other row
  flipped (MX / R180) so that neighbouring rows share their VPWR or VGND rail;
- `kit_abutment`: the same with every pair of (one of ours, one of KIT_NEIGHBOURS), both orders.
Each segment starts and ends with a tap, so no diffusion is farther than a segment from one (LU.2/3).
"""
from __future__ import annotations

from itertools import product
from pathlib import Path

import klayout.db as db

import cells
from kontaktlint.tech import DBU_UM, KIT_NEIGHBOURS, LAYERS, ROW, pdk_paths

TAP = cells.of_kind("tap")[0] if cells.of_kind("tap") else None
INV = "kontakt_sc__inv_2"
SEGMENTS_PER_ROW = 12


def short(cell: str) -> str:
    return cell.removeprefix(cells.PREFIX)


def _segments(left: list[str], right: list[str], both_orders: bool) -> list[list[tuple[str, bool]]]:
    items_l = [(c, m) for c in left for m in (False, True)]
    items_r = [(c, m) for c in right for m in (False, True)]
    pairs = list(product(items_l, items_r))
    if both_orders:
        pairs += [(b, a) for a, b in pairs]
    return [[(TAP, False), a, b, (TAP, False)] for a, b in pairs]


def _rows(segments: list[list[tuple[str, bool]]]) -> list[list[tuple[str, bool]]]:
    return [sum(segments[i:i + SEGMENTS_PER_ROW], []) for i in range(0, len(segments), SEGMENTS_PER_ROW)]


def layouts() -> dict[str, list[list[tuple[str, bool]]]]:
    """Each layout: rows of (cell, mirrored in x); row k > 0 is flipped about its lower rail."""
    if TAP is None:
        raise RuntimeError("the library has no tap cell (KIND 'tap'): no abutment layout can be tapped")
    ours = list(cells.CELLS)
    out = {f"{short(c)}_between_taps": [[(TAP, False), (c, False), (TAP, False)]]
           for c in ours if c != TAP}
    out["abutment"] = _rows(_segments(ours, ours, both_orders=False))
    out["kit_abutment"] = _rows(_segments(ours, list(KIT_NEIGHBOURS), both_orders=True))
    return out


LAYOUTS = layouts()

# Top-level labels, for LVS of the tap in its use (cell, index in row 0, label, layer, x, y in the cell)
TOP_LABELS = {
    "inv_2_between_taps": [(1, "A", LAYERS["li1_label"], 0.23, 1.19), (1, "Y", LAYERS["li1_label"], 0.69, 1.19),
                           (0, "VPWR", LAYERS["met1_label"], 0.23, ROW.height),
                           (0, "VGND", LAYERS["met1_label"], 0.23, 0.0)],
}


def _width(cell: db.Cell) -> float:
    """Cell width from areaid.standardc (the kit's and ours alike)."""
    layout = cell.layout()
    return cell.dbbox_per_layer(layout.layer(*LAYERS["areaid_sc"])).width()


def _load(layout: db.Layout, gds_dir: Path, names: set[str]) -> None:
    for cell in sorted(n for n in names if n in cells.CELLS):
        layout.read(str(Path(gds_dir) / f"{cell}.gds"))
    kit_names = sorted(n for n in names if n not in cells.CELLS)
    if kit_names:
        kit = db.Layout()
        kit.read(str(pdk_paths()["kit_gds"]))
        for kit_name in kit_names:
            src = kit.cell(kit_name)
            if src is None:
                raise KeyError(f"{kit_name} is not in the kit GDS")
            layout.create_cell(kit_name).copy_tree(src)


def _placement(r: int, x: float, w: float, mirror_x: bool) -> db.DTrans:
    """Row r sits between y = r h and (r + 1) h; odd rows are flipped (MX), sharing rails."""
    h = ROW.height
    if r % 2 == 0:
        return db.DTrans(db.DTrans.M90, x + w, r * h) if mirror_x else db.DTrans(x, r * h)
    return db.DTrans(db.DTrans.R180, x + w, (r + 1) * h) if mirror_x else db.DTrans(db.DTrans.M0, x, (r + 1) * h)


def write_arrays(gds_dir: Path, out_dir: Path, names: list[str] | None = None) -> dict[str, tuple[Path, str]]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = {}
    for name in names or list(LAYOUTS):
        rows = LAYOUTS[name]
        layout = db.Layout()
        layout.dbu = DBU_UM
        _load(layout, gds_dir, {c for row in rows for c, _ in row})
        top = layout.create_cell(f"array_{name}")
        for r, row in enumerate(rows):
            x = 0.0
            for k, (cell_name, mirror_x) in enumerate(row):
                cell = layout.cell(cell_name)
                w = _width(cell)
                top.insert(db.DCellInstArray(cell.cell_index(), _placement(r, x, w, mirror_x)))
                for index, text, lay, lx, ly in TOP_LABELS.get(name, []):
                    if r == 0 and index == k:
                        top.shapes(layout.layer(*lay)).insert(db.DText(text, db.DTrans(x + lx, ly)))
                        pin = layout.layer(lay[0], 16)       # the pin purpose under the label
                        top.shapes(pin).insert(db.DBox(x + lx - 0.085, ly - 0.085, x + lx + 0.085, ly + 0.085))
                x += w
        path = out_dir / f"array_{name}.gds"
        opts = db.SaveLayoutOptions()
        opts.gds2_write_timestamps = False
        opts.select_cell(top.cell_index())
        layout.write(str(path), opts)
        written[name] = (path, top.name)
    return written
