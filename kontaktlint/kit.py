"""The QA kit's runner: every check over a library's cells, one extraction a cell shared by all the
checks, the cells spread over worker processes; the report per check; the bench.

    run(layout, cells, context, jobs)  -> Result: findings per check, CPU seconds per check
    write_reports(result, out_dir)     -> reports/kit_<check>.md, one short file per check
    bench(jobs)                        -> (seconds of one read of the kit GDS, seconds of every check
                                          over the kit on `jobs` workers, read included), the ratio

The layout is read once, in the parent; the workers are forked from it and share it (no second
read). Each worker takes every jobs-th cell (the kit's cells sorted by name, so the large cells of
a family spread over the workers) and for each: one layout_nets.extract(), then every check of
CELL_CHECKS on that one CellNets.
"""
from __future__ import annotations

import multiprocessing
import time
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kontaktlint import layout_nets, tech
from kontaktlint.checks import (Finding, abutment, contact_count, grid_site, kind_table, lef_vs_gds,
                                pin_access, tie_topology, wells)

# the checks run on each cell, in this order; abutment pairs the cell with itself (check_self) here
CELL_CHECKS = ("grid_site", "wells", "pin_access", "contact_count", "lef_vs_gds", "tie_topology", "abutment")
MODULES = {"grid_site": grid_site, "wells": wells, "pin_access": pin_access, "contact_count": contact_count,
           "lef_vs_gds": lef_vs_gds, "tie_topology": tie_topology, "abutment": abutment}
WORST = 5                 # worst examples per kind in a report


@dataclass
class Context:
    """What the checks need besides the cell: the LEF macros (None: lef_vs_gds is not run), the
    registry KIND per cell (ours; None for a kit cell), the kit's tie cells from its Liberty."""

    macros: dict[str, lef_vs_gds.Macro] | None = None
    kinds: dict[str, str] = field(default_factory=dict)
    kit_ties: dict[str, dict[str, str]] | None = None
    supplies: dict[str, dict[str, str]] | None = None     # the kit's supply pins, from its Liberty
    self_abutment: bool = True


@dataclass
class Result:
    cells: list[str]
    findings: dict[str, list[Finding]]
    seconds: dict[str, float]          # CPU seconds per check (and "extract"), summed over workers
    counts: dict[str, int]             # FETs, abutment configurations, LEF shapes not checked ...
    wall: float = 0.0


def check_cell(layout: db.Layout, name: str, ctx: Context) -> tuple[dict[str, list[Finding]], dict[str, float],
                                                                   dict[str, int]]:
    """Every check of CELL_CHECKS on one cell, on one extraction."""
    t = time.process_time()
    nets = layout_nets.extract(layout, name)
    extract_s = time.process_time() - t
    out, seconds, counts = check_nets(layout, nets, ctx)
    seconds["extract"] = extract_s
    return out, seconds, counts


def check_nets(layout: db.Layout, nets: layout_nets.CellNets, ctx: Context) -> tuple[
        dict[str, list[Finding]], dict[str, float], dict[str, int]]:
    """Every check of CELL_CHECKS on one extracted cell: (findings per check, CPU s per check, counts)."""
    seconds: dict[str, float] = {}
    counts: dict[str, int] = Counter()
    out: dict[str, list[Finding]] = {}
    name = nets.cell
    kind = ctx.kinds.get(name)
    for check in CELL_CHECKS:
        t = time.process_time()
        if check in ("grid_site", "wells", "pin_access"):
            got = MODULES[check].check(nets, kind)
        elif check == "contact_count":
            got = contact_count.check(nets)
        elif check == "lef_vs_gds":
            if ctx.macros is None:
                continue
            if name in ctx.macros:
                got, skipped = lef_vs_gds.check(nets, ctx.macros[name])
                counts["lef_unchecked"] += skipped
                counts["lef_compared"] += 1
            else:
                got = [Finding("lef_vs_gds", "no_macro", name, "", "", 0.0, 0.0, None, "cell has no LEF macro")]
        elif check == "tie_topology":
            got, fets, other = tie_topology.check_nets(layout, nets, kit=ctx.kit_ties,
                                                       supplies=(ctx.supplies or {}).get(name))
            counts["fets"] += fets
            for pin, n in other:
                counts[f"other_supply_gates:{name}:{pin}"] += n
        else:
            if not ctx.self_abutment:
                continue
            n, got = abutment.check_self(nets)
            counts["abutment_configurations"] += n
        out[check] = got
        seconds[check] = time.process_time() - t
    return out, seconds, counts


_SHARED: dict[str, object] = {}      # the layout and context, set in the parent before the fork


