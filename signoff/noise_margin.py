"""Static transfer curves and noise margins of the kontakt_sc cells that have an inverting stage.

What is swept, per cell (swept_cells()):
- a logic inverter (KIND "logic", FUNCTION {"Y": "!A"}, e.g. kontakt_sc__inv_2): the whole cell,
  from its R+C extracted netlist (signoff.magic.extract_rc on GDS_DIR/<cell>.gds): V(A) swept,
  V(Y) read. Nothing here depends on the cell's geometry, only on the extracted netlist.
- a tie (KIND "tie", cells.of_kind("tie")): its internal stage, found in its hand-written
  schematic cells/<family>/<cell>.spice (tie_stage()): the output device is the FET whose drain or
  source is the tie's output pin; its gate net is the stage's output; the stage is every FET whose
  drain or source is on that net, and its input is the one net on their gates. The loop is broken
  by moving those gates onto a new node driven by a source; that node is swept and the stage's
  output node read. A tie without such a stage (no internal gate net, a stage with no pull-up or
  no pull-down controlled by one input net) raises NoSweepableStage: it never passes unswept.

Each sweep is a DC sweep of 1 mV steps, from Vdd down to 0 (a tie's keeper starts on, so the node it
holds starts where it sits), with tight tolerances (reltol 1e-7, vntol 1 nV; up to 500 Newton
iterations a point)
so the numerical derivative is clean. The two slope -1 points (transfer()) are found on the
midpoint finite difference dVout/dVin: VIL is where the slope first falls through -1, VIH where it
last rises back through -1, both interpolated linearly between the midpoints; VOH = Vout(VIL),
VOL = Vout(VIH) interpolated on the curve. NMH = VOH - VIH, NML = VIL - VOL.

Closed forms: eq. 2.16, 2.17, 2.19, 2.20, 2.21, 2.22 of the reference notes
../shared/seeds/000_676c364cd3845b0e.txt (lines 282, 286, 300, 304, 310, 314; their beta = 1
assumption at lines 268 and 201), evaluated in closed_form() with Vtn and Vtp extracted from our
own ngspice runs of the same devices (model, W, L per finger as the cell's schematic gives them)
in the same ngspice session as the cell's sweep, at each corner:

- Vt by maximum-gm linear extrapolation (ELR) of an Id-Vgs sweep (1 mV steps) at |Vds| = 50 mV:
  Vt = Vgs(gm max) - Id/gm_max - |Vds|/2. The notes' equations use the long-channel square law,
  whose Vt is the gate voltage where the linear-region channel charge extrapolates to zero: ELR at
  low Vds measures that quantity, independent of a current criterion (constant-current Vt depends
  on the W/L chosen for the criterion) and of the BSIM internal definition. ngspice's own
  @m.<dev>[vth] operating-point value (BSIM4, at the same low Vds and Vgs = Vdd/2; BSIM4's vth
  depends on Vds and Vbs, not on Vgs) is recorded
  beside it as a cross-check (vth_op), not used in the forms.
- Vtp is reported as a positive magnitude, as the notes use it.

The closed forms stand beside the simulated levels for comparison; nothing is gated on them.

CLI: `python3 -m signoff.noise_margin report reports/noise_margins.md [--gds build/gds]`; it also
writes each swept cell's transfer curve, cells/<family>/<cell>.transfer.png (signoff/pictures.py).
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import cells
from kontaktlint import tech
from kontaktlint.tech import Corner
from signoff.characterize import CharError, _run_ngspice, subckt_ports

REPO = Path(__file__).resolve().parent.parent
NOTES = "000_676c364cd3845b0e.txt"    # the reference notes, ../shared/seeds/ (cited by name and line)
STEP_V = 1e-3                # DC sweep step
VT_VDS = 0.05                # |Vds| of the Id-Vgs sweeps for Vt
SUPPLIES = {"VPWR": "nm_vdd", "VPB": "nm_vdd", "VGND": "nm_vss", "VNB": "nm_vss"}
SLOPE_TOL = 0.05             # |slope + 1| at a found point, slope fitted over +-FIT_HALF_V
FIT_HALF_V = 3e-3
NFET_PREFIX = "sky130_fd_pr__nfet"
PFET_PREFIX = "sky130_fd_pr__pfet"


class NoiseMarginError(RuntimeError):
    """A sweep failed or its curve has no two slope -1 points."""


class NoSweepableStage(NoiseMarginError):
    """A cell (a tie) has no internal inverting stage that can be swept."""


# ---------------------------------------------------------------------------------------------
# Schematic reading
# ---------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Fet:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict

    @property
    def polarity(self) -> str:
        if self.model.startswith(NFET_PREFIX):
            return "n"
        if self.model.startswith(PFET_PREFIX):
            return "p"
        raise NoiseMarginError(f"{self.name}: unknown device model {self.model}")


def read_subckt(path: Path, cell: str) -> tuple[list[str], list[Fet], list[str]]:
    """(ports, FETs, every element line) of `.subckt cell` in path (signoff.netgen.subckt reads it)."""
    from signoff.magic import ToolError
    from signoff.netgen import subckt
    try:
        ports, body = subckt(path, cell)
    except ToolError as exc:
        raise NoiseMarginError(f"{path}: no complete .subckt {cell}") from exc
    fets = []
    for line in body:
        words = line.split()
        if words[0][0].upper() == "X" and len(words) >= 6 and "fet" in words[5]:
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            fets.append(Fet(words[0], words[1], words[2], words[3], words[4], words[5], params))
    return ports, fets, body


@dataclass(frozen=True)
class Stage:
    cell: str
    schematic: Path
    output_pin: str              # the tie's output pin
    output_devices: tuple[str, ...]
    node_in: str                 # the net on the stage's gates (the loop is broken here)
    node_out: str                # the stage's output: the output device's gate
    devices: tuple[str, ...]     # the stage's FETs
    nfet: Fet                    # one pull-down and one pull-up of the stage, for Vt
    pfet: Fet

    def describe(self) -> str:
        return (f"internal stage of {self.cell} (schematic {self.schematic.relative_to(REPO)}): "
                f"devices {', '.join(self.devices)} driving net {self.node_out} (gate of output "
                f"device {', '.join(self.output_devices)} on pin {self.output_pin}); loop broken at "
                f"net {self.node_in}: the stage's gates are driven by a source, swept 0..Vdd, "
                f"V({self.node_out}) read")


def tie_stage(cell: str) -> Stage:
    """The sweepable internal stage of a tie, read from its schematic (see the module doc)."""
    schematic = cells.view(cell, "spice")
    if not schematic.is_file():
        raise NoSweepableStage(f"{cell}: no schematic {schematic}")
    ports, fets, _ = read_subckt(schematic, cell)
    outputs = cells.signal_pins(cell, "output")
    if len(outputs) != 1:
        raise NoSweepableStage(f"{cell}: {len(outputs)} signal outputs, a tie has one")
    out_pin = outputs[0]
    out_devices = [f for f in fets if out_pin in (f.d, f.s)]
    gates = {f.g for f in out_devices}
    internal = [g for g in gates if g not in ports]
    if len(internal) != 1:
        raise NoSweepableStage(
            f"{cell}: no sweepable stage: the output device(s) {[f.name for f in out_devices]} on "
            f"{out_pin} have gate nets {sorted(gates)}, not one internal net driven by a stage")
    node_out = internal[0]
    stage = [f for f in fets if node_out in (f.d, f.s) and f.g != node_out]
    inputs = {f.g for f in stage}
    kinds = {f.polarity for f in stage}
    if not stage or len(inputs) != 1 or kinds != {"n", "p"}:
        raise NoSweepableStage(
            f"{cell}: no sweepable stage: net {node_out} (gate of {[f.name for f in out_devices]}) "
            f"is driven by {[(f.name, f.polarity, 'gate ' + f.g) for f in stage] or 'nothing'}; an "
            f"inverting stage needs a pull-up and a pull-down whose gates share one input net")
    node_in = inputs.pop()
    if node_in in SUPPLIES:
        raise NoSweepableStage(f"{cell}: the stage driving {node_out} has its gates on supply "
                               f"{node_in}: nothing to sweep")
    return Stage(cell, schematic, out_pin, tuple(f.name for f in out_devices), node_in, node_out,
                 tuple(f.name for f in stage), next(f for f in stage if f.polarity == "n"),
                 next(f for f in stage if f.polarity == "p"))


def _pick_fet(fets: list[Fet], polarity: str, where: str) -> Fet:
    found = [f for f in fets if f.polarity == polarity]
    if not found:
        raise NoiseMarginError(f"{where}: no {polarity}fet")
    if len({(f.model, f.params.get("w"), f.params.get("l")) for f in found}) != 1:
        raise NoiseMarginError(f"{where}: {polarity}fets of different model or size")
    return found[0]


# ---------------------------------------------------------------------------------------------
# Which cells are swept, and how
# ---------------------------------------------------------------------------------------------
@dataclass
class Bench:
    cell: str
    kind: str                    # "inverter" or "tie stage"
    netlist: Path                # what ngspice includes
    subckt: str
    ports: list[str]
    drive: str                   # port the source drives
    sense: str                   # port read
    nfet: Fet
    pfet: Fet
    what: str
    stage: Stage | None = None


def is_inverter(cell: str) -> bool:
    return cells.kind(cell) == "logic" and cells.function(cell) == {"Y": "!A"}


def swept_cells() -> list[str]:
    """Every inverter and every tie of the library (a tie without a stage raises later, never skips)."""
    return [c for c in cells.CELLS if is_inverter(c) or cells.kind(c) == "tie"]


def inverter_bench(cell: str, gds_dir: Path, run: Path) -> Bench:
    from signoff.magic import extract_rc

    schematic = cells.view(cell, "spice")
    netlist = extract_rc(Path(gds_dir) / f"{cell}.gds", cell, schematic, Path(run) / "extract")
    _, fets, _ = read_subckt(schematic, cell)
    return Bench(cell, "inverter", netlist, cell, subckt_ports(netlist, cell), "A", "Y",
                 _pick_fet(fets, "n", cell), _pick_fet(fets, "p", cell),
                 f"whole cell, R+C extracted by Magic from {Path(gds_dir).name}/{cell}.gds: "
                 f"V(A) swept 0..Vdd, V(Y) read")


def tie_bench(cell: str, run: Path) -> Bench:
    """The tie's schematic with the loop broken: the stage's gates moved to a new port NM_IN, the
    stage's output exposed as port NM_OUT."""
    stage = tie_stage(cell)
    ports, fets, body = read_subckt(stage.schematic, cell)
    sub = f"{cell}__nm_open"
    lines = [f"* {cell} with its loop broken by signoff/noise_margin.py: {stage.describe()}",
             f".subckt {sub} {' '.join(ports)} NM_IN NM_OUT"]
    stage_names = set(stage.devices)
    for line in body:
        words = line.split()
        name = words[0]
        if name in stage_names:
            words[2] = "NM_IN"
        words = [("NM_OUT" if w == stage.node_out else w) if i in (1, 2, 3, 4) else w
                 for i, w in enumerate(words)]
        lines.append(" ".join(words))
    lines.append(f".ends {sub}")
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    netlist = run / f"{sub}.spice"
    netlist.write_text("\n".join(lines) + "\n")
    return Bench(cell, "tie stage", netlist, sub, ports + ["NM_IN", "NM_OUT"], "NM_IN", "NM_OUT",
                 stage.nfet, stage.pfet, stage.describe(), stage)


