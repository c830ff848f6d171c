"""kontaktlint command line.

    python3 -m kontaktlint --gds X.gds [--lef X.lef ...] [--cells a,b] [--no-xor]
        Every QA check on our cells (kontaktlint.kit.CELL_CHECKS: grid and site, wells and implants,
        pin access, contact count with the rails, LEF against GDS (with --lef), tie topology; the
        sizing lint on the schematic of each logic cell of the registry, the static current of each
        registry cell at every corner), every
        ordered pair of the cells in abutment (and, with the kit, each beside the kit's
        tech.KIT_NEIGHBOURS both ways), and the kit XOR; prints the findings per cell, grouped by
        check and kind. Exit code 1 when there is any finding, 2 on a usage error.

    python3 -m kontaktlint kit --out reports/ [--ours build/gds/kontakt_sc.gds] [--jobs N]
        Every check over every cell of the kit library (GDS and LEF from tech.pdk_paths()), one
        extraction a cell, N worker processes (default: the cores this process may use); writes one
        report per check, reports/kit_<check>.md (the sizing lint and the static current over the
        kit's netlists too: kit_sizing_lint.md, kit_static_current.md). With --ours, also kit_xor.md:
        our cells against
        the kit (EQUAL, NEAR: only one-grid-step slivers, or differs). Findings on the kit are
        reported; exit code 0.

    python3 -m kontaktlint kit --bench [--jobs 2]
        Times one read of the kit GDS and, in the same run, every check over the kit's cells on
        --jobs workers; prints the ratio (the target is at most BENCH_TARGET) and the CPU seconds per
        check. A benchmark, not a test: it never fails on time.

    python3 -m kontaktlint block --gds BLOCK.gds [--top TOP] [--power VPWR] [--ground VGND]
        A placed and routed block: tie topology through its whole routing stack, the placement on
        the site grid and its rows' flips (grid_site), each row's nwell and implants (wells), every
        pair of cells side by side (abutment), and every cell check on each of our masters in it.
        The kit's masters are counted, not judged (their findings are the kit reports'). Exit code 1
        when there is any finding, 2 on a usage error.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from collections import Counter, defaultdict
from pathlib import Path

import cells as registry
from kontaktlint import kit as qa
from kontaktlint import layout_nets, tech
from kontaktlint.checks import (Finding, abutment, kit_xor, lef_vs_gds, sizing_lint, static_current,
                                tie_topology)

TOP_LINES = 20          # findings printed per check of a block
BENCH_TARGET = 20.0      # kit --bench: all checks over the kit within 20 reads of its GDS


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
    ctx = qa.Context(macros=_macros(args.lef) if args.lef else None,
                     kinds={c: registry.kind(c) for c in cells if c in registry.CELLS}, self_abutment=False)
    findings: list[Finding] = []
    nearest = []
    kit = kit_layout = None
    if not args.no_xor:
        try:
            paths = tech.pdk_paths()
        except tech.NoKit as exc:
            print(str(exc), file=sys.stderr)
            return 2
        kit_layout = layout_nets.read(paths["kit_gds"])
        kit = kit_xor.KitIndex(kit_layout)
        ctx.kit_ties = tie_topology.kit_ties_if_any()
    nets = {c: layout_nets.extract(layout, c) for c in cells}
    for cell in cells:
        got, _, _ = qa.check_nets(layout, nets[cell], ctx)
        findings += [f for items in got.values() for f in items]
        if kit is not None:
            got_xor, near = kit_xor.compare(layout, cell, kit)
            findings += got_xor
            if near is not None:
                nearest.append(near)
    # the netlist checks on our cells' schematics (the registry's): sizing lint on the logic cells,
    # static current on every cell with devices at every corner (the bound from our library's own)
    import tempfile
    ours = [c for c in cells if c in registry.CELLS]
    findings += [f for c in ours if registry.kind(c) == "logic" for f in sizing_lint.check_ours(c)[0]]
    if ours:
        with tempfile.TemporaryDirectory(prefix="kontaktlint_static_") as tmp:
            for corner in tech.CORNERS:       # the whole library in one session a corner
                currents = static_current.library_currents(corner, Path(tmp) / corner.name)
                bound = static_current.bound_from(corner, currents)
                for cell in ours:
                    findings += static_current.judge(cell, currents[cell], bound)
    # abutment: every ordered pair of the cells, and each beside the kit's neighbours both ways
    pairs = 0
    neighbours = {} if kit_layout is None else {
        n: layout_nets.extract(kit_layout, n) for n in tech.KIT_NEIGHBOURS if kit_layout.cell(n) is not None}
    for left in cells:
        for right in cells:
            n, got = abutment.check_both_ways(nets[left], nets[right])
            pairs += n
            findings += [_as_cell(f, left) for f in got]
        for other in neighbours.values():
            for a, b in ((nets[left], other), (other, nets[left])):
                n, got = abutment.check_both_ways(a, b)
                pairs += n
                findings += [_as_cell(f, left) for f in got]
    _print(findings, cells)
    for near in nearest:
        print(f"nearest kit cell of {near.cell}: {near.kit_cell} ({near.orientation}), "
              f"XOR area {near.xor_area_um2:.4f} um2")
    print(f"{len(cells)} cells, {pairs} abutment configurations ({len(neighbours)} kit neighbours), "
          f"{len(findings)} findings, {time.monotonic() - start:.1f} s")
    return 1 if findings else 0


def _as_cell(f: Finding, cell: str) -> Finding:
    """An abutment finding filed under one of the pair's cells (its detail names the pair)."""
    return Finding(f.check, f.kind, cell, f.node, f.layer, f.x, f.y, f.count, f"{f.cell}: {f.detail}")


