"""A block placed and routed by OpenROAD-flow-scripts (platform sky130hd) with the kontakt_sc cells,
then signed off on its merged GDS.

The block (signoff/orfs/): kontakt_gcd, OpenROAD-flow-scripts' own gcd (read from $FLOW_HOME, never
copied) under a thin wrapper with a constant output, synthesized with the kit's inverters and tie
cell dont_use: every inverter, the well tap, the fill and decap cells and both tie cells are ours,
each taken from the cell registry by its role (roles()).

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

`run_block(..., flow=FLOW)` signs off an existing flow folder (read only) instead of running the flow.

The block's spec (signoff/orfs/block_spec.toml, `load_spec`) states the constraints once;
constraint.sdc is written by hand from it and `compare_spec` checks it against what the tools read:
  `sdc_values`     OpenSTA reading an SDC (constraint.sdc, the flow's 6_final.sdc) and writing it back
  `flow_config`    the flow's variables (`make ... print-VAR`)
  `timing`         openroad on the routed 6_final.odb: OpenRCX extraction with the platform's rules
                   (SPEF into the run folder), read at every corner of the spec with that corner's
                   Liberty files; WNS/TNS for setup and hold, limit checks, worst paths, and what the
                   session timed with (its SDC, the PVT of the Liberty each scene used)

CLI: `python3 -m signoff.block RUN_DIR` (repo = this checkout, GDS from build/gds);
     `python3 -m signoff.block timing-report [RUN_DIR] OUT.md`: times the routed block of RUN_DIR
     (a run_block folder, e.g. build/run/block that the tests leave; its flow is run there first if
     it has none; default build/run/block_report) and writes the short report OUT.md.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import time
import tomllib
from itertools import permutations
from pathlib import Path

import cells

from kontaktlint import tech
from signoff import klayout_drc, magic, netgen
from signoff.magic import ToolError, run_tool, tool_env

TOP = "kontakt_gcd"
PLATFORM = "sky130hd"
INV = "kontakt_sc__inv_2"
TAP = "kontakt_sc__tap_1"
KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_TAP_PATTERN = re.compile(r"^sky130_fd_sc_hd__tapvpwrvgnd")
KIT_FILL_PATTERN = re.compile(r"^sky130_fd_sc_hd__(fill|decap)_")
MIN_SIGNAL_NETS = 100     # gcd has some 300 signal nets; a block that lost its logic has few
MATCH = re.compile(r"^Final result: Circuits match uniquely\.\s*$", re.M)

HERE = Path(__file__).resolve().parent
ORFS = HERE / "orfs"
SPEC = ORFS / "block_spec.toml"
WRAPPER_V = ORFS / "kontakt_gcd.v"


class BlockError(RuntimeError):
    """The flow did not finish with a routed GDS."""


class LibraryError(BlockError):
    """The library lacks a cell of a role the block needs, or a view of one of its cells."""


def nproc() -> int:
    """CPUs this process may run on (what `nproc` prints, taskset included)."""
    return len(os.sched_getaffinity(0))


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise BlockError("FLOW_HOME is not set to an OpenROAD-flow-scripts flow/ folder")
    return Path(home)


def gcd_source() -> Path:
    """ORFS's gcd, read where the flow ships it (never copied into this repository)."""
    path = flow_home() / "designs" / "src" / "gcd" / "gcd.v"
    if not path.exists():
        raise BlockError(f"no gcd source at {path}")
    return path


def results_dir(flow: Path) -> Path:
    return flow / "results" / PLATFORM / TOP / "base"


# --------------------------------------------------------------------------------------------
# Which of our cells plays which role: read from the cell registry, never typed
# --------------------------------------------------------------------------------------------
def _tie(level: str) -> tuple[str, str]:
    """(cell, output pin) of the tie cell whose output FUNCTION is the constant `level` ("1"/"0");
    its LEF_CLASS must agree (CORE TIEHIGH / CORE TIELOW) where it names a tie class."""
    word, other = ("TIEHIGH", "TIELOW") if level == "1" else ("TIELOW", "TIEHIGH")
    found = []
    for cell in cells.of_kind("tie"):
        outs = [pin for pin, f in cells.function(cell).items()
                if f.strip() == level and cells.pins(cell).get(pin, ("",))[0] == "output"]
        lef = cells.lef_class(cell).split()
        if outs and other in lef:
            raise LibraryError(f"{cell}: output {outs[0]} is constant {level} but LEF CLASS is {' '.join(lef)}")
        if not outs and word in lef:
            raise LibraryError(f"{cell}: LEF CLASS {' '.join(lef)} but no output of FUNCTION {level!r}")
        if outs:
            found.append((cells.module(cell).SITES, cell, outs[0]))
    if not found:
        what = "tie-high" if level == "1" else "tie-low"
        raise LibraryError(f"no {what} cell in the library (a cell of KIND 'tie' with an output of "
                           f"FUNCTION {level!r})")
    _, cell, pin = min(found)
    return cell, pin


def _is_inverter(fn: dict[str, str], inputs: list[str]) -> bool:
    if len(fn) != 1 or len(inputs) != 1:
        return False
    expr = re.sub(r"\s+", "", next(iter(fn.values())))
    return expr in (f"!{inputs[0]}", f"(!{inputs[0]})", f"{inputs[0]}'", f"({inputs[0]}')")