def bench_for(cell: str, gds_dir: Path, run: Path) -> Bench:
    if is_inverter(cell):
        return inverter_bench(cell, gds_dir, run)
    if cells.kind(cell) == "tie":
        return tie_bench(cell, run)
    raise NoSweepableStage(f"{cell}: kind {cells.kind(cell)} has no inverting stage to sweep")


# ---------------------------------------------------------------------------------------------
# The slope -1 points
# ---------------------------------------------------------------------------------------------
@dataclass
class Figures:
    vil: float
    voh: float
    vih: float
    vol: float

    @property
    def nmh(self) -> float:
        return self.voh - self.vih

    @property
    def nml(self) -> float:
        return self.vil - self.vol

    def as_dict(self) -> dict:
        return {"VIL": self.vil, "VIH": self.vih, "VOL": self.vol, "VOH": self.voh,
                "NML": self.nml, "NMH": self.nmh}


def _interp(x: list[float], y: list[float], at: float) -> float:
    for k in range(len(x) - 1):
        if x[k] <= at <= x[k + 1]:
            t = (at - x[k]) / (x[k + 1] - x[k])
            return y[k] + t * (y[k + 1] - y[k])
    raise NoiseMarginError(f"{at} outside the sweep {x[0]}..{x[-1]}")


def transfer(vin: list[float], vout: list[float]) -> Figures:
    """VIL, VOH, VIH, VOL from the two slope -1 points of a falling transfer curve."""
    if len(vin) < 5 or len(vin) != len(vout):
        raise NoiseMarginError("transfer curve too short")
    xm = [(vin[k] + vin[k + 1]) / 2 for k in range(len(vin) - 1)]
    d = [(vout[k + 1] - vout[k]) / (vin[k + 1] - vin[k]) for k in range(len(vin) - 1)]
    falling = [k for k in range(len(d) - 1) if d[k] >= -1.0 > d[k + 1]]
    rising = [k for k in range(len(d) - 1) if d[k] < -1.0 <= d[k + 1]]
    if not falling or not rising or rising[-1] < falling[0]:
        raise NoiseMarginError("the curve has no two slope -1 points (not an inverting transfer "
                               "curve with gain above 1)")

    def cross(k: int) -> float:
        return xm[k] + (-1.0 - d[k]) / (d[k + 1] - d[k]) * (xm[k + 1] - xm[k])

    vil, vih = cross(falling[0]), cross(rising[-1])
    return Figures(vil=vil, voh=_interp(vin, vout, vil), vih=vih, vol=_interp(vin, vout, vih))


