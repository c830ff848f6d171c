"""Datasheet of each cell, from the committed views, beside the kit's cell of the same function.

`python3 -m signoff.datasheet` writes cells/<family>/<cell>.md from lib/*.lib, the cell's LEF and
the kit's Liberty and LEF (read from PDK_ROOT). Figures are taken at the kit's mid-table point
[3][3] (input slew index_1[3], load index_2[3]) of each corner. The leakage of ours beside the kit
cell's, both simulated on the independent bench, comes from the committed report
reports/independent_verification.md (`python3 -m signoff.verify report reports/`), so the
datasheet stays a pure function of committed files.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import cells
from kontaktlint import tech
from signoff import liberty
from signoff import verify
from signoff.characterize import MID

# Our cell -> the kit's cell of the same function and drive (one mapping, the verifier's)


def lef_size(lef_text: str, macro: str) -> tuple[float, float]:
    block = re.search(rf"^MACRO {macro}\n(.*?)^END {macro}", lef_text, re.M | re.S)
    if not block:
        raise KeyError(f"no LEF macro {macro}")
    w, h = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", block.group(1)).groups()
    return float(w), float(h)


def _figures(lib: dict, cell: str) -> dict[str, float]:
    """Area, input capacitance, delays, transitions, energies (fJ) and leakage (nW) of one cell."""
    c = liberty.find_cell(lib, cell)
    out = {"area um2": float(c["simple"]["area"])}
    if "cell_leakage_power" in c["simple"]:
        out["leakage nW"] = float(c["simple"]["cell_leakage_power"])
    signal_pins = [g for g in c["groups"] if g["type"] == "pin"]
    for pin in signal_pins:
        if pin["simple"].get("direction") == "input":
            out[f"{pin['args'][0]} capacitance fF"] = float(pin["simple"]["capacitance"]) * 1e3
        if pin["simple"].get("direction") == "output":
            name = pin["args"][0]
            related = [g["simple"]["related_pin"] for g in pin["groups"] if g["type"] == "timing"]
            for rel in related:
                # one arc: "cell_rise ps"; several: "A cell_rise ps", "B cell_rise ps"
                head = f"{rel} " if len(related) > 1 else ""
                for kind in liberty.TABLES:
                    _, _, values = liberty.table(lib, cell, name, kind, rel)
                    out[f"{head}{kind} ps"] = values[MID][MID] * 1e3
                for kind in liberty.POWER_TABLES:
                    _, _, values = liberty.table(lib, cell, name, kind, rel)
                    out[f"{head}{kind} fJ"] = values[MID][MID] * 1e3
    return out


def _index_point(lib: dict, cell: str) -> str:
    c = liberty.find_cell(lib, cell)
    for pin in c["groups"]:
        if pin["type"] == "pin" and pin["simple"].get("direction") == "output" \
                and any(g["type"] == "timing" for g in pin["groups"]):
            i1, i2, _ = liberty.table(lib, cell, pin["args"][0], "cell_rise")
            return f"input slew {i1[MID]:g} ns, load {i2[MID] * 1e3:g} fF"
    return "no timing arc"


def leakage_lines(repo: Path, cell: str, corner: str) -> list[str]:
    """Leakage of ours and of the kit's cell, both simulated on the independent bench in the same
    DC pass, beside the kit Liberty's figure: from the committed verification report."""
    report = repo / "reports" / verify.REPORT_NAME
    if not report.exists():
        raise FileNotFoundError(f"{report} missing: run `python3 -m signoff.verify report reports/`")
    rows = [r for r in verify.read_leakage_report(report) if r["cell"] == cell and r["corner"] == corner]
    if len(rows) != 1:
        raise KeyError(f"{report}: {len(rows)} leakage rows for {cell} at {corner}")
    r = rows[0]
    stated = "not in the kit's Liberty" if r["kit_lib"] is None else f"{r['kit_lib']:.4g}"
    return ["", f"Leakage, nW, simulated on the independent bench (`reports/{verify.REPORT_NAME}`): "
            "ours and the kit's cell cut from the kit GDS, extracted and simulated the same way in the "
            "same DC pass; mean over the input states.", "",
            f"| leakage nW | {cell} simulated | {r['kit_cell']} simulated | {r['kit_cell']} kit Liberty |",
            "|---|---|---|---|",
            f"| {corner} | {r['ours']:.4g} | {r['kit_sim']:.4g} | {stated} |"]


# Reports of the benches (the kit cell on the same bench, DC figures, noise margins) whose table
# rows about a cell (a row naming the cell or its kit
# equivalent) stand in that cell's datasheet, with the table's header and the report's title.
DC_REPORTS = ("same_bench.md", "decap_dc.md", "tie_levels.md", "noise_margins.md")


