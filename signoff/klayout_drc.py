"""Driver for the kit's KLayout DRC deck (sky130A_mr.drc) with every rule group switched on."""
from __future__ import annotations

import shutil
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from kontaktlint import tech
from signoff.magic import ToolError, run_tool, tool_env

PIN_DATATYPE = 16       # the flow's GDS carries pins here only ...
DRAWN_DATATYPE = 20     # ... while the deck reads pins from the drawn layer


def copy_pins_to_drawn(src: Path, dst: Path) -> Path:
    """Write dst: src with every shape on (layer, 16) also on (layer, 20)."""
    layout = db.Layout()
    layout.read(str(src))
    pins = [(i, info) for i, info in zip(layout.layer_indexes(), layout.layer_infos())
            if info.datatype == PIN_DATATYPE]
    for index, info in pins:
        target = layout.layer(info.layer, DRAWN_DATATYPE)
        for cell in layout.each_cell():
            cell.shapes(target).insert(cell.shapes(index))
    layout.write(str(dst))
    return dst


def drc(gds: Path, top: str, run: Path, pins16to20: bool = False) -> dict[str, int]:
    """Run the deck with feol, beol, offgrid on (thr=1) in run/; return {rule: error count}
    (an empty dict means clean). pins16to20: check a copy with pin shapes also on datatype 20."""
    run = Path(run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    gds = Path(gds).resolve()
    if not gds.exists():
        raise ToolError(f"klayout DRC: {gds} does not exist")
    checked = run / f"{top}.gds"
    if pins16to20:
        copy_pins_to_drawn(gds, checked)
    elif gds != checked:
        shutil.copyfile(gds, checked)
    report = run / f"{top}.lyrdb"       # absolute: a relative path silently writes nothing
    cmd = ["klayout", "-b", "-r", str(tech.pdk_paths()["klayout_drc"]),
           "-rd", f"input={checked}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"]
    run_tool(cmd, run, "klayout_drc.log", tool_env(), [report])
    db_ = rdb.ReportDatabase("drc")
    db_.load(str(report))
    counts: dict[str, int] = {}
    for item in db_.each_item():
        rule = db_.category_by_id(item.category_id()).name()
        counts[rule] = counts.get(rule, 0) + 1
    return counts