def fitted_slope(vin: list[float], vout: list[float], at: float, half: float = FIT_HALF_V) -> float:
    """Least-squares slope of the curve over [at - half, at + half] (an independent reading)."""
    pts = [(x, y) for x, y in zip(vin, vout) if abs(x - at) <= half + 1e-12]
    if len(pts) < 3:
        raise NoiseMarginError(f"too few points around {at}")
    mx = sum(p[0] for p in pts) / len(pts)
    my = sum(p[1] for p in pts) / len(pts)
    return (sum((x - mx) * (y - my) for x, y in pts) / sum((x - mx) ** 2 for x, _ in pts))


def problems(fig: Figures, vin: list[float] | None = None, vout: list[float] | None = None,
             tol: float = SLOPE_TOL) -> list[str]:
    """The gate: empty if both margins are positive, VOL < VIL < VIH < VOH and (curve given) the
    fitted slope at both points is -1 within tol."""
    out = []
    if not fig.nml > 0:
        out.append(f"NML = VIL - VOL = {fig.nml * 1e3:.2f} mV is not positive")
    if not fig.nmh > 0:
        out.append(f"NMH = VOH - VIH = {fig.nmh * 1e3:.2f} mV is not positive")
    if not fig.vol < fig.vil < fig.vih < fig.voh:
        out.append(f"not VOL < VIL < VIH < VOH: {fig.vol:.4f} {fig.vil:.4f} {fig.vih:.4f} {fig.voh:.4f}")
    if vin is not None and vout is not None:
        for name, at in (("VIL", fig.vil), ("VIH", fig.vih)):
            s = fitted_slope(vin, vout, at)
            if abs(s + 1.0) > tol:
                out.append(f"slope at {name} = {at:.4f} V is {s:.4f}, not -1 within {tol}")
    return out


