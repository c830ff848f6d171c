"""netgen LVS driver: layout netlist against schematic netlist with the kit's setup file."""
from __future__ import annotations

import re
from pathlib import Path

from kontaktlint import tech
from signoff.magic import ToolError, run_tool, tool_env

MATCH = re.compile(r"^Final result: Circuits match uniquely\.\s*$", re.M)


def lvs(layout_spice: Path, top: str, schematic_spice: Path, run: Path) -> tuple[bool, Path]:
    """Compare subckt top of both netlists; True only on `Final result: Circuits match uniquely.`
    (netgen exits 0 on a mismatch too). The report is run/lvs.out."""
    run = Path(run).resolve()
    report = run / "lvs.out"
    cmd = ["netgen", "-batch", "lvs",
           f"{Path(layout_spice).resolve()} {top}", f"{Path(schematic_spice).resolve()} {top}",
           str(tech.pdk_paths()["netgen_setup"]), str(report)]
    run_tool(cmd, run, "netgen.log", tool_env(), [report])
    text = report.read_text()
    if "Final result" not in text:
        raise ToolError(f"netgen wrote no final result into {report}")
    return bool(MATCH.search(text)), report