def _work(part: list[str]) -> tuple[dict[str, list[Finding]], dict[str, float], dict[str, int]]:
    layout, ctx = _SHARED["layout"], _SHARED["ctx"]
    findings: dict[str, list[Finding]] = defaultdict(list)
    seconds: dict[str, float] = Counter()
    counts: dict[str, int] = Counter()
    for name in part:
        got, secs, cnt = check_cell(layout, name, ctx)
        for check, items in got.items():
            findings[check] += items
        seconds.update(secs)
        counts.update(cnt)
    return dict(findings), dict(seconds), dict(counts)


def run(layout: db.Layout, cells: list[str], ctx: Context, jobs: int = 1) -> Result:
    """Every check over `cells` of `layout`, on `jobs` forked workers (1: in this process)."""
    start = time.monotonic()
    jobs = max(1, min(jobs, len(cells)))
    parts = [cells[i::jobs] for i in range(jobs)]
    if jobs == 1:
        _SHARED.update(layout=layout, ctx=ctx)
        results = [_work(parts[0])]
    else:
        _SHARED.update(layout=layout, ctx=ctx)
        with multiprocessing.get_context("fork").Pool(jobs) as pool:
            results = pool.map(_work, parts)
    _SHARED.clear()
    findings: dict[str, list[Finding]] = {c: [] for c in CELL_CHECKS}
    seconds: Counter = Counter()
    counts: Counter = Counter()
    for got, secs, cnt in results:
        for check, items in got.items():
            findings[check] += items
        seconds.update(secs)
        counts.update(cnt)
    for check in findings:
        findings[check].sort(key=lambda f: (f.cell, f.kind, f.y, f.x))
    return Result(list(cells), findings, dict(seconds), dict(counts), time.monotonic() - start)


def kit_context(paths: dict[str, Path]) -> tuple[Context, list[Path]]:
    lefs = sorted(paths["kit_lef"].parent.glob("*.lef"))    # the library's LEF and its ef_ companion
    macros: dict[str, lef_vs_gds.Macro] = {}
    for lef in lefs:
        macros.update(lef_vs_gds.parse_lef(lef))
    lib = str(paths["kit_lib_tt"])
    return Context(macros=macros, kit_ties=tie_topology.liberty_ties(lib),
                   supplies=tie_topology.liberty_supplies(lib)), lefs


def run_kit(jobs: int = 1) -> Result:
    """Every check over every standard cell of the kit (GDS and LEF from tech.pdk_paths())."""
    paths = tech.pdk_paths()
    layout = layout_nets.read(paths["kit_gds"])
    ctx, _ = kit_context(paths)
    return run(layout, layout_nets.standard_cells(layout), ctx, jobs)


# --------------------------------------------------------------------------------------------
# Reports
# --------------------------------------------------------------------------------------------

def _meanings(check: str) -> dict[str, str]:
    module = MODULES[check]
    kinds = getattr(module, "KINDS", {})
    return kinds if isinstance(kinds, dict) else {k: "" for k in kinds}


def _rail_table() -> list[str]:
    widths = (1, 2, 3, 4, 5, 6, 8, 12, 16)
    return ["", "Rail mcons that fit, one a site on its track (tech.rail_mcon_tracks; the rail is shared with "
            "the neighbours and the flipped row, so the mcons stand on the site tracks):", "",
            "| sites | " + " | ".join(str(n) for n in widths) + " |",
            "|---|" + "---|" * len(widths),
            "| mcons | " + " | ".join(str(tech.rail_mcons_fit(round(n * tech.ROW.site_width, 3))) for n in widths)
            + " |"]