# ---------------------------------------------------------------------------------------------
# Closed forms (reference notes, beta = 1)
# ---------------------------------------------------------------------------------------------
def closed_form(vdd: float, vtn: float, vtp: float) -> Figures:
    """Eq. 2.16 (VIL), 2.17 (VOH), 2.19 (VIH), 2.20 (VOL) of NOTES, lines 282, 286, 300, 304;
    vtp a positive magnitude. NMH and NML then equal eq. 2.21 and 2.22 (lines 310, 314)."""
    return Figures(vil=(3 * vdd + 5 * vtn - 3 * vtp) / 8,        # eq. 2.16, line 282
                   voh=(7 * vdd + vtn + vtp) / 8,                # eq. 2.17, line 286
                   vih=(5 * vdd + 3 * vtn - 5 * vtp) / 8,        # eq. 2.19, line 300
                   vol=(vdd - vtn - vtp) / 8)                    # eq. 2.20, line 304


def closed_form_margins(vdd: float, vtn: float, vtp: float) -> tuple[float, float]:
    """(NMH, NML) as eq. 2.21 and 2.22 of NOTES (lines 310, 314) write them directly."""
    return (vdd - vtn + 3 * vtp) / 4, (vdd + 3 * vtn - vtp) / 4


def vt_elr(vgs: list[float], ids: list[float], vds: float) -> tuple[float, float]:
    """(Vt, Vgs at gm max) by max-gm linear extrapolation; vgs, ids, vds as magnitudes."""
    gm = [(ids[k + 1] - ids[k - 1]) / (vgs[k + 1] - vgs[k - 1]) for k in range(1, len(vgs) - 1)]
    k = max(range(len(gm)), key=gm.__getitem__) + 1
    return vgs[k] - ids[k] / gm[k - 1] - vds / 2, vgs[k]


