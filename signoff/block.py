"""A block placed and routed by OpenROAD-flow-scripts (platform sky130hd) with the kontakt_sc cells,
then signed off on its merged GDS.

The block (signoff/orfs/): kontakt_ring, a Johnson counter of kit flip-flops with 21
kontakt_sc__inv_2 between the stages and kontakt_sc__tap_1 as the only well tap.

`run_block(repo, gds_dir, run)` runs, each in its own folder under run/:
  flow/         `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=signoff/orfs/config.mk WORK_HOME=flow
                NUM_CORES=<nproc>` (plain make, once)
  odb/          openroad: 6_final.odb -> pwr.v (with supply pins) and masters.txt (instances per master)
  magic_drc/    Magic drc(full) on a flattened copy of 6_final.gds (signoff.magic.drc)
  klayout_drc/  the kit deck sky130A_mr.drc, pins copied from datatype 16 to 20 first
                (signoff.klayout_drc.drc)
  extract/      Magic LVS extraction of 6_final.gds, cells read-only from the GDS
  lvs/          netgen: layout netlist against kit SPICE + our cells' SPICE + pwr.v, kit setup
and writes run/block.json (results, counts, wall times per step). A failing sign-off step is recorded
there (its "error") and the next step still runs; a failing flow raises BlockError.

CLI: `python3 -m signoff.block RUN_DIR` (repo = this checkout, GDS from build/gds).
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import cells

from kontaktlint import tech
from signoff import klayout_drc, magic
from signoff.magic import ToolError, run_tool, tool_env

TOP = "kontakt_ring"
PLATFORM = "sky130hd"
INV = "kontakt_sc__inv_2"
TAP = "kontakt_sc__tap_1"
KIT_TAP_PATTERN = re.compile(r"^sky130_fd_sc_hd__tapvpwrvgnd")
MIN_INVS = 20
MATCH = re.compile(r"^Final result: Circuits match uniquely\.\s*$", re.M)

HERE = Path(__file__).resolve().parent
ORFS = HERE / "orfs"


class BlockError(RuntimeError):
    """The flow did not finish with a routed GDS."""


def nproc() -> int:
    """CPUs this process may run on (what `nproc` prints, taskset included)."""
    return len(os.sched_getaffinity(0))


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise BlockError("FLOW_HOME is not set to an OpenROAD-flow-scripts flow/ folder")
    return Path(home)


def results_dir(flow: Path) -> Path:
    return flow / "results" / PLATFORM / TOP / "base"


def run_flow(repo: Path, gds_dir: Path, flow: Path, num_cores: int) -> Path:
    """Plain `make` once in flow/ (WORK_HOME); return the routed, merged 6_final.gds."""
    flow.mkdir(parents=True, exist_ok=True)
    env = tool_env(KONTAKT_REPO=Path(repo).resolve(), KONTAKT_GDS=Path(gds_dir).resolve(),
                   KONTAKT_TAP_DISTANCE=repr(float(tech.tap_distance_um)))
    cmd = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={Path(repo).resolve() / 'signoff' / 'orfs' / 'config.mk'}",
           f"WORK_HOME={flow}", f"NUM_CORES={num_cores}"]
    with open(flow / "make.log", "w") as log:
        proc = subprocess.run(cmd, cwd=flow, env=env, stdin=subprocess.DEVNULL, stdout=log,
                              stderr=subprocess.STDOUT)
    gds = results_dir(flow) / "6_final.gds"
    if proc.returncode != 0 or not gds.exists():
        tail = "\n".join((flow / "make.log").read_text(errors="replace").splitlines()[-30:])
        raise BlockError(f"ORFS flow failed (exit {proc.returncode}) in {flow}; log {flow / 'make.log'}:\n{tail}")
    return gds


def export_odb(odb: Path, run: Path) -> tuple[Path, dict[str, dict]]:
    """pwr.v (write_verilog -include_pwr_gnd) and {master: {"type", "count", "tapcell"}} of the
    final ODB ("tapcell": instances inserted by tapcell, named TAP_*)."""
    run = Path(run).resolve()
    pwr_v, masters, routing = run / "pwr.v", run / "masters.txt", run / "routing.txt"
    run_tool(["openroad", "-exit", "-no_init", str(ORFS / "export_odb.tcl")], run, "openroad.log",
             tool_env(KONTAKT_ODB=Path(odb).resolve(), KONTAKT_PWR_V=pwr_v, KONTAKT_MASTERS=masters,
                      KONTAKT_ROUTING=routing),
             [pwr_v, masters, routing])
    table = {}
    for line in masters.read_text().splitlines():
        name, kind, count, taps = line.split()
        table[name] = {"type": kind, "count": int(count), "tapcell": int(taps)}
    return pwr_v, table


def routing(run: Path) -> dict[str, bool]:
    """{signal net: has a routed wire} from export_odb's routing.txt."""
    return {name: flag == "1" for _, name, flag in
            (line.split() for line in (Path(run) / "routing.txt").read_text().splitlines())}


