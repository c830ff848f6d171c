"""QA checks of kontaktlint. Every check returns a list of Finding.

contact_count (redundant contacts), lef_vs_gds, kit_xor, tie_topology (tie outputs driven through a
FET's diffusion, no FET gate on a rail; also over a whole block GDS)."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Finding:
    check: str              # "contact_count", "lef_vs_gds", "kit_xor"
    kind: str               # what went wrong, e.g. "single_licon_diff"
    cell: str
    node: str               # net name (label or generated "$n"), or "" when not about a node
    layer: str              # tech.LAYERS key (or derived layer name) the finding is on
    x: float                # location in um (cell coordinates)
    y: float
    count: int | None = None
    detail: str = ""

    def line(self) -> str:
        where = f"({self.x:.3f}, {self.y:.3f})"
        count = "" if self.count is None else f" count={self.count}"
        node = f" node={self.node}" if self.node else ""
        detail = f"  {self.detail}" if self.detail else ""
        return f"{self.kind}: {self.cell}{node} layer={self.layer} at {where}{count}{detail}"


def over_cells(check, layout, cells: list[str] | None = None, kinds: dict[str, str] | None = None,
               ) -> tuple[int, list[Finding]]:
    """Run a cell check `check(nets)` (or `check(nets, kind)` with `kinds`) over `cells` of `layout`
    (default: every cell with areaid.sc, else every top cell): (cells checked, findings). The kit
    runner (kontaktlint.kit) shares one extraction between the checks; this is one check alone."""
    from kontaktlint import layout_nets
    names = cells if cells is not None else layout_nets.standard_cells(layout)
    findings: list[Finding] = []
    for name in names:
        nets = layout_nets.extract(layout, name)
        findings += check(nets) if kinds is None else check(nets, kinds.get(name))
    return len(names), findings


def kind_table(findings: list[Finding], meanings: dict[str, str], verdicts: dict[str, str]) -> list[str]:
    """The Markdown table of a kit report: findings and cells by kind, what each kind means, and the
    verdict on the kit (at fault, or a rule the check lacks)."""
    lines = ["| kind | findings | cells | what it means | kit at fault, or a rule the check lacks |",
             "|---|---|---|---|---|"]
    kinds = sorted({f.kind for f in findings})
    for kind in kinds:
        got = [f for f in findings if f.kind == kind]
        lines.append(f"| {kind} | {len(got)} | {len({f.cell for f in got})} | {meanings.get(kind, '')} | "
                     f"{verdicts.get(kind, '')} |")
    if not kinds:
        lines.append("| (none) | 0 | 0 | | |")
    return lines