# ---------------------------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------------------------
def _fet_line(name: str, d: str, g: str, s: str, b: str, fet: Fet) -> str:
    params = " ".join(f"{k}={v}" for k, v in fet.params.items() if k in ("w", "l", "nf", "mult", "m"))
    return f"{name} {d} {g} {s} {b} {fet.model} {params}"


def _inst(fet_name: str, fet: Fet) -> str:
    return f"@m.{fet_name.lower()}.m{fet.model.lower()}[vth]"


def deck(bench: Bench, corner: Corner) -> str:
    vdd = corner.vdd
    nodes = []
    for p in bench.ports:
        if p in SUPPLIES:
            nodes.append(SUPPLIES[p])
        elif p == bench.drive:
            nodes.append("vin")
        elif p == bench.sense:
            nodes.append("vout")
        else:
            nodes.append(f"open_{p.lower()}")
    models = tech.pdk_paths()["models"]
    return "\n".join([
        f"* noise margin bench of {bench.cell} at {corner.name} (signoff/noise_margin.py)",
        f'.lib "{models}" {corner.process}',
        f'.include "{Path(bench.netlist).resolve()}"',
        f".temp {corner.temp_c}",
        ".option reltol=1e-7 vntol=1e-9 abstol=1e-15 itl2=500",
        f"Vvdd nm_vdd 0 {vdd}",
        "Vvss nm_vss 0 0",
        f"Vin vin 0 {vdd}",
        f"Xdut {' '.join(nodes)} {bench.subckt}",
        "* Vt devices: the cell's nfet and pfet at the same model, W and L, |Vds| = VT_VDS",
        f"Vdn dn 0 {VT_VDS}",
        "Vgn gn 0 0",
        _fet_line("Xvtn", "dn", "gn", "0", "0", bench.nfet),
        f"Vsp sp 0 {vdd}",
        f"Vdp dp 0 {vdd - VT_VDS}",
        f"Vgp gp 0 {vdd / 2}",
        _fet_line("Xvtp", "dp", "gp", "sp", "sp", bench.pfet),
        ".control",
        "op",
        f"let vthn = {_inst('xvtn', bench.nfet)}",
        f"let vthp = {_inst('xvtp', bench.pfet)}",
        'echo "POINT $&vthn $&vthp"',
        # down from Vdd: a tie's keeper starts on, so its diode-held node starts where it sits
        f"dc vin {vdd} 0 -{STEP_V}",
        "wrdata transfer.txt v(vout)",
        f"dc vgn 0 {vdd} {STEP_V}",
        "wrdata idn.txt i(vdn)",
        f"dc vgp {vdd} 0 -{STEP_V}",
        "wrdata idp.txt i(vdp)",
        "echo DONE",
        ".endc",
        ".end",
    ]) + "\n"


