"""kontaktlint command line.

    python3 -m kontaktlint --gds X.gds [--lef X.lef ...] [--cells a,b] [--no-xor]
        Contact count, tie topology, LEF against GDS (with --lef) and kit XOR on our cells; prints the
        findings per cell, grouped by check and kind. Exit code 1 when there is any finding, 2 on a
        usage error.

    python3 -m kontaktlint kit --out reports/ [--ours build/gds/kontakt_sc.gds]
        Contact count and LEF against GDS over every cell of the kit library (GDS and LEF from
        tech.pdk_paths()); writes kit_contact_count.md and kit_lef_vs_gds.md into --out. With --ours,
        also kit_xor.md: our cells against the kit (EQUAL, NEAR: only one-grid-step slivers, or differs). Findings on the kit are reported; exit code 0.
        Also kit_tie_topology.md: tie topology over every kit cell (ties from the kit's Liberty).

    python3 -m kontaktlint block --gds BLOCK.gds [--top TOP] [--power VPWR] [--ground VGND]
        Tie topology over a whole (routed) block, extracted hierarchically from TOP (default: the
        only top cell): FET gates on a power/ground net, tie outputs on a rail. Prints the findings;
        exit code 1 when there is any finding, 2 on a usage error.
"""
from __future__ import annotations

import argparse
import sys
import time
from collections import Counter, defaultdict
from pathlib import Path

from kontaktlint import layout_nets, tech
from kontaktlint.checks import Finding, contact_count, kit_xor, lef_vs_gds, tie_topology

TOP_LINES = 20


def _macros(paths: list[Path]) -> dict[str, lef_vs_gds.Macro]:
    macros: dict[str, lef_vs_gds.Macro] = {}
    for path in paths:
        macros.update(lef_vs_gds.parse_lef(Path(path)))
    return macros


def _print(findings: list[Finding], cells: list[str]) -> None:
    grouped: dict[str, dict[str, dict[str, list[Finding]]]] = defaultdict(lambda: defaultdict(lambda: defaultdict(list)))
    for f in findings:
        grouped[f.cell][f.check][f.kind].append(f)
    for cell in cells:
        if cell not in grouped:
            print(f"{cell}: clean")
            continue
        print(f"{cell}:")
        for check, kinds in sorted(grouped[cell].items()):
            print(f"  {check}:")
            for kind, items in sorted(kinds.items()):
                print(f"    {kind} ({len(items)}):")
                for f in items:
                    print(f"      {f.line()}")