def report_rows(repo: Path, cell: str) -> list[str]:
    """Every markdown table of the DC reports, cut to the rows that name cell or its kit cell."""
    names = {cell} | {kit for kit, _ in cells.kit_composition(cell)}
    lines: list[str] = []
    for name in DC_REPORTS:
        path = repo / "reports" / name
        if not path.exists():
            continue
        text = path.read_text().splitlines()
        title = next((l.lstrip("# ").strip() for l in text if l.startswith("# ")), name)
        tables: list[list[str]] = []
        for line in text:
            if line.startswith("|"):
                if not tables or tables[-1] is None:
                    tables.append([])
                tables[-1].append(line)
            elif tables and tables[-1] is not None:
                tables.append(None)
        picked = []
        for table in (t for t in tables if t):
            rows = [r for r in table[2:] if names & {c.strip().strip("`") for c in r.strip("|").split("|")}]
            if rows:
                picked += [""] + table[:2] + rows
        if picked:
            lines += ["", f"## {title}", "", f"From `reports/{name}`."] + picked
    return lines


def picture_lines(cell: str) -> list[str]:
    """The cell's small pictures (made by `make`): layout, and the transfer curve where swept."""
    lines = []
    for suffix, what in (("layout.png", "Layout"), ("transfer.png", "DC transfer curve, slope -1 points marked")):
        if cells.view(cell, suffix).exists():
            lines += [f"![{what}]({cell}.{suffix})", ""]
    return (["", "## Pictures", ""] + lines[:-1]) if lines else []


def datasheet(cell: str, repo: Path, kit: dict[str, Path]) -> str:
    composition = [k for k, _ in cells.kit_composition(cell)]
    # the kit's column: its cell of the same function, or the kit cells that compose the function
    kit_cell = cells.kit_equivalent(cell) or " + ".join(composition)
    lef = cells.view(cell, "lef").read_text()
    kit_lef = kit["kit_lef"].read_text()
    w, h = lef_size(lef, cell)
    sizes = [lef_size(kit_lef, k) for k in composition]
    kw, kh = round(sum(sw for sw, _ in sizes), 3), max(sh for _, sh in sizes)
    module = cells.module(cell)
    summary = " ".join((module.__doc__ or "").strip().split("\n\n")[0].split())
    lines = [f"# {cell}", "", summary, "",
             f"Layout `cells/{cells.CELLS[cell]}/{cell}.py`, schematic `{cell}.spice`, "
             f"LEF `{cell}.lef`, Verilog `{cell}.v`, Liberty `lib/{tech.LIBRARY}__<corner>.lib`.", "",
             "## Footprint", "",
             f"| | {cell} | {kit_cell} |", "|---|---|---|",
             f"| size um | {w:.2f} x {h:.2f} ({round(w / tech.ROW.site_width)} site(s)) | "
             f"{kw:.2f} x {kh:.2f} ({round(kw / tech.ROW.site_width)} site(s)) |",
             f"| area um2 | {w * h:.4f} | {kw * kh:.4f} |", "",
             "## Pins", "", "| pin | direction | use |", "|---|---|---|"]
    lines += [f"| {p} | {d} | {u} |" for p, (d, u) in cells.pins(cell).items()]
    for corner in tech.CORNERS:
        ours = liberty.read_liberty(repo / "lib" / liberty.lib_name(corner))
        kit_lib_path = kit["kit_ref"] / "lib" / f"{tech.KIT_LIBRARY}__{corner.name}.lib"
        kit_lib = liberty.read_liberty(kit_lib_path)
        mine = _figures(ours, cell)
        try:
            theirs = _figures(kit_lib, kit_cell) if len(composition) == 1 else {}
        except KeyError:
            theirs = {}
        lines += ["", f"## {corner.name} ({corner.process}, {corner.temp_c:g} C, {corner.vdd:g} V)", ""]
        if any(k.endswith(" ps") for k in mine):
            lines += [f"At {_index_point(ours, cell)} (the kit's table point [{MID}][{MID}]).", ""]
        lines += [f"| figure | {cell} | {kit_cell} | ratio |", "|---|---|---|---|"]
        for key, value in mine.items():
            other = theirs.get(key)
            if other is None and len(composition) > 1:
                lines.append(f"| {key} | {value:.4g} | no single kit cell: see the same bench below | |")
            elif other is None:
                lines.append(f"| {key} | {value:.4g} | not in the kit's Liberty | |")
            else:
                ratio = f"{value / other:.3f}" if other else ""
                lines.append(f"| {key} | {value:.4g} | {other:.4g} | {ratio} |")
        lines += leakage_lines(repo, cell, corner.name)
    lines += report_rows(repo, cell)
    lines += picture_lines(cell)
    lines += ["", "Figures of ours come from our own ngspice characterization of the Magic R+C "
              "extracted layout (combined model library); the kit's from its published Liberty.", ""]
    return "\n".join(lines)


def write_all(repo: Path) -> list[Path]:
    kit = tech.pdk_paths()
    written = []
    for cell in cells.CELLS:
        path = cells.view(cell, "md")
        path.write_text(datasheet(cell, repo, kit))
        written.append(path)
    return written


def main(argv: list[str]) -> int:
    repo = Path(__file__).resolve().parent.parent
    for path in write_all(repo):
        print(f"wrote {path.relative_to(repo)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