def _read(path: Path) -> tuple[list[float], list[float]]:
    xs, ys = [], []
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if len(w) >= 2:
            xs.append(float(w[0]))
            ys.append(float(w[1]))
    if not xs:
        raise NoiseMarginError(f"{path}: empty")
    return xs, ys


@dataclass
class Result:
    cell: str
    corner: Corner
    kind: str
    what: str
    vin: list[float]
    vout: list[float]
    figures: Figures
    vtn: float
    vtp: float
    vthn_op: float
    vthp_op: float
    nfet: Fet
    pfet: Fet
    closed: Figures = field(init=False)

    def __post_init__(self):
        self.closed = closed_form(self.corner.vdd, self.vtn, self.vtp)


def simulate(bench: Bench, corner: Corner, run: Path) -> Result:
    run = Path(run)
    try:
        rows, _ = _run_ngspice(deck(bench, corner), run)
    except CharError as exc:
        raise NoiseMarginError(str(exc)) from exc
    vin, vout = _read(run / "transfer.txt")
    if vin and vin[0] > vin[-1]:                  # swept down from Vdd: ascending order for transfer()
        vin, vout = vin[::-1], vout[::-1]
    if abs(vin[-1] - corner.vdd) > STEP_V / 2 or len(vin) < corner.vdd / STEP_V:
        raise NoiseMarginError(f"{run}: sweep incomplete")
    figures = transfer(vin, vout)
    vgn, idn = _read(run / "idn.txt")
    vgp, idp = _read(run / "idp.txt")
    # magnitudes: ngspice's i(v) is the current into the source's + node
    vtn, _ = vt_elr(vgn, [-i for i in idn], VT_VDS)
    vtp, _ = vt_elr([corner.vdd - v for v in vgp], [i for i in idp], VT_VDS)
    if len(rows) != 1 or len(rows[0]) != 3:
        raise NoiseMarginError(f"{run}: no [vth] line")
    vthn_op, vthp_op = (float(v) for v in rows[0][1:3])
    return Result(bench.cell, corner, bench.kind, bench.what, vin, vout, figures, vtn, vtp,
                  vthn_op, abs(vthp_op), bench.nfet, bench.pfet)


def run_all(gds_dir: Path, run: Path, cell_list: list[str] | None = None,
            corners=tech.CORNERS, jobs: int = 2) -> list[Result]:
    """Every swept cell at every corner, at most `jobs` ngspice processes at a time."""
    from concurrent.futures import ThreadPoolExecutor

    run = Path(run)
    benches = [bench_for(c, gds_dir, run / c) for c in (cell_list or swept_cells())]
    points = [(b, k) for b in benches for k in corners]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda p: simulate(p[0], p[1], run / p[0].cell / p[1].name), points))


# ---------------------------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------------------------
def _mv(v: float) -> str:
    return f"{v * 1e3:.0f}"