def run_cells(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kontaktlint")
    ap.add_argument("--gds", required=True, type=Path)
    ap.add_argument("--lef", action="append", type=Path, default=[], help="LEF file (repeatable)")
    ap.add_argument("--cells", help="comma separated cell names (default: every standard cell of the GDS)")
    ap.add_argument("--no-xor", action="store_true", help="skip the kit XOR (no kit needed)")
    args = ap.parse_args(argv)
    start = time.monotonic()

    layout = layout_nets.read(args.gds)
    cells = args.cells.split(",") if args.cells else layout_nets.standard_cells(layout)
    missing = [c for c in cells if layout.cell(c) is None]
    if missing:
        print(f"error: no cell {', '.join(missing)} in {args.gds}", file=sys.stderr)
        return 2
    macros = _macros(args.lef)
    findings: list[Finding] = []
    nearest = []
    kit = None
    if not args.no_xor:
        try:
            paths = tech.pdk_paths()
        except tech.NoKit as exc:
            print(str(exc), file=sys.stderr)
            return 2
        kit = kit_xor.KitIndex(layout_nets.read(paths["kit_gds"]))
    kit_ties = tie_topology.kit_ties_if_any()
    for cell in cells:
        nets = layout_nets.extract(layout, cell)
        findings += contact_count.check(nets)
        findings += tie_topology.check(layout, cell, kit=kit_ties)
        if args.lef:
            if cell in macros:
                findings += lef_vs_gds.check(nets, macros[cell])[0]
            else:
                findings.append(Finding("lef_vs_gds", "no_macro", cell, "", "", 0.0, 0.0, None,
                                        "cell has no LEF macro"))
        if kit is not None:
            got, near = kit_xor.compare(layout, cell, kit)
            findings += got
            if near is not None:
                nearest.append(near)
    _print(findings, cells)
    for near in nearest:
        print(f"nearest kit cell of {near.cell}: {near.kit_cell} ({near.orientation}), "
              f"XOR area {near.xor_area_um2:.4f} um2")
    print(f"{len(cells)} cells, {len(findings)} findings, {time.monotonic() - start:.1f} s")
    return 1 if findings else 0


def _report(title: str, lines_head: list[str], findings: list[Finding]) -> str:
    out = [f"# {title}", ""] + lines_head + ["", "| kind | findings |", "|---|---|"]
    for kind, n in sorted(Counter(f.kind for f in findings).items()):
        out.append(f"| {kind} | {n} |")
    if findings:
        out += ["", f"Top offenders (cells with most findings, at most {TOP_LINES}):", ""]
        for cell, n in Counter(f.cell for f in findings).most_common(TOP_LINES):
            kinds = Counter(f.kind for f in findings if f.cell == cell)
            first = next(f for f in findings if f.cell == cell)
            out.append(f"- {cell}: {n} ({', '.join(f'{k} {v}' for k, v in sorted(kinds.items()))});"
                       f" e.g. {first.line()}")
    return "\n".join(out) + "\n"


def kit_reports(out_dir: Path, ours: Path | None = None) -> dict[str, object]:
    """Run the kit reports; returns the numbers (for tests) and writes the report files."""
    paths = tech.pdk_paths()
    out_dir.mkdir(parents=True, exist_ok=True)
    layout = layout_nets.read(paths["kit_gds"])
    cells = layout_nets.standard_cells(layout)
    lefs = sorted(paths["kit_lef"].parent.glob("*.lef"))    # the library's LEF and its ef_ companion
    macros = _macros(lefs)
    cc: list[Finding] = []
    lv: list[Finding] = []
    compared = unchecked = 0
    for cell in cells:
        nets = layout_nets.extract(layout, cell)
        cc += contact_count.check(nets)
        if cell in macros:
            got, skipped = lef_vs_gds.check(nets, macros[cell])
            lv += got
            unchecked += skipped
            compared += 1
        else:
            lv.append(Finding("lef_vs_gds", "no_macro", cell, "", "", 0.0, 0.0, None, "cell has no LEF macro"))
    lib = tech.KIT_LIBRARY
    (out_dir / "kit_contact_count.md").write_text(_report(
        f"Contact count over the kit ({lib})",
        [f"- cells checked (carrying areaid.sc): {len(cells)}",
         f"- cells with findings: {len({f.cell for f in cc})}",
         f"- findings: {len(cc)} (one contact on a landing shape where two fit; see kontaktlint/checks/contact_count.py)"],
        cc))
    (out_dir / "kit_lef_vs_gds.md").write_text(_report(
        f"LEF against GDS over the kit ({lib})",
        [f"- cells in the GDS: {len(cells)}; compared with a LEF macro: {compared}",
         f"- LEF files: {', '.join(p.name for p in lefs)}",
         f"- LEF shapes on layers without a GDS layer in tech.LAYERS (pwell, met2..): {unchecked}, not checked",
         f"- cells with findings: {len({f.cell for f in lv})}; findings: {len(lv)}"],
        lv))
    tie_text, tie = tie_topology.kit_report(layout, cells)
    (out_dir / "kit_tie_topology.md").write_text(tie_text)
    result: dict[str, object] = {"cells": len(cells), "compared": compared, "contact_count": cc,
                                 "lef_vs_gds": lv, "tie_topology": tie["findings"]}
    if ours is not None:
        our_layout = layout_nets.read(ours)
        index = kit_xor.KitIndex(layout)
        rows, xf = [], []
        for cell in layout_nets.standard_cells(our_layout):
            got, near = kit_xor.compare(our_layout, cell, index)
            xf += got
            result_word = ("EQUAL" if any(f.kind == "equals_kit_cell" for f in got)
                           else "NEAR" if got else "differs")
            rows.append(f"| {cell} | {result_word} | "
                        + (f"{near.kit_cell} ({near.orientation}) | {near.xor_area_um2:.4f} |" if near
                           else "no kit cell of this size | - |"))
        text = ["# Our cells against the kit (XOR of " + ", ".join(tech.XOR_LAYERS) + ")", "",
                "| cell | result | nearest kit cell | XOR area um2 |", "|---|---|---|---|"] + rows
        (out_dir / "kit_xor.md").write_text("\n".join(text) + "\n")
        result["kit_xor"] = xf
    return result


def run_kit(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kontaktlint kit")
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--ours", type=Path, help="our library GDS: also write kit_xor.md")
    args = ap.parse_args(argv)
    start = time.monotonic()
    try:
        result = kit_reports(args.out, args.ours)
    except tech.NoKit as exc:
        print(str(exc), file=sys.stderr)
        return 2
    print(f"kit: {result['cells']} cells; contact_count {len(result['contact_count'])} findings; "
          f"lef_vs_gds {len(result['lef_vs_gds'])} findings ({result['compared']} cells with a macro); "
          f"tie_topology {len(result['tie_topology'])} findings")
    if "kit_xor" in result:
        xf = result["kit_xor"]
        print(f"kit_xor: {sum(f.kind == 'equals_kit_cell' for f in xf)} of our cells equal a kit cell, "
              f"{sum(f.kind == 'near_kit_cell' for f in xf)} near one (XOR only 0.005 um slivers)")
    print(f"reports written to {args.out}; run time {time.monotonic() - start:.1f} s")
    return 0


def run_block(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kontaktlint block")
    ap.add_argument("--gds", required=True, type=Path)
    ap.add_argument("--top", help="top cell (default: the GDS's only top cell)")
    ap.add_argument("--power", default=",".join(tie_topology.POWER), help="power net names, comma separated")
    ap.add_argument("--ground", default=",".join(tie_topology.GROUND), help="ground net names, comma separated")
    args = ap.parse_args(argv)
    start = time.monotonic()
    if not args.gds.exists():
        print(f"error: no file {args.gds}", file=sys.stderr)
        return 2
    layout = layout_nets.read(args.gds)
    if args.top and layout.cell(args.top) is None:
        print(f"error: no cell {args.top} in {args.gds}", file=sys.stderr)
        return 2
    try:
        result = tie_topology.check_block(layout, args.top, tuple(args.power.split(",")),
                                          tuple(args.ground.split(",")))
    except ValueError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    by_kind: dict[str, list[Finding]] = defaultdict(list)
    for f in result.findings:
        by_kind[f.kind].append(f)
    print(f"{result.top}: {result.instances} instances, {result.fets} FETs, {result.nets} nets "
          f"({result.power_nets} named {args.power}, {result.ground_nets} named {args.ground})")
    for kind, items in sorted(by_kind.items()):
        print(f"  tie_topology {kind} ({len(items)}):")
        for f in items:
            print(f"    {f.line()}")
    print(f"{len(result.findings)} findings, {time.monotonic() - start:.1f} s")
    return 1 if result.findings else 0


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "kit":
        return run_kit(argv[1:])
    if argv and argv[0] == "block":
        return run_block(argv[1:])
    return run_cells(argv)


if __name__ == "__main__":
    sys.exit(main())