def roles() -> dict:
    """Our cells by role, from the registry: {"tap": cell, "fill": [cells], "tiehi": (cell, pin),
    "tielo": (cell, pin), "inverters": [cells]}. A missing role raises LibraryError."""
    taps = cells.of_kind("tap")
    if not taps:
        raise LibraryError("no tap cell in the library (a cell of KIND 'tap')")
    if len(taps) > 1:
        raise LibraryError(f"more than one tap cell in the library: {taps}")
    fill = cells.of_kind("fill", "decap")
    if not cells.of_kind("fill"):
        raise LibraryError("no fill cell in the library (a cell of KIND 'fill')")
    if not cells.of_kind("decap"):
        raise LibraryError("no decap cell in the library (a cell of KIND 'decap')")
    if min(cells.module(c).SITES for c in fill) != 1:
        raise LibraryError(f"no 1-site fill cell among {fill}: filler placement cannot close every gap")
    invs = [c for c in cells.of_kind("logic")
            if _is_inverter(cells.function(c), cells.signal_pins(c, "input"))]
    if not invs:
        raise LibraryError("no inverter in the library (a logic cell of FUNCTION !A)")
    # fill cells largest first, as filler_placement tries them
    fill = sorted(fill, key=lambda c: (-cells.module(c).SITES, c))
    return {"tap": taps[0], "fill": fill, "tiehi": _tie("1"), "tielo": _tie("0"), "inverters": invs}


_LIB_CELL = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', re.M)


def _liberty_cells(text: str) -> dict[str, str]:
    """{cell: its group text} of a Liberty file (cell groups at library level)."""
    starts = [(m.group(1), m.start()) for m in _LIB_CELL.finditer(text)]
    return {name: text[a:(starts[i + 1][1] if i + 1 < len(starts) else len(text))]
            for i, (name, a) in enumerate(starts)}


def _truth(function: str, inputs: list[str]) -> tuple[int, ...]:
    """The output of a Liberty function at every input state (first input the most significant)."""
    from signoff.verify import eval_function
    return tuple(eval_function(function, {p: (n >> (len(inputs) - 1 - k)) & 1 for k, p in enumerate(inputs)})
                 for n in range(2 ** len(inputs)))


def same_function(fn_a: str, inputs_a: list[str], fn_b: str, inputs_b: list[str]) -> bool:
    """Two one-output functions are the same up to the naming and order of their inputs (a function
    of anything but its inputs, a flip-flop's or latch's state IQ, is no combinational function)."""
    if len(inputs_a) != len(inputs_b):
        return False
    names = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]]*")
    if not set(names.findall(fn_a)) <= set(inputs_a) or not set(names.findall(fn_b)) <= set(inputs_b):
        return False
    want = _truth(fn_a, inputs_a)
    return any(_truth(fn_b, list(order)) == want for order in permutations(inputs_b))


def our_logic_functions() -> list[tuple[str, list[str]]]:
    """(function, inputs) of every one-output logic cell of ours."""
    out = []
    for cell in cells.of_kind("logic"):
        fn = cells.function(cell)
        if len(fn) == 1:
            out.append((next(iter(fn.values())), cells.signal_pins(cell, "input")))
    return out


def kit_dont_use(liberty: Path) -> list[str]:
    """The kit cells to keep out of the block, read from the platform's Liberty: every kit cell of
    one output (not three-state) whose function is one of our logic cells' functions, up to the
    names and order of the inputs (today the inverters inv_*, clkinv_*, clkinvlp_*, bufinv_*,
    lpflow_clkinvkapwr_*, and nand2_*, nor2_*), so that ours carry those functions; and every tie
    cell (an output of constant FUNCTION: conb_1) so that each tie is ours."""
    ours = our_logic_functions()
    out = []
    for name, body in _liberty_cells(Path(liberty).read_text(errors="replace")).items():
        if not name.startswith(KIT_PREFIX):
            continue
        pins = re.findall(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)\s*\{(.*?)^\s{8}\}', body, re.M | re.S)
        inputs = [p for p, b in pins if re.search(r'direction\s*:\s*"?input', b)]
        outputs = {p: b for p, b in pins if re.search(r'direction\s*:\s*"?output', b)}
        fns = {p: m.group(1) for p, b in outputs.items() if (m := re.search(r'\bfunction\s*:\s*"([^"]*)"', b))}
        tristate = any("three_state" in b for b in outputs.values())
        if outputs and fns and all(f.strip() in ("0", "1") for f in fns.values()) and len(fns) == len(outputs):
            out.append(name)
        elif not tristate and len(outputs) == 1 and len(fns) == 1 and inputs and any(
                same_function(fn, pins_ours, next(iter(fns.values())), inputs) for fn, pins_ours in ours):
            out.append(name)
    return sorted(out)


# --------------------------------------------------------------------------------------------
# Spare cells: one of each cell of ours that declares SPARE, inputs tied off, kept by the flow
# --------------------------------------------------------------------------------------------
SPARES_MODULE = "kontakt_spares"      # instantiated by kontakt_gcd.v as u_spares


def spare_cells() -> list[str]:
    spares = [c for c in cells.CELLS if cells.spare(c)]
    bad = [c for c in spares if cells.kind(c) != "logic" or not cells.signal_pins(c, "input")]
    if bad:
        raise LibraryError(f"SPARE cells must be logic cells with inputs: {bad}")
    return spares