def report(results: list[Result], path: Path) -> Path:
    ties = cells.of_kind("tie")
    lines = [
        "# Noise margins",
        "",
        "Written by `python3 -m signoff.noise_margin report reports/noise_margins.md` "
        "(signoff/noise_margin.py). All levels in mV.",
        "",
        "Simulated (sim): DC sweep, 1 mV steps, ngspice; VIL/VOH and VIH/VOL are the two points where "
        "dVout/dVin = -1 (first and last crossing, interpolated); NMH = VOH - VIH, NML = VIL - VOL. "
        f"Gate (tests/test_67_noise_margin.py): both margins > 0, VOL < VIL < VIH < VOH, slope at "
        f"each point -1 within {SLOPE_TOL} (least-squares over +-{FIT_HALF_V * 1e3:.0f} mV).",
        "",
        f"Closed form (cf): eq. 2.16, 2.17, 2.19, 2.20 of the reference notes "
        f"`{Path(NOTES).name}` (lines 282, 286, 300, 304; margins as eq. 2.21, 2.22, lines 310, 314), "
        "which assume beta = Kn/Kp = 1 (lines 201, 268); not gated on. Vtn, Vtp: max-gm linear "
        f"extrapolation of an Id-Vgs sweep (1 mV steps) at |Vds| = {VT_VDS * 1e3:.0f} mV, minus "
        "|Vds|/2, of the cell's own nfet and pfet (model, W, L per finger of its schematic) at the "
        "corner; Vtp as a magnitude. vth(op): ngspice's BSIM4 `@m...[vth]` at the same |Vds| (Vgs = Vdd/2), for comparison only.",
        "",
    ]
    by_cell: dict[str, list[Result]] = {}
    for r in results:
        by_cell.setdefault(r.cell, []).append(r)
    for cell, rs in by_cell.items():
        r0 = rs[0]
        lines += [f"## {cell}", "",
                  f"Swept: {r0.what}.", "",
                  f"Vt devices: {r0.nfet.model} w={r0.nfet.params.get('w')} l={r0.nfet.params.get('l')}, "
                  f"{r0.pfet.model} w={r0.pfet.params.get('w')} l={r0.pfet.params.get('l')}.", "",
                  "| cell | corner | Vdd | Vtn | Vtp | vth(op) n, p | VIL sim / cf | VIH sim / cf | "
                  "VOL sim / cf | VOH sim / cf | NML sim / cf | NMH sim / cf |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for r in rs:
            s, c = r.figures, r.closed
            lines.append(
                f"| {cell} | {r.corner.name} | {_mv(r.corner.vdd)} | {_mv(r.vtn)} | {_mv(r.vtp)} | "
                f"{_mv(r.vthn_op)}, {_mv(r.vthp_op)} | "
                + " | ".join(f"{_mv(getattr(s, k))} / {_mv(getattr(c, k))}"
                             for k in ("vil", "vih", "vol", "voh", "nml", "nmh")) + " |")
        lines.append("")
    if not ties:
        lines += ["## Ties", "", "No cell of KIND \"tie\" in cells/ yet: no tie is swept.", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m signoff.noise_margin")
    parser.add_argument("command", choices=["report"])
    parser.add_argument("out", type=Path)
    parser.add_argument("--gds", type=Path, default=REPO / "build" / "gds")
    parser.add_argument("--run", type=Path, default=REPO / "build" / "run" / "noise_margin")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    results = run_all(args.gds, args.run, jobs=args.jobs)
    bad = [(r.cell, r.corner.name, p) for r in results for p in problems(r.figures, r.vin, r.vout)]
    print(f"wrote {report(results, args.out)}")
    from signoff import pictures
    by_cell: dict[str, list[Result]] = {}
    for r in results:
        by_cell.setdefault(r.cell, []).append(r)
    for cell, rs in by_cell.items():
        print(f"wrote {pictures.transfer_png(rs, cells.view(cell, 'transfer.png'))}")
    for cell, corner, p in bad:
        print(f"FAIL {cell} {corner}: {p}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