def kit_reports(out_dir: Path, ours: Path | None = None, jobs: int = 1,
                netlists: bool = True) -> dict[str, object]:
    """Every check over the kit, one report per check in `out_dir` (and kit_xor.md with `ours`);
    netlists=False leaves out the checks on the kit's netlists (sizing lint, static current: each
    has its own test over the kit); returns the numbers (for tests)."""
    result = qa.run_kit(jobs)
    qa.write_reports(result, out_dir)
    numbers: dict[str, object] = {"cells": len(result.cells), "result": result,
                                  "compared": result.counts.get("lef_compared", 0)}
    numbers.update(result.findings)
    if netlists:     # the netlist checks over the kit's SPICE (and CDL): their own reports
        numbers["sizing_lint"] = sizing_lint.kit_report(out_dir / "kit_sizing_lint.md")
        static_current.kit_report(out_dir / "kit_static_current.md", jobs)
    if ours is not None:
        layout = layout_nets.read(tech.pdk_paths()["kit_gds"])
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
        numbers["kit_xor"] = xf
    return numbers


def _cores() -> int:
    return len(os.sched_getaffinity(0))


def run_kit(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kontaktlint kit")
    ap.add_argument("--out", type=Path, help="write the reports here (required unless --bench)")
    ap.add_argument("--ours", type=Path, help="our library GDS: also write kit_xor.md")
    ap.add_argument("--jobs", type=int, default=None, help="worker processes (default: the cores; --bench: 2)")
    ap.add_argument("--bench", action="store_true", help="time every check over the kit against one read of its GDS")
    ap.add_argument("--layout-only", action="store_true",
                    help="only the checks on the kit's layout (not sizing lint and static current on its netlists)")
    args = ap.parse_args(argv)
    if not args.bench and args.out is None:
        ap.error("--out is required (or --bench)")
    start = time.monotonic()
    try:
        if args.bench:
            jobs = args.jobs or 2
            got = qa.bench(jobs)
            print(f"kit bench: {got['cells']} cells on {jobs} workers")
            print(f"  one read of the kit GDS: {got['read_s'] * 1000:.1f} ms (fastest of {qa.READS})")
            print(f"  every check over the kit, the read, LEF and Liberty included: {got['checks_s']:.2f} s")
            for key in sorted(k for k in got if k.startswith("cpu_")):
                print(f"    CPU {key[4:-2]}: {got[key]:.2f} s")
            print(f"  ratio: {got['ratio']:.0f}x one read (target: at most {BENCH_TARGET:.0f}x)")
            return 0
        result = kit_reports(args.out, args.ours, args.jobs or _cores(), netlists=not args.layout_only)
    except tech.NoKit as exc:
        print(str(exc), file=sys.stderr)
        return 2
    print(f"kit: {result['cells']} cells; " + "; ".join(
        f"{check} {len(result[check])} findings" for check in qa.CELL_CHECKS if check in result))
    if "sizing_lint" in result:
        print(f"kit netlists: sizing_lint {result['sizing_lint']['cells']} cells, "
              f"{len(result['sizing_lint']['findings_list'])} findings; static_current in "
              f"{args.out / 'kit_static_current.md'}")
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
    ap.add_argument("--report", type=Path, help="also write the findings per check, as Markdown, here")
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
    structure = qa.block_structure(layout, result.top)
    total = len(result.findings)
    print(f"  {structure.counts['masters']} masters ({structure.counts['our_masters']} ours), "
          f"{structure.counts['pairs']} pairs of cells side by side")
    for check, items in structure.findings.items():
        total += len(items)
        kinds = Counter(f.kind for f in items)
        print(f"  {check}: {len(items)} findings" + (f" ({', '.join(f'{k} {n}' for k, n in sorted(kinds.items()))})"
                                                   if items else ""))
        for f in items[:TOP_LINES]:
            print(f"    {f.line()}")
    print("  on the kit's masters (reported, not judged here): "
          + ", ".join(f"{c} {n}" for c, n in sorted(structure.kit_masters.items())))
    print(f"{total} findings, {time.monotonic() - start:.1f} s")
    if args.report:
        lines = [f"# QA kit over the routed block {result.top}", "",
                 f"- {args.gds.name}: {result.instances} instances, {result.fets} FETs; "
                 f"{structure.counts['masters']} masters, {structure.counts['our_masters']} of them ours; "
                 f"{structure.counts['pairs']} pairs of cells side by side",
                 "- judged: the placement (site grid, rows' flips), each row's wells, every pair side by side, "
                 "the tie topology through the routing stack, and every cell check on our masters",
                 "", "| check | findings | on the kit's masters (reported, not judged) |", "|---|---|---|",
                 f"| tie_topology (block) | {len(result.findings)} | - |"]
        for check, items in structure.findings.items():
            lines.append(f"| {check} | {len(items)} | {structure.kit_masters.get(check, 0)} |")
        shown = [f for items in structure.findings.values() for f in items] + list(result.findings)
        if shown:
            lines += ["", "Findings (at most 20):", ""] + [f"- {f.line()}" for f in shown[:TOP_LINES]]
        args.report.write_text("\n".join(lines) + "\n")
    return 1 if total else 0


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "kit":
        return run_kit(argv[1:])
    if argv and argv[0] == "block":
        return run_block(argv[1:])
    return run_cells(argv)


if __name__ == "__main__":
    sys.exit(main())
