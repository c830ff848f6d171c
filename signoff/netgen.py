"""netgen LVS driver: layout netlist against schematic netlist with the kit's setup file."""
from __future__ import annotations

import re
from pathlib import Path

from kontaktlint import tech
from signoff.magic import ToolError, run_tool, tool_env

MATCH = re.compile(r"^Final result: Circuits match uniquely\.\s*$", re.M)


PROPERTY_ERRORS = re.compile(r"^Property errors were found\.", re.M)


def lvs(layout_spice: Path, top: str, schematic_spice: Path, run: Path) -> tuple[bool, Path]:
    """Compare subckt top of both netlists; True only on `Final result: Circuits match uniquely.`
    with no `Property errors were found.` (a device of the wrong width or area: netgen still calls the
    circuits a unique match, and exits 0 on a mismatch too). The report is run/lvs.out."""
    run = Path(run).resolve()
    report = run / "lvs.out"
    cmd = ["netgen", "-batch", "lvs",
           f"{Path(layout_spice).resolve()} {top}", f"{Path(schematic_spice).resolve()} {top}",
           str(tech.pdk_paths()["netgen_setup"]), str(report)]
    run_tool(cmd, run, "netgen.log", tool_env(), [report])
    text = report.read_text()
    if "Final result" not in text:
        raise ToolError(f"netgen wrote no final result into {report}")
    return bool(MATCH.search(text)) and not PROPERTY_ERRORS.search(text), report


def subckt(spice: Path, top: str) -> tuple[list[str], list[str]]:
    """(ports, element lines) of `.subckt top` in a SPICE file (continuation lines joined; parameters
    on the .subckt line are not ports)."""
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    body = re.search(rf"^\.subckt\s+{re.escape(top)}\b(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ToolError(f"no .subckt {top} in {spice}")
    elements = [l.strip() for l in body.group(2).splitlines() if l.strip() and l.strip()[0] not in "*."]
    return [w for w in body.group(1).split() if "=" not in w], elements


def device_free_match(layout_spice: Path, top: str, schematic_spice: Path) -> bool:
    """LVS for a cell without devices (a well tap). netgen reports such a cell as `Not checked`
    and calls the pin lists equivalent even when VPWR and VGND are shorted; here the extracted
    subckt must have exactly the schematic's ports in the same order (a short merges two ports)
    and, like the schematic, no element."""
    lay_ports, lay_elems = subckt(layout_spice, top)
    sch_ports, sch_elems = subckt(schematic_spice, top)
    if sch_elems:
        raise ValueError(f"{schematic_spice}: {top} has devices, use lvs()")
    return lay_ports == sch_ports and not lay_elems
