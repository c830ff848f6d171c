"""The datasheets' small pictures, drawn with matplotlib (made by `make`, committed beside each cell):

- cells/<family>/<cell>.layout.png: the built layout, layer by layer (tech.LAYERS), from klayout.db;
- cells/<family>/<cell>.transfer.png: the DC transfer curve of every swept cell (signoff/noise_margin)
  at each corner, with the two slope -1 points (VIL, VOH) and (VIH, VOL) marked.

Each file stays under MAX_BYTES (tests/test_75_datasheet.py checks it). PNG metadata carries no date
or version, so the same input gives the same bytes.

CLI: `python3 -m signoff.pictures GDS_DIR` writes the layout pictures; `python3 -m
signoff.noise_margin report ...` writes the transfer curves with the report.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                   # noqa: E402
from matplotlib.patches import Polygon           # noqa: E402

import cells                                      # noqa: E402
from kontaktlint import tech                      # noqa: E402

MAX_BYTES = 60_000
DPI = 100
PNG_META = {"Software": None}
# Drawing order and style: (layer key, face colour, alpha, hatch)
STYLE = (
    ("nwell", "#c8c8ff", 0.35, None),
    ("diff", "#2e8b57", 0.55, None),
    ("tap", "#8fbc8f", 0.55, "xx"),
    ("poly", "#d62728", 0.55, None),
    ("licon", "#222222", 0.9, None),
    ("li1", "#9467bd", 0.35, None),
    ("mcon", "#444444", 0.9, "//"),
    ("met1", "#1f77b4", 0.30, None),
)


def _save(fig, path: Path) -> Path:
    path = Path(path)
    fig.savefig(path, dpi=DPI, metadata=PNG_META)
    plt.close(fig)
    if path.stat().st_size > MAX_BYTES:
        raise ValueError(f"{path}: {path.stat().st_size} bytes, over {MAX_BYTES}")
    return path


def layout_png(gds: Path, cell: str, path: Path) -> Path:
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    width = top.dbbox_per_layer(layout.layer(*tech.LAYERS["prboundary"])).width()
    fig, ax = plt.subplots(figsize=(1.2 + 1.1 * width, 3.6))
    handles = []
    for key, colour, alpha, hatch in STYLE:
        index = layout.find_layer(*tech.LAYERS[key])
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        first = True
        for poly in region.each():
            pts = [(p.x * layout.dbu, p.y * layout.dbu) for p in poly.to_simple_polygon().each_point()]
            patch = Polygon(pts, closed=True, facecolor=colour, edgecolor=colour, alpha=alpha,
                            hatch=hatch, linewidth=0.4, label=key if first else None)
            ax.add_patch(patch)
            if first:
                handles.append(patch)
            first = False
    ax.plot([0, width, width, 0, 0], [0, 0, tech.ROW.height, tech.ROW.height, 0], "k--", linewidth=0.6)
    ax.set_xlim(-0.3, width + 0.3)
    ax.set_ylim(-0.35, tech.ROW.height + 0.35)
    ax.set_aspect("equal")
    ax.set_xlabel("um", fontsize=7)
    ax.tick_params(labelsize=6)
    ax.set_title(cell.removeprefix(cells.PREFIX), fontsize=8)
    ax.legend(handles=handles, fontsize=5, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    fig.tight_layout()
    return _save(fig, path)


def transfer_png(results: list, path: Path) -> Path:
    """results: signoff.noise_margin.Result of one cell, one per corner."""
    fig, ax = plt.subplots(figsize=(4.2, 3.2))
    for r in results:
        line, = ax.plot(r.vin, r.vout, linewidth=1.0, label=r.corner.name)
        f = r.figures
        ax.plot([f.vil, f.vih], [f.voh, f.vol], "o", color=line.get_color(), markersize=3.5)
    r0 = results[0]
    ax.set_xlabel("V(in) [V]", fontsize=7)
    ax.set_ylabel("V(out) [V]", fontsize=7)
    ax.tick_params(labelsize=6)
    ax.grid(True, linewidth=0.3)
    ax.set_title(f"{r0.cell.removeprefix(cells.PREFIX)}: {r0.kind}; dots: slope -1 points", fontsize=7)
    ax.legend(fontsize=6)
    fig.tight_layout()
    return _save(fig, path)


def write_layouts(gds_dir: Path) -> list[Path]:
    """Every cell's layout picture (the transfer curves are written by signoff/noise_margin.py,
    which has the sweeps)."""
    return [layout_png(Path(gds_dir) / f"{c}.gds", c, cells.view(c, "layout.png")) for c in cells.CELLS]


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m signoff.pictures")
    ap.add_argument("gds", type=Path)
    args = ap.parse_args(argv)
    for path in write_layouts(args.gds):
        print(f"wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