def extract(gds: Path, run: Path) -> Path:
    run = Path(run).resolve()
    out = run / f"{TOP}.spice"
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.pdk_paths()["magicrc"]),
           str(ORFS / "magic_extract.tcl")]
    run_tool(cmd, run, "magic_extract.log",
             tool_env(KONTAKT_GDS_IN=Path(gds).resolve(), KONTAKT_TOP=TOP, KONTAKT_SPICE_OUT=out), [out])
    return out


def cell_spice(repo: Path) -> list[Path]:
    """Every cell's SPICE: the kit library, then ours (inv, tap)."""
    repo = Path(repo).resolve()
    ours = [cells.view(cell, "spice") for cell in cells.CELLS]
    for cell in (INV, TAP):
        if not any(p.stem == cell for p in ours):
            raise ToolError(f"no SPICE for {cell} under {repo / 'cells'}")
    return [tech.pdk_paths()["kit_spice"], *ours]


def lvs(layout_spice: Path, spice: list[Path], pwr_v: Path, run: Path) -> tuple[bool, Path]:
    run = Path(run).resolve()
    report = run / "lvs.out"
    env = tool_env(KONTAKT_TOP=TOP, KONTAKT_LAYOUT_SPICE=Path(layout_spice).resolve(),
                   KONTAKT_CELL_SPICE=" ".join(str(Path(p).resolve()) for p in spice),
                   KONTAKT_PWR_V=Path(pwr_v).resolve(),
                   KONTAKT_NETGEN_SETUP=tech.pdk_paths()["netgen_setup"], KONTAKT_LVS_OUT=report)
    run_tool(["netgen", "-batch", "source", str(ORFS / "netgen_lvs.tcl")], run, "netgen.log", env, [report])
    text = report.read_text(errors="replace")
    if "Final result" not in text:
        raise ToolError(f"netgen wrote no final result into {report}")
    return bool(MATCH.search(text)), report


def run_block(repo: Path, gds_dir: Path, run: Path, num_cores: int | None = None) -> dict[str, Path]:
    """Run the flow once, then sign off its GDS; return the paths of the products (see module doc).
    The results are in paths["summary"] (block.json)."""
    repo, gds_dir, run = Path(repo).resolve(), Path(gds_dir).resolve(), Path(run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    num_cores = num_cores or nproc()
    summary: dict = {"top": TOP, "num_cores": num_cores, "seconds": {}, "errors": {}}
    paths: dict[str, Path] = {"summary": run / "block.json"}

    def step(name, fn, *args):
        t0 = time.monotonic()
        try:
            return fn(*args)
        except (ToolError, OSError, ValueError) as exc:
            summary["errors"][name] = str(exc)
            return None
        finally:
            summary["seconds"][name] = round(time.monotonic() - t0, 1)

    t0 = time.monotonic()
    try:
        gds = run_flow(repo, gds_dir, run / "flow", num_cores)
    finally:
        summary["seconds"]["flow"] = round(time.monotonic() - t0, 1)
        paths["summary"].write_text(json.dumps(summary, indent=1))
    res = results_dir(run / "flow")
    paths.update(flow_log=run / "flow" / "make.log", gds=gds, odb=res / "6_final.odb")

    exported = step("odb", export_odb, paths["odb"], run / "odb")
    if exported:
        paths["pwr_v"], masters = exported
        paths["masters"] = run / "odb" / "masters.txt"
        summary["masters"] = masters
        nets = routing(run / "odb")
        summary["signal_nets"] = len(nets)
        summary["unrouted_nets"] = sorted(n for n, ok in nets.items() if not ok)
        paths["route_drc"] = run / "flow" / "reports" / PLATFORM / TOP / "base" / "5_route_drc.rpt"

    errs = step("magic_drc", magic.drc, gds, TOP, run / "magic_drc")
    paths["magic_drc"] = run / "magic_drc" / "drc.out"
    if errs is not None:
        summary["magic_drc"] = [[why, list(box)] for why, box in errs]

    counts = step("klayout_drc", lambda: klayout_drc.drc(gds, TOP, run / "klayout_drc", pins16to20=True))
    paths["klayout_drc"] = run / "klayout_drc" / f"{TOP}.lyrdb"
    if counts is not None:
        summary["klayout_drc"] = counts

    lay = step("extract", extract, gds, run / "extract")
    if lay and exported:
        paths["layout_spice"] = lay
        matched = step("lvs", lambda: lvs(lay, cell_spice(repo), paths["pwr_v"], run / "lvs"))
        paths["lvs"] = run / "lvs" / "lvs.out"
        if matched is not None:
            summary["lvs_match"] = matched[0]
    summary["seconds"]["total"] = round(sum(summary["seconds"].values()), 1)
    paths["summary"].write_text(json.dumps(summary, indent=1))
    return paths


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python3 -m signoff.block RUN_DIR", file=sys.stderr)
        return 2
    repo = HERE.parent
    paths = run_block(repo, repo / "build" / "gds", Path(argv[0]))
    print(paths["summary"].read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
