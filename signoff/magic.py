"""Magic drivers: full-style DRC, LVS and R+C extraction, LEF abstracts.

Every function runs Magic in batch mode with the run folder as its working directory (Magic writes
.ext files there) and one of the committed scripts in signoff/magic/*.tcl; the parameters travel in
KL_* environment variables. A failed run raises ToolError with the tail of Magic's log.

CLI: `python3 -m signoff.magic lef GDS_DIR CELLS_DIR` (e.g. `lef build/gds cells`) rewrites the
committed LEF views CELLS_DIR/inv/kontakt_sc__inv_2.lef and CELLS_DIR/tap/kontakt_sc__tap_1.lef.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import cells
from kontaktlint import tech

SCRIPTS = Path(__file__).resolve().parent / "magic"
REPO = Path(__file__).resolve().parent.parent

Box = tuple[float, float, float, float]   # x1, y1, x2, y2 in um

# The rails abut (SHAPE ABUTMENT); every pin's direction and use come from the cell's source (cells.pins).
ABUTMENT_PINS = ("VPWR", "VGND")


class ToolError(RuntimeError):
    """A sign-off tool failed or did not write its output."""


def tool_env(**params: str | Path) -> dict[str, str]:
    """Environment for Magic/netgen/KLayout: the kit location, TMPDIR, TERM and KL_* parameters."""
    kit = tech.pdk_paths()
    env = dict(os.environ, PDK_ROOT=str(kit["root"]), PDK=kit["pdk"].name, TMPDIR="/tmp",
               TERM=os.environ.get("TERM") or "xterm")
    if env["TERM"] == "dumb":
        env["TERM"] = "xterm"
    env.update({k: str(v) for k, v in params.items()})
    return env


def run_tool(cmd: list[str], run: Path, log_name: str, env: dict[str, str],
             outputs: list[Path]) -> str:
    """Run cmd in run/, log to run/log_name, raise ToolError unless it exits 0 and writes outputs."""
    run.mkdir(parents=True, exist_ok=True)
    for out in outputs:                    # no stale result may pass for a fresh one
        out.unlink(missing_ok=True)
    proc = subprocess.run(cmd, cwd=run, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, errors="replace")
    log = proc.stdout + proc.stderr
    (run / log_name).write_text(log)
    missing = [str(p) for p in outputs if not p.exists()]
    if proc.returncode != 0 or missing:
        tail = "\n".join(log.splitlines()[-25:])
        what = f"exit code {proc.returncode}" if proc.returncode else "missing " + ", ".join(missing)
        raise ToolError(f"{cmd[0]} failed in {run} ({what}); log {run / log_name}:\n{tail}")
    return log


def _magic(script: str, run: Path, outputs: list[str], **params: str | Path) -> str:
    """Run signoff/magic/<script> in run/; a Tcl error in the script leaves its outputs unwritten."""
    run = Path(run).resolve()
    rcfile = tech.pdk_paths()["magicrc"]
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPTS / script)]
    params = {k: Path(v).resolve() if isinstance(v, Path) else v for k, v in params.items()}
    log = run_tool(cmd, run, script.replace(".tcl", ".log"), tool_env(**params),
                   [run / o for o in outputs])
    return log


def drc(gds: Path, top: str, run: Path) -> list[tuple[str, Box]]:
    """Magic drc(full) on a flattened copy of top: one (rule message, box in um) per error box."""
    _magic("drc.tcl", run, ["drc.out"], KL_GDS=Path(gds), KL_TOP=top)
    lines = (Path(run) / "drc.out").read_text().splitlines()
    count = int(lines[0].split()[1])
    scale = float(lines[1].split()[1])    # um per Magic internal unit
    errors = []
    for line in lines[2:]:
        coords, why = line.split("\t", 1)
        box = tuple(round(int(c) * scale, 3) for c in coords.split())
        errors.append((why, box))
    # `drc list count total` counts merged error tiles, not boxes: it must agree on zero vs non-zero.
    if (count == 0) != (not errors):
        raise ToolError(f"magic DRC in {run}: count total {count} disagrees with {len(errors)} boxes")
    return errors


def extract_lvs(gds: Path, top: str, schematic_spice: Path, run: Path) -> Path:
    """Device-level netlist run/TOP.spice for LVS, ports in the schematic's order."""
    _magic("extract.tcl", run, [f"{top}.spice"], KL_GDS=Path(gds), KL_TOP=top,
           KL_SPICE=Path(schematic_spice), KL_MODE="lvs")
    return Path(run).resolve() / f"{top}.spice"


def extract_rc(gds: Path, top: str, schematic_spice: Path, run: Path, resistance: bool = True) -> Path:
    """Parasitic netlist run/TOP.pex.spice (R and C, or C only), ports in the schematic's order."""
    _magic("extract.tcl", run, [f"{top}.pex.spice"], KL_GDS=Path(gds), KL_TOP=top,
           KL_SPICE=Path(schematic_spice), KL_MODE="rc" if resistance else "c")
    return Path(run).resolve() / f"{top}.pex.spice"


def write_lef(gds: Path, top: str, schematic_spice: Path, run: Path,
              pin_info: dict[str, tuple[str, str]], lef_class: str = "CORE") -> Path:
    """LEF abstract run/TOP.lef: CLASS lef_class (CORE, or CORE WELLTAP for a tap), SITE unithd,
    pin DIRECTION/USE from pin_info ({pin: (input|output|inout, signal|power|ground)}),
    VPWR/VGND SHAPE ABUTMENT."""
    pins = " ".join("{%s %s %s %s}" % (name, direction, use,
                                       "abutment" if name in ABUTMENT_PINS else "-")
                    for name, (direction, use) in pin_info.items())
    _magic("lef.tcl", run, [f"{top}.lef"], KL_GDS=Path(gds), KL_TOP=top,
           KL_SPICE=Path(schematic_spice), KL_PINS=pins, KL_CLASS=lef_class)
    # Magic 8.3 writes no date, tool version or comment line into the LEF: no normalising needed
    # (tests/test_50_lef.py compares byte for byte and fails if that ever changes).
    return Path(run).resolve() / f"{top}.lef"


def regenerate_lefs(gds_dir: Path, cells_dir: Path, run: Path | None = None) -> list[Path]:
    """Write cells_dir/<inv|tap>/<cell>.lef from gds_dir/<cell>.gds (the committed LEF views);
    the schematic for the port order is cells_dir/<inv|tap>/<cell>.spice."""
    run = Path(run) if run else REPO / "build" / "run" / "lef"
    written = []
    for cell, family in cells.CELLS.items():
        cell_dir = Path(cells_dir) / family
        lef = write_lef(Path(gds_dir) / f"{cell}.gds", cell, cell_dir / f"{cell}.spice",
                        run / cell, cells.pins(cell), cells.lef_class(cell))
        target = cell_dir / f"{cell}.lef"
        target.write_text(lef.read_text())
        written.append(target)
    return written


def main(argv: list[str]) -> int:
    if len(argv) != 3 or argv[0] != "lef":
        print("usage: python3 -m signoff.magic lef GDS_DIR CELLS_DIR", file=sys.stderr)
        return 2
    for path in regenerate_lefs(Path(argv[1]), Path(argv[2])):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