def report_text(check: str, result: Result, title: str | None = None) -> str:
    found = result.findings.get(check, [])
    meanings = _meanings(check)
    verdicts = getattr(MODULES[check], "KIT_VERDICT", {})
    lines = [f"# {title or check} over {tech.KIT_LIBRARY}", "",
             f"- cells checked (carrying areaid.sc): {len(result.cells)}",
             f"- cells with findings: {len({f.cell for f in found})}; findings: {len(found)}",
             f"- rules: kontaktlint/checks/{check}.py (its time: `python3 -m kontaktlint kit --bench`)"]
    if check == "lef_vs_gds":
        lines.append(f"- cells with a LEF macro: {result.counts.get('lef_compared', 0)}; LEF shapes on layers "
                     f"without a GDS layer in tech.LAYERS (pwell, met2..), not checked: "
                     f"{result.counts.get('lef_unchecked', 0)}")
    if check == "tie_topology":
        ties = tie_topology.kit_ties_if_any()
        tie_cells = sorted(c for c in ties if c in result.cells)
        other = sorted(k.split(":")[1:] + [n] for k, n in result.counts.items() if k.startswith("other_supply_gates:"))
        lines += [f"- FETs extracted: {result.counts.get('fets', 0)}",
                  "- tie cells (an output with a constant function in the kit's Liberty): "
                  + (", ".join(f"{tech.kit_short(c)} ({', '.join(f'{p}={v}' for p, v in sorted(ties[c].items()))})"
                               for c in tie_cells) or "none"),
                  f"- rails are the nets named {', '.join(tie_topology.POWER + tie_topology.GROUND)}; gates on "
                  "other supply pins of the Liberty (not rails by the rule, not judged): "
                  + (", ".join(f"{tech.kit_short(c)} {n} on {p}" for c, p, n in other) or "none")]
    if check == "abutment":
        lines.append(f"- each cell beside, above and below a copy of itself: "
                     f"{result.counts.get('abutment_configurations', 0)} configurations")
    lines += [""] + kind_table(found, meanings, verdicts)
    by_kind: dict[str, list[Finding]] = defaultdict(list)
    for f in found:
        by_kind[f.kind].append(f)
    for kind in sorted(by_kind):
        per_cell = Counter(f.cell for f in by_kind[kind])
        lines += ["", f"## {kind}", "", f"Worst examples (the {WORST} cells with most findings of this kind):", ""]
        for cell, n in per_cell.most_common(WORST):
            first = next(f for f in by_kind[kind] if f.cell == cell)
            lines.append(f"- {tech.kit_short(cell)} ({n}): {first.line()}")
    if check == "contact_count":
        lines += _rail_table()
    return "\n".join(lines) + "\n"


def write_reports(result: Result, out_dir: Path) -> list[Path]:
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for check in CELL_CHECKS:
        if check not in result.findings:
            continue
        path = out_dir / f"kit_{check}.md"
        path.write_text(report_text(check, result))
        written.append(path)
    return written


# --------------------------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------------------------
READS = 5       # the read of the kit GDS is timed this many times; the fastest counts


def bench(jobs: int = 2) -> dict[str, float]:
    """Time one read of the kit GDS (the fastest of READS) and, in the same run, every check over
    every kit cell on `jobs` workers, reading the GDS, the LEF and the Liberty included."""
    paths = tech.pdk_paths()
    reads = []
    for _ in range(READS):
        t = time.perf_counter()
        layout_nets.read(paths["kit_gds"])
        reads.append(time.perf_counter() - t)
    t = time.perf_counter()
    result = run_kit(jobs)
    total = time.perf_counter() - t
    out = {"read_s": min(reads), "checks_s": total, "ratio": total / min(reads), "cells": len(result.cells),
           "jobs": jobs}
    out.update({f"cpu_{k}_s": v for k, v in result.seconds.items()})
    return out


# --------------------------------------------------------------------------------------------
# A placed and routed block
# --------------------------------------------------------------------------------------------
@dataclass
class BlockStructure:
    findings: dict[str, list[Finding]]          # placement-level, and our masters' cell checks
    kit_masters: dict[str, int]                 # check -> findings on the kit's masters (reported)
    counts: dict[str, int]


def block_structure(layout: db.Layout, top: str | None = None, ours: set[str] | None = None) -> BlockStructure:
    """The structural checks of a block: the site grid and the rows' flips (grid_site.check_placement),
    each row's nwell and implants (wells.check_rows), every pair side by side (abutment.check_block),
    and every cell check on each master carrying areaid.sc: judged for our masters (`ours`: the
    registry's cells; default: every cell named with our library's prefix), counted for the kit's."""
    top_cell = layout_nets.top_cell(layout, top)
    if ours is None:
        ours = {c.name for c in layout.each_cell() if c.name.startswith(tech.LIBRARY + "__")}
    found: dict[str, list[Finding]] = {c: [] for c in CELL_CHECKS}
    found["grid_site"] += grid_site.check_placement(layout, top_cell.name)
    found["wells"] += wells.check_rows(layout, top_cell.name)
    pairs, got = abutment.check_block(layout, top_cell.name)
    found["abutment"] += got
    area = layout.find_layer(*tech.LAYERS["areaid_sc"])
    masters = sorted(layout.cell(i).name for i in top_cell.called_cells()
                     if area is not None and not layout.cell(i).bbox_per_layer(area).empty())
    kinds = {}
    try:
        import cells as registry
        kinds = {c: registry.kind(c) for c in masters if c in registry.CELLS}
    except ImportError:
        pass
    ctx = Context(kinds=kinds, kit_ties=tie_topology.kit_ties_if_any())
    kit_masters: Counter = Counter()
    for name in masters:
        got_cell, _, _ = check_cell(layout, name, ctx)
        for check, items in got_cell.items():
            if name in ours:
                found[check] += items
            else:
                kit_masters[check] += len(items)
    counts = {"pairs": pairs, "masters": len(masters), "our_masters": sum(m in ours for m in masters)}
    return BlockStructure(found, dict(kit_masters), counts)