def spares_verilog() -> str:
    """The spares module: one instance of each SPARE cell (spare_<n>), every input tied to 0 (hilomap
    drives them from our tie-low cell), outputs open; (* keep *) keeps them through yosys, and
    spares.tcl makes them dont_touch before the floorplan's dead-logic elimination."""
    lines = [f"// {SPARES_MODULE}: written by signoff/block.py from the cell registry (SPARE cells); do not edit.",
             f"module {SPARES_MODULE} ();"]
    for n, cell in enumerate(spare_cells()):
        ins = ", ".join(f".{p}(1'b0)" for p in cells.signal_pins(cell, "input"))
        outs = ", ".join(f".{p}()" for p in cells.signal_pins(cell, "output"))
        lines.append(f"  (* keep *) {cell} spare_{n} ({ins}, {outs});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def platform_liberty() -> Path:
    return flow_home() / "platforms" / PLATFORM / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def library_views(repo: Path, gds_dir: Path) -> dict:
    """Every cell of the registry has its views where the flow takes them: LEF (cells/<family>/),
    a group in each corner's Liberty (lib/), a cell in the built kontakt_sc.gds and its SPICE.
    Returns {"lefs": [...], "gds": path}; a missing view raises LibraryError."""
    repo, gds_dir = Path(repo).resolve(), Path(gds_dir).resolve()
    missing = []
    lefs = []
    for cell in cells.CELLS:
        for suffix in ("lef", "spice"):
            if not cells.view(cell, suffix).exists():
                missing.append(f"{cell}: no {cells.view(cell, suffix)}")
        lefs.append(cells.view(cell, "lef"))
    for corner in tech.CORNERS:
        lib = repo / "lib" / f"kontakt_sc__{corner.name}.lib"
        have = set(_liberty_cells(lib.read_text())) if lib.exists() else set()
        missing += [f"{cell}: not in {lib}" for cell in cells.CELLS if cell not in have]
    gds = gds_dir / f"{tech.LIBRARY}.gds"
    if gds.exists():
        import klayout.db as db
        layout = db.Layout()
        layout.read(str(gds))
        missing += [f"{cell}: not in {gds}" for cell in cells.CELLS if not layout.has_cell(cell)]
    else:
        missing.append(f"no {gds}")
    if missing:
        raise LibraryError("library views missing (run `make`):\n  " + "\n  ".join(missing))
    return {"lefs": lefs, "gds": gds}


def flow_env(repo: Path, gds_dir: Path, spares_v: Path) -> dict[str, str]:
    """The environment config.mk reads (see its head): paths and our cells' roles."""
    r = roles()
    views = library_views(repo, gds_dir)
    return tool_env(KONTAKT_REPO=Path(repo).resolve(), KONTAKT_GDS=Path(gds_dir).resolve(),
                    KONTAKT_TAP_DISTANCE=repr(float(tech.tap_distance_um)),
                    KONTAKT_LEFS=" ".join(str(p) for p in views["lefs"]),
                    KONTAKT_TAP_CELL=r["tap"], KONTAKT_FILL_CELLS=" ".join(r["fill"]),
                    KONTAKT_TIEHI=" ".join(r["tiehi"]), KONTAKT_TIELO=" ".join(r["tielo"]),
                    KONTAKT_DONT_USE=" ".join(kit_dont_use(platform_liberty())),
                    KONTAKT_FLOW_LIBS=" ".join(flow_liberty(repo)),
                    KONTAKT_KIT_GDS=tech.pdk_paths()["kit_gds"], KONTAKT_SPARES_V=Path(spares_v).resolve())


def flow_liberty(repo: Path) -> list[str]:
    """The Liberty files of the spec's flow corner, ours (under the repository) last."""
    libs = [str(spec_path(t, repo)) for t in load_spec()["flow"]["liberty"]]
    if not libs[-1].startswith(str(Path(repo).resolve())):
        raise LibraryError(f"block_spec.toml [flow] liberty must end with our Liberty: {libs}")
    missing = [p for p in libs if not Path(p).exists()]
    if missing:
        raise LibraryError(f"flow corner Liberty files missing: {missing}")
    return libs


def _make_cmd(repo: Path, work: Path) -> list[str]:
    return ["make", "-f", str(flow_home() / "Makefile"),
            f"DESIGN_CONFIG={Path(repo).resolve() / 'signoff' / 'orfs' / 'config.mk'}", f"WORK_HOME={work}"]


def run_flow(repo: Path, gds_dir: Path, flow: Path, num_cores: int) -> Path:
    """Plain `make` once in flow/ (WORK_HOME); return the routed, merged 6_final.gds."""
    flow.mkdir(parents=True, exist_ok=True)
    spares_v = flow / f"{SPARES_MODULE}.v"
    spares_v.write_text(spares_verilog())
    env = flow_env(repo, gds_dir, spares_v)
    (flow / "flow_env.json").write_text(json.dumps({k: v for k, v in env.items() if k.startswith("KONTAKT_")},
                                                   indent=1))
    cmd = _make_cmd(repo, flow) + [f"NUM_CORES={num_cores}"]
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
    """Every cell's SPICE: the kit library, then every cell of ours (the registry)."""
    repo = Path(repo).resolve()
    ours = [cells.view(cell, "spice") for cell in cells.CELLS]
    missing = [str(p) for p in ours if not p.exists()]
    if missing:
        raise ToolError(f"no SPICE: {', '.join(missing)}")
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
    # a unique match with property errors (a device's W or L off by more than the setup's
    # tolerance) is no match (signoff.netgen.lvs)
    return bool(MATCH.search(text)) and not netgen.PROPERTY_ERRORS.search(text), report


def flow_done(flow: Path) -> bool:
    """flow/ holds a finished run: the routed, merged GDS and the final ODB."""
    res = results_dir(Path(flow))
    return (res / "6_final.gds").exists() and (res / "6_final.odb").exists()


def run_block(repo: Path, gds_dir: Path, run: Path, num_cores: int | None = None,
              flow: Path | None = None) -> dict[str, Path]:
    """Run the flow once into run/flow (or take the finished flow folder `flow`, read only), then
    sign off its GDS; return the paths of the products (see module doc). The results are in
    paths["summary"] (block.json); run/paths.json lists the paths."""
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

    if flow is None:
        flow = run / "flow"
        t0 = time.monotonic()
        try:
            run_flow(repo, gds_dir, flow, num_cores)
        finally:
            summary["seconds"]["flow"] = round(time.monotonic() - t0, 1)
            paths["summary"].write_text(json.dumps(summary, indent=1))
    else:
        flow = Path(flow).resolve()
        if not flow_done(flow):
            raise BlockError(f"no finished flow in {flow}")
        summary["flow_reused"] = str(flow)
    res = results_dir(flow)
    gds = res / "6_final.gds"
    paths.update(flow=flow, flow_log=flow / "make.log", gds=gds, odb=res / "6_final.odb")

    exported = step("odb", export_odb, paths["odb"], run / "odb")
    if exported:
        paths["pwr_v"], masters = exported
        paths["masters"] = run / "odb" / "masters.txt"
        summary["masters"] = masters
        nets = routing(run / "odb")
        summary["signal_nets"] = len(nets)
        summary["unrouted_nets"] = sorted(n for n, ok in nets.items() if not ok)
        paths["route_drc"] = flow / "reports" / PLATFORM / TOP / "base" / "5_route_drc.rpt"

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
    (run / "paths.json").write_text(json.dumps({k: str(v) for k, v in paths.items()}, indent=1))
    return paths


def load_paths(run: Path) -> dict[str, Path]:
    """The paths run_block returned for run/ (from run/paths.json)."""
    return {k: Path(v) for k, v in json.loads((Path(run) / "paths.json").read_text()).items()}


# --------------------------------------------------------------------------------------------
# The block's spec and its timing
# --------------------------------------------------------------------------------------------
# Values printed by OpenSTA with 6 digits (write_sdc -digits 6, report_checks -digits 6), or 4 in the
# flow's own SDC: a difference of 1e-4 or more is seen; the spec states values to 0.001 at the finest.
TOLERANCE = 1e-6
SDC_DIGITS_FLOW = 4
PVT = re.compile(r"^(?P<p>[a-z]+)_(?P<t>n?\d+)C_(?P<v>\d+)v(?P<mv>\d+)$")


def load_spec(path: Path = SPEC, text: str | None = None) -> dict:
    """The block spec (TOML): from `text` if given, else from the file."""
    return tomllib.loads(text) if text is not None else tomllib.loads(Path(path).read_text())


def spec_path(template: str, repo: Path) -> Path:
    """A path of the spec: {repo}, {kit_lib}, {flow_home} filled in from this checkout and the environment."""
    kit_lib = tech.pdk_paths()["kit_ref"] / "lib"
    return Path(template.format(repo=Path(repo).resolve(), kit_lib=kit_lib, flow_home=flow_home()))


def corner_pvt(name: str) -> tuple[float, float]:
    """(temperature C, supply V) from a corner name as the kit spells it: ss_100C_1v60 -> (100, 1.6)."""
    m = PVT.match(name)
    if not m:
        raise ValueError(f"corner name {name!r} is not <process>_<temp>C_<V>v<mV>")
    temp = -float(m["t"][1:]) if m["t"].startswith("n") else float(m["t"])
    return temp, float(f"{m['v']}.{m['mv']}")


_NUM = r"(-?[0-9.]+(?:e-?\d+)?)"


def parse_sdc(text: str) -> dict:
    """Values of an SDC as OpenSTA's write_sdc spells it (one command a line, ports in braces)."""
    out: dict = {"clocks": {}, "uncertainty": {}, "input_delay": {}, "output_delay": {},
                 "derate": {}, "propagated": [], "other": []}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#") or line.startswith("current_design"):
            continue
        if m := re.match(rf"create_clock -name (\S+) -period {_NUM} \[get_ports \{{(\S+)\}}\]", line):
            out["clocks"][m[1]] = {"period": float(m[2]), "port": m[3]}
        elif m := re.match(rf"set_clock_uncertainty (-setup |-hold )?{_NUM} (\S+)$", line):
            kinds = [m[1].strip()[1:]] if m[1] else ["setup", "hold"]
            for kind in kinds:
                out["uncertainty"][f"{m[3]}:{kind}"] = float(m[2])
        elif m := re.match(rf"set_(input|output)_delay {_NUM} -clock \[get_clocks \{{(\S+)\}}\] -add_delay "
                           rf"\[get_ports \{{(\S+)\}}\]$", line):
            out[f"{m[1]}_delay"][m[4]] = {"delay": float(m[2]), "clock": m[3]}
        elif m := re.match(rf"set_timing_derate ((?:-\S+ )+){_NUM}$", line):
            out["derate"][m[1].strip()] = float(m[2])
        elif m := re.match(rf"set_max_(transition|capacitance|fanout) {_NUM} \[current_design\]$", line):
            out[f"max_{m[1]}"] = float(m[2])
        elif m := re.match(r"set_propagated_clock \[get_clocks \{(\S+)\}\]$", line):
            out["propagated"].append(m[1])
        else:
            out["other"].append(line)
    return out


def sdc_values(sdc: Path, verilog: Path, run: Path, repo: Path) -> dict:
    """OpenSTA reads `sdc` on the netlist `verilog` (linked with the flow corner's Liberty files of the
    spec) and writes it back (write_sdc -digits 6): parse_sdc of that, with the design's ports."""
    run = Path(run).resolve()
    spec = load_spec()
    libs = [spec_path(t, repo) for t in spec["flow"]["liberty"]]
    script = run / "read_sdc.tcl"
    out = run / "read_back.sdc"
    ports = run / "ports.txt"
    lines = [f"read_liberty {{{lib}}}" for lib in libs]
    lines += [f"read_verilog {{{Path(verilog).resolve()}}}", f"link_design {TOP}",
              f"read_sdc {{{Path(sdc).resolve()}}}", f"write_sdc -digits 6 {{{out}}}",
              f"set fh [open {{{ports}}} w]",
              'foreach p [all_inputs] { puts $fh "in [get_full_name $p]" }',
              'foreach p [all_outputs] { puts $fh "out [get_full_name $p]" }',
              "close $fh"]
    run.mkdir(parents=True, exist_ok=True)
    script.write_text("\n".join(lines) + "\n")
    run_tool(["sta", "-no_init", "-exit", str(script)], run, "sta.log", tool_env(), [out, ports])
    values = parse_sdc(out.read_text())
    values["inputs"] = sorted(l.split()[1] for l in ports.read_text().splitlines() if l.startswith("in "))
    values["outputs"] = sorted(l.split()[1] for l in ports.read_text().splitlines() if l.startswith("out "))
    return values


FLOW_VARS = ("SDC_FILE", "LIB_FILES", "GDS_FILES", "RCX_RULES", "PLATFORM", "DESIGN_NAME", "VERILOG_FILES",
             "TAP_CELL_NAME", "TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT", "FILL_CELLS", "DONT_USE_CELLS",
             "ADDITIONAL_LEFS", "ADDITIONAL_GDS")


def flow_config(repo: Path, gds_dir: Path, run: Path, names: tuple[str, ...] = FLOW_VARS) -> dict[str, str]:
    """The flow's variables as its Makefile sets them for signoff/orfs/config.mk (`make print-VAR`,
    run in run/ with WORK_HOME=run: nothing is built)."""
    run = Path(run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    spares_v = run / f"{SPARES_MODULE}.v"
    spares_v.write_text(spares_verilog())
    env = flow_env(repo, gds_dir, spares_v)
    cmd = _make_cmd(repo, run)
    cmd.insert(1, "--no-print-directory")
    cmd += [f"print-{n}" for n in names]
    proc = subprocess.run(cmd, cwd=run, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True)
    (run / "print_vars.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise ToolError(f"make print-VAR failed ({proc.returncode}):\n{proc.stderr[-2000:]}")
    values = {}
    for line in proc.stdout.splitlines():
        if m := re.match(r"^(\w+): (.*)$", line):
            values[m[1]] = m[2].strip()
    missing = [n for n in names if n not in values]
    if missing:
        raise ToolError(f"make print-VAR printed no value for {missing}:\n{proc.stdout[-2000:]}")
    return values


def _paths_equal(a: str | Path, b: str | Path) -> bool:
    return os.path.realpath(a) == os.path.realpath(b)


def signoff_corners(spec: dict, repo: Path) -> list[dict]:
    """The spec's sign-off corners with their paths filled in."""
    out = []
    for c in spec["corner"]:
        out.append({"name": c["name"], "liberty": [str(spec_path(t, repo)) for t in c["liberty"]],
                    "rcx_rules": str(spec_path(c["rcx_rules"], repo)),
                    "ext_model_index": int(c["ext_model_index"]), "must_meet": list(c["must_meet"])})
    return out


_END = re.compile(rf"^(\S+)\s.*?{_NUM}\s+{_NUM}\s+{_NUM} \((MET|VIOLATED)\)$")


def parse_end_report(text: str) -> dict[str, float]:
    """{endpoint: worst slack} of a `report_checks -format end` over every group (worst per endpoint)."""
    slacks: dict[str, float] = {}
    for line in text.splitlines():
        if m := _END.match(line.strip()):
            slack = float(m[4])
            slacks[m[1]] = min(slack, slacks.get(m[1], slack))
    return slacks


def parse_paths(text: str) -> dict[str, list[float]]:
    """From `report_checks -format full_clock_expanded`: capture clock edge times (non-zero rise edges
    of the second clock line of each path), clock uncertainty, input/output external delays, and the
    corner each path names."""
    out: dict[str, list] = {"edge": [], "uncertainty": [], "input_external_delay": [],
                            "output_external_delay": [], "corner": []}
    for block_ in text.split("Startpoint:")[1:]:
        edges = re.findall(rf"^\s+{_NUM}\s+{_NUM}\s+clock \S+ \(rise edge\)$", block_, re.M)
        if len(edges) >= 2:
            out["edge"].append(float(edges[1][0]))
        for key, label in (("uncertainty", "clock uncertainty"),
                           ("input_external_delay", r"\^ input external delay|v input external delay"),
                           ("output_external_delay", "output external delay")):
            for m in re.finditer(rf"^\s+{_NUM}\s+{_NUM}\s+(?:{label})$", block_, re.M):
                out[key].append(float(m[1]))
        if m := re.search(r"^Corner: (\S+)$", block_, re.M):
            out["corner"].append(m[1])
    return out


# One of our inverters and one kit flip-flop of the routed block (the first instance by name of a
# master matching the pattern): their arcs name the PVT of the Liberty used. (pattern, from, to)
DCALC_ARCS = ((INV, "A", "Y"), ("sky130_fd_sc_hd__df*", "CLK", "Q"))
_DCALC_PVT = re.compile(rf"^P = {_NUM} V = {_NUM} T = {_NUM}$", re.M)


def timing(repo: Path, odb: Path, run: Path, spec: dict | None = None) -> dict:
    """Sign-off timing of the routed block (signoff/orfs/block_timing.tcl) at every corner of the
    spec; write run/timing.json and return it: per corner WNS/TNS/worst slack for setup and hold,
    limit violators, the paths' clock values, the PVT of the Liberty arcs of one of our inverters and
    one kit flip-flop; the session's SDC as it wrote it back; the SPEF and its annotation."""
    repo, run = Path(repo).resolve(), Path(run).resolve()
    spec = spec or load_spec()
    corners = signoff_corners(spec, repo)
    rules = {(c["rcx_rules"], c["ext_model_index"]) for c in corners}
    if len(rules) != 1:
        raise ValueError(f"the timing run extracts once: corners name different RCX rules {sorted(rules)}")
    rcx_rules, index = rules.pop()
    names = [c["name"] for c in corners]
    run.mkdir(parents=True, exist_ok=True)
    spef = run / f"{TOP}.spef"
    env = tool_env(KONTAKT_ODB=Path(odb).resolve(), KONTAKT_SDC=spec_path(spec["flow"]["sdc"], repo),
                   KONTAKT_CORNERS=" ".join(names), KONTAKT_RCX_RULES=rcx_rules, KONTAKT_RCX_INDEX=index,
                   KONTAKT_SPEF=spef, KONTAKT_OUT=run, KONTAKT_DCALC=" ".join(" ".join(a) for a in DCALC_ARCS),
                   **{f"KONTAKT_LIBS_{c['name']}": " ".join(c["liberty"]) for c in corners})
    t0 = time.monotonic()
    outputs = [run / "done", spef, run / "routed.sdc"]
    outputs += [run / f"{n}.{k}" for n in names for k in ("setup.end", "hold.end", "setup.rpt", "hold.rpt",
                                                         "io_setup.rpt", "io_hold.rpt", "violators.rpt",
                                                         "limits.rpt", "dcalc.rpt")]
    run_tool(["openroad", "-exit", "-no_init", str(ORFS / "block_timing.tcl")], run, "openroad.log", env,
             outputs)
    result: dict = {"top": TOP, "spef": str(spef), "seconds": round(time.monotonic() - t0, 1),
                    "sdc": str(spec_path(spec["flow"]["sdc"], repo)),
                    "routed_sdc": parse_sdc((run / "routed.sdc").read_text()),
                    "annotation": (run / "annotation.rpt").read_text().strip(), "corners": {}}
    spef_text = spef.read_text(errors="replace")
    result["spef_nets"] = len(re.findall(r"^\*D_NET ", spef_text, re.M))
    for c in corners:
        n = c["name"]
        entry: dict = {"liberty": c["liberty"], "rcx_rules": c["rcx_rules"],
                       "ext_model_index": c["ext_model_index"], "spef": str(spef), "must_meet": c["must_meet"]}
        for check in ("setup", "hold"):
            slacks = parse_end_report((run / f"{n}.{check}.end").read_text())
            entry[check] = {"endpoints": len(slacks),
                            "worst_slack": min(slacks.values()) if slacks else None,
                            "wns": min([0.0, *slacks.values()]),
                            "tns": round(sum(v for v in slacks.values() if v < 0), 6)}
            entry[f"{check}_paths"] = parse_paths((run / f"{n}.{check}.rpt").read_text()
                                                  + (run / f"{n}.io_{check}.rpt").read_text())
        violators = (run / f"{n}.violators.rpt").read_text()
        entry["limit_violations"] = len(re.findall(r"\(VIOLATED\)", violators))
        entry["limit_report"] = (run / f"{n}.limits.rpt").read_text()
        dcalc = (run / f"{n}.dcalc.rpt").read_text()
        entry["dcalc_pvt"] = {}
        for part in dcalc.split("Cell: ")[1:]:
            cell = part.split()[0]
            pvts = {(float(v), float(t)) for _, v, t in _DCALC_PVT.findall(part)}
            entry["dcalc_pvt"][cell] = [{"V": v, "T": t} for v, t in sorted(pvts)]
        result["corners"][n] = entry
    (run / "timing.json").write_text(json.dumps(result, indent=1))
    return result


def _close(a: float | None, b: float, tol: float = TOLERANCE) -> bool:
    return a is not None and abs(float(a) - float(b)) <= tol


def compare_sdc(spec: dict, values: dict, source: str) -> list[str]:
    """Mismatches between the spec and one SDC as OpenSTA read it (parse_sdc of its write_sdc)."""
    bad: list[str] = []
    clk = spec["clock"]
    clocks = values["clocks"]
    if list(clocks) != [clk["name"]]:
        return [f"{source}: clocks {sorted(clocks)}, spec {clk['name']}"]
    got = clocks[clk["name"]]
    if got["port"] != clk["port"]:
        bad.append(f"{source}: clock port {got['port']}, spec {clk['port']}")
    if not _close(got["period"], clk["period"]):
        bad.append(f"{source}: clock.period {got['period']}, spec {clk['period']}")
    for kind in ("setup", "hold"):
        u = values["uncertainty"].get(f"{clk['name']}:{kind}")
        if not _close(u, clk["uncertainty"]):
            bad.append(f"{source}: clock.uncertainty ({kind}) {u}, spec {clk['uncertainty']}")
    if set(values["uncertainty"]) - {f"{clk['name']}:setup", f"{clk['name']}:hold"}:
        bad.append(f"{source}: other clock uncertainties {values['uncertainty']}")
    want_in = [p for p in values.get("inputs", []) if p != clk["port"]]
    for kind, want_ports in (("input", want_in), ("output", values.get("outputs", []))):
        delays = values[f"{kind}_delay"]
        if not delays:
            bad.append(f"{source}: no {kind} delay")
        if want_ports and sorted(delays) != sorted(want_ports):
            bad.append(f"{source}: {kind} delays on {sorted(delays)}, ports {sorted(want_ports)}")
        for port, d in sorted(delays.items()):
            if d["clock"] != clk["name"] or not _close(d["delay"], spec["io"][f"{kind}_delay"]):
                bad.append(f"{source}: io.{kind}_delay {port} {d['delay']} ({d['clock']}), "
                           f"spec {spec['io'][f'{kind}_delay']} ({clk['name']})")
    want_derate = {"-early": spec["derate"]["early"], "-late": spec["derate"]["late"]}
    got_derate = values["derate"]
    if set(got_derate) != set(want_derate):
        bad.append(f"{source}: derates {got_derate}, spec {want_derate}")
    for key, v in want_derate.items():
        if key in got_derate and not _close(got_derate[key], v):
            bad.append(f"{source}: derate.{key[1:]} {got_derate[key]}, spec {v}")
    for key in ("max_transition", "max_capacitance", "max_fanout"):
        if not _close(values.get(key), spec["design_rules"][key]):
            bad.append(f"{source}: design_rules.{key} {values.get(key)}, spec {spec['design_rules'][key]}")
    if values["other"]:
        bad.append(f"{source}: commands the spec does not state: {values['other'][:5]}")
    return bad


def compare_paths(spec: dict, corner: str, entry: dict) -> list[str]:
    """Mismatches between the spec and the worst setup and hold paths OpenSTA reported at one corner."""
    bad: list[str] = []
    clk = spec["clock"]
    src = f"routed {corner}"
    setup, hold = entry["setup_paths"], entry["hold_paths"]
    checks = [
        ("clock.period (capture edge, setup)", setup["edge"], clk["period"]),
        ("clock.uncertainty (setup)", setup["uncertainty"], -clk["uncertainty"]),
        ("clock.uncertainty (hold)", hold["uncertainty"], clk["uncertainty"]),
        ("io.input_delay", setup["input_external_delay"] + hold["input_external_delay"], spec["io"]["input_delay"]),
        ("io.output_delay (setup)", setup["output_external_delay"], -spec["io"]["output_delay"]),
        ("io.output_delay (hold)", hold["output_external_delay"], -spec["io"]["output_delay"]),
    ]
    for what, seen, want in checks:
        if not seen:
            bad.append(f"{src}: no {what} in the reported paths")
        elif any(not _close(v, want) for v in seen):
            bad.append(f"{src}: {what} {sorted(set(seen))}, spec {want}")
    corners_named = set(setup["corner"] + hold["corner"])
    if corners_named != {corner}:
        bad.append(f"{src}: paths name corners {sorted(corners_named)}")
    return bad


def compare_corners(spec: dict, repo: Path, timed: dict) -> list[str]:
    """Mismatches between the spec's corners and what the timing run timed with: Liberty files and
    RCX rules per corner, and the PVT of the Liberty arcs OpenSTA used in each scene."""
    bad: list[str] = []
    want = {c["name"]: c for c in signoff_corners(spec, repo)}
    got = timed["corners"]
    if list(want) != list(got):
        return [f"corners timed {list(got)}, spec {list(want)}"]
    for name, w in want.items():
        g = got[name]
        if [os.path.realpath(p) for p in g["liberty"]] != [os.path.realpath(p) for p in w["liberty"]]:
            bad.append(f"corner {name}: liberty {g['liberty']}, spec {w['liberty']}")
        if not _paths_equal(g["rcx_rules"], w["rcx_rules"]) or g["ext_model_index"] != w["ext_model_index"]:
            bad.append(f"corner {name}: RC {g['rcx_rules']}#{g['ext_model_index']}, "
                       f"spec {w['rcx_rules']}#{w['ext_model_index']}")
        temp, vdd = corner_pvt(name)
        if len(g["dcalc_pvt"]) < 2:
            bad.append(f"corner {name}: OpenSTA reported the arcs of {sorted(g['dcalc_pvt'])} only")
        for cell, pvts in g["dcalc_pvt"].items():
            if not pvts or any(not _close(p["V"], vdd) or not _close(p["T"], temp) for p in pvts):
                bad.append(f"corner {name}: {cell} timed at {pvts}, corner is {vdd} V {temp} C")
    return bad


def compare_flow(spec: dict, repo: Path, config: dict[str, str]) -> list[str]:
    """Mismatches between the spec's [flow] and the flow's variables (flow_config)."""
    bad: list[str] = []
    f = spec["flow"]
    want_libs = [str(spec_path(t, repo)) for t in f["liberty"]]
    got_libs = config["LIB_FILES"].split()
    if [os.path.realpath(p) for p in got_libs] != [os.path.realpath(p) for p in want_libs]:
        bad.append(f"flow LIB_FILES {got_libs}, spec flow.liberty {want_libs}")
    if not _paths_equal(config["SDC_FILE"], spec_path(f["sdc"], repo)):
        bad.append(f"flow SDC_FILE {config['SDC_FILE']}, spec {spec_path(f['sdc'], repo)}")
    if not _paths_equal(config["RCX_RULES"], spec_path(f["rcx_rules"], repo)):
        bad.append(f"flow RCX_RULES {config['RCX_RULES']}, spec {spec_path(f['rcx_rules'], repo)}")
    if "GDS_FILES" in config and not _paths_equal(config["GDS_FILES"].split()[0], tech.pdk_paths()["kit_gds"]):
        bad.append(f"flow GDS_FILES {config['GDS_FILES'].split()[:1]}, not the process kit's {tech.pdk_paths()['kit_gds']}")
    if config.get("DESIGN_NAME") != TOP or config.get("PLATFORM") != PLATFORM:
        bad.append(f"flow design {config.get('DESIGN_NAME')} on {config.get('PLATFORM')}")
    if f["corner"] not in f["liberty"][-1]:
        bad.append(f"spec flow.liberty {f['liberty']} is not corner {f['corner']}")
    return bad


def compare_spec(spec: dict, repo: Path, observed: dict) -> list[str]:
    """Every mismatch between the spec and what the tools read and used. observed:
    {"sdc": {source: sdc_values}, "flow": flow_config, "timing": timing(...)}."""
    bad: list[str] = []
    for source, values in observed["sdc"].items():
        bad += compare_sdc(spec, values, source)
    bad += compare_flow(spec, repo, observed["flow"])
    timed = observed["timing"]
    bad += compare_sdc(spec, {**timed["routed_sdc"], "propagated": []}, "routed session SDC")
    bad += compare_corners(spec, repo, timed)
    for name, entry in timed["corners"].items():
        bad += compare_paths(spec, name, entry)
    return bad


def timing_failures(timed: dict) -> list[str]:
    """Checks a corner must meet (its must_meet) that have negative slack, or no endpoint at all."""
    bad = []
    for name, entry in timed["corners"].items():
        for check in entry["must_meet"]:
            e = entry[check]
            if not e["endpoints"]:
                bad.append(f"{name} {check}: no endpoint timed")
            elif e["worst_slack"] < 0:
                bad.append(f"{name} {check}: worst slack {e['worst_slack']} ns, TNS {e['tns']} ns")
    return bad


def timing_report(timed: dict, spec: dict, repo: Path) -> str:
    """The short Markdown report of a timing run."""
    repo = Path(repo).resolve()

    def short(p: str) -> str:
        """p with the spec's placeholders (no link followed: the path as the spec states it)."""
        for root, name in ((repo, "{repo}"), (tech.pdk_paths()["kit_ref"] / "lib", "{kit_lib}"),
                           (flow_home(), "{flow_home}")):
            root = os.path.abspath(root)
            if os.path.abspath(p).startswith(root + os.sep):
                return name + os.path.abspath(p)[len(root):]
        return p

    clk, io, der, dr = spec["clock"], spec["io"], spec["derate"], spec["design_rules"]
    lines = [f"# {TOP}: sign-off timing of the routed block", "",
             "Written by `python3 -m signoff.block timing-report`. Routed `6_final.odb` of the ORFS run "
             f"(platform {PLATFORM}), parasitics extracted by OpenRCX (`extract_parasitics`) and written "
             f"as SPEF ({timed['spef_nets']} nets), read at every corner; propagated clocks. "
             "Spec: `signoff/orfs/block_spec.toml`, constraints `signoff/orfs/constraint.sdc`.", "",
             f"Clock {clk['name']} period {clk['period']:.3f} ns, uncertainty {clk['uncertainty']:.3f} ns; "
             f"input delay {io['input_delay']:.3f} ns, output delay {io['output_delay']:.3f} ns; "
             f"derates early {der['early']:.3f}, late {der['late']:.3f}; max transition "
             f"{dr['max_transition']:.3f} ns, max capacitance {dr['max_capacitance']:.3f} pF, max fanout "
             f"{dr['max_fanout']}. Times in ns.", "",
             "| corner | setup WNS | setup TNS | setup worst slack | hold WNS | hold TNS | hold worst slack "
             "| limit violations | must meet |",
             "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |"]
    for name, e in timed["corners"].items():
        s, h = e["setup"], e["hold"]
        lines.append(f"| {name} | {s['wns']:.3f} | {s['tns']:.3f} | {s['worst_slack']:.3f} | {h['wns']:.3f} | "
                     f"{h['tns']:.3f} | {h['worst_slack']:.3f} | {e['limit_violations']} | "
                     f"{', '.join(e['must_meet']) or '(report)'} |")
    lines += ["", "WNS and TNS count negative slack only (0 when met); worst slack is the smallest slack "
              "over all endpoints and path groups (including recovery/removal of rst_n).", "",
              "Corner and RC pairs (paths: {repo} this checkout, {kit_lib} the PDK's sky130_fd_sc_hd "
              "lib/, {flow_home} $FLOW_HOME):", "",
              "| corner | Liberty | parasitics |", "| --- | --- | --- |"]
    for name, e in timed["corners"].items():
        libs = "<br>".join(f"`{short(p)}`" for p in e["liberty"])
        lines.append(f"| {name} | {libs} | OpenRCX, `{short(e['rcx_rules'])}` model {e['ext_model_index']} "
                     f"(SPEF `{TOP}.spef`) |")
    rules = sorted({e["rcx_rules"] for e in timed["corners"].values()})
    target = ", ".join(f"`{short(os.path.realpath(r))}`" for r in rules if os.path.realpath(r) != os.path.abspath(r))
    lines += ["", "The platform ships one RCX rules file, a single nominal model" +
              (f" (a link to {target})" if target else "") + ": every corner is timed with the same nominal "
              "extraction; the derates are the margin for RC spread.", ""]
    failures = timing_failures(timed)
    lines.append("Result: " + ("every must-meet check met." if not failures else "FAILING: " + "; ".join(failures)))
    return "\n".join(lines) + "\n"


def timing_report_cli(argv: list[str]) -> int:
    repo = HERE.parent
    if len(argv) not in (1, 2):
        print("usage: python3 -m signoff.block timing-report [RUN_DIR] OUT.md", file=sys.stderr)
        return 2
    run = Path(argv[0]).resolve() if len(argv) == 2 else repo / "build" / "run" / "block_report"
    out = Path(argv[-1])
    flow = run / "flow"
    if not flow_done(flow):
        print(f"no finished flow in {flow}: running it ({nproc()} cores)", file=sys.stderr)
        run_flow(repo, repo / "build" / "gds", flow, nproc())
    odb = results_dir(flow) / "6_final.odb"
    timed = timing(repo, odb, run / "timing_report")
    spec = load_spec()
    out.write_text(timing_report(timed, spec, repo))
    print(out.read_text())
    return 1 if timing_failures(timed) else 0


def main(argv: list[str]) -> int:
    if argv[:1] == ["timing-report"]:
        return timing_report_cli(argv[1:])
    if len(argv) != 1:
        print("usage: python3 -m signoff.block RUN_DIR | timing-report [RUN_DIR] OUT.md", file=sys.stderr)
        return 2
    repo = HERE.parent
    paths = run_block(repo, repo / "build" / "gds", Path(argv[0]))
    print(paths["summary"].read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
