"""Abutment layouts for the DRC tests, written from the built cells (and the kit's, read at run time).

Each row starts and ends with a tap; the second row is flipped and shares the VPWR rail with the first.
`write_arrays(gds_dir, out_dir)` -> {name: (gds path, top cell)}.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from kontaktlint.tech import DBU_UM, ROW, pdk_paths

INV, TAP = "kontakt_sc__inv_2", "kontakt_sc__tap_1"
KIT_INV, KIT_TAP = "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__tapvpwrvgnd_1"

# Each row: (cell, mirrored in x). Row 1 is flipped in y about the shared VPWR rail.
LAYOUTS = {
    "inv_2_between_taps": [[(TAP, False), (INV, False), (TAP, False)]],
    "abutment": [
        [(TAP, False), (INV, False), (INV, False), (INV, True), (TAP, False)],
        [(TAP, False), (INV, True), (INV, False), (INV, False), (TAP, False)],
    ],
    "kit_abutment": [
        [(KIT_TAP, False), (KIT_INV, False), (INV, False), (KIT_INV, False), (TAP, False), (INV, True), (KIT_TAP, False)],
        [(TAP, False), (INV, False), (KIT_INV, False), (INV, True), (KIT_TAP, False), (KIT_INV, True), (TAP, False)],
    ],
}


# Top-level labels, for LVS of the tap in its use (cell, index in row 0, label, layer, x, y in the cell)
TOP_LABELS = {
    "inv_2_between_taps": [(1, "A", (67, 5), 0.23, 1.19), (1, "Y", (67, 5), 1.15, 1.19),
                           (0, "VPWR", (68, 5), 0.23, ROW.height), (0, "VGND", (68, 5), 0.23, 0.0)],
}


def _width(cell: db.Cell) -> float:
    """Cell width from areaid.standardc (the kit's and ours alike)."""
    layout = cell.layout()
    return cell.dbbox_per_layer(layout.layer(81, 4)).width()


def write_arrays(gds_dir: Path, out_dir: Path) -> dict[str, tuple[Path, str]]:
    out_dir.mkdir(parents=True, exist_ok=True)
    written = {}
    for name, rows in LAYOUTS.items():
        layout = db.Layout()
        layout.dbu = DBU_UM
        layout.read(str(gds_dir / f"{INV}.gds"))
        layout.read(str(gds_dir / f"{TAP}.gds"))
        if any(c.startswith("sky130_fd_sc_hd") for row in rows for c, _ in row):
            kit = db.Layout()
            kit.read(str(pdk_paths()["kit_gds"]))
            for kit_name in (KIT_INV, KIT_TAP):
                src = kit.cell(kit_name)
                dst = layout.create_cell(kit_name)
                dst.copy_tree(src)
        top = layout.create_cell(f"array_{name}")
        for r, row in enumerate(rows):
            x = 0.0
            for k, (cell_name, mirror_x) in enumerate(row):
                cell = layout.cell(cell_name)
                w = _width(cell)
                if r == 0:
                    trans = db.DTrans(db.DTrans.M90, x + w, 0.0) if mirror_x else db.DTrans(x, 0.0)
                else:   # flipped row above: mirror in y about y = ROW.height
                    trans = (db.DTrans(db.DTrans.R180, x + w, 2 * ROW.height) if mirror_x
                             else db.DTrans(db.DTrans.M0, x, 2 * ROW.height))
                top.insert(db.DCellInstArray(cell.cell_index(), trans))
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
