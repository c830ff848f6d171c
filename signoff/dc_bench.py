"""DC figures of the cells without inputs: decap capacitance and leakage, tie output levels.

Decap (every cell of KIND "decap", beside its KIT_EQUIVALENT on the same bench in the same run):
- capacitance between the rails: one AC point at DECAP_AC_HZ with VPWR (and VPB) at Vdd, 1 V AC,
  C = -Im(I(VPWR)) / (2 pi f); per um2 of cell area (the prBoundary width times the row height);
- leakage: the DC current VPWR delivers at Vdd, with gmin/abstol lowered
  so the devices are measured (DC_OPTIONS); per fF of that capacitance. The models have no gate
  tunnelling current, so what is measured is the devices' junction and subthreshold current.
Tie (every cell of KIND "tie"; the kit's conb_1 beside them): the DC level of each output with no
load and with tech.TIE_LOAD_UA drawn from a tie-high output (into VGND) or pushed into a tie-low
output (from ground); the level it must reach is tech.TIE_SWING_FRACTION of the swing.

Both come from R+C extracted netlists (ours: signoff.magic on the built GDS; the kit's: cut from the
kit GDS by signoff.verify.prepare_kit), one ngspice session per cell and corner, at the corners
DC_CORNERS (tt and ss, the issue's conditions: tt 1.80 V 25 C, ss 1.60 V 100 C).

CLI (the Makefile's main build): `python3 -m signoff.dc_bench report reports [--gds build/gds]`
writes reports/decap_dc.md and reports/tie_levels.md; the datasheets take their rows.
The independent check of every figure here is signoff/verify.py (decap_charge, tie_sweep),
compared in tests/test_43_dc_figures.py.
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import cells
from kontaktlint import tech
from kontaktlint.tech import Corner
from signoff.characterize import CharError, _run_ngspice, subckt_ports
from signoff.liberty import cell_area

REPO = Path(__file__).resolve().parent.parent
DECAP_AC_HZ = 1e6
# DC options: the decaps' currents are aA..fA (the models have no gate tunnelling: igcmod = igbmod = 0
# in libs.tech/combined/continuous/models_fet.spice), so gmin and abstol go far below them and reltol
# is tight; the figures then stop moving (1e-9 gives the same digits as 1e-6).
DC_OPTIONS = "gmin=1e-30 abstol=1e-30 reltol=1e-6"
# Tie levels are mV under a uA load: gmin 1e-15 S (fA at 1.8 V) is nine orders below the load.
TIE_OPTIONS = "gmin=1e-15 abstol=1e-15 reltol=1e-6"
DC_CORNERS = tuple(c for c in tech.CORNERS if c.process in ("tt", "ss"))
DECAP_REPORT = "decap_dc.md"
TIE_REPORT = "tie_levels.md"


@dataclass
class Bench:
    """One cell on the DC bench: its extracted netlist, ports and output pins with their constant."""
    cell: str
    netlist: Path
    ports: list[str]
    supplies: dict[str, str]        # port -> "power" | "ground"
    outputs: dict[str, str]         # output pin -> "1" | "0"
    area_um2: float
    ours: bool


def our_bench(cell: str, gds_dir: Path, run: Path) -> Bench:
    from signoff.magic import extract_rc
    gds = Path(gds_dir) / f"{cell}.gds"
    netlist = extract_rc(gds, cell, cells.view(cell, "spice"), Path(run))
    pins = cells.pins(cell)
    ports = subckt_ports(netlist, cell)
    supplies = {p: pins[p][1] for p in ports if pins[p][1] in ("power", "ground")}
    outputs = {p: f.strip() for p, f in cells.function(cell).items()}
    return Bench(cell, netlist, ports, supplies, outputs, cell_area(gds, cell), True)


def kit_bench(kit_cell: str, run: Path) -> Bench:
    from signoff import verify
    dut = verify.prepare_kit(kit_cell, Path(run))
    group = verify.kit_cell_group(tech.CORNERS[0], kit_cell)
    outputs = {}
    for p in dut.outputs:
        pin = verify._groups(group, "pin", p)[0]
        outputs[p] = verify._name(verify._attrs(pin, "function")[0])
    area = float(verify._name(verify._attrs(group, "area")[0]))
    return Bench(kit_cell, dut.netlist, dut.ports, dut.supplies, outputs, area, False)


def _deck_head(bench: Bench, corner: Corner, title: str) -> list[str]:
    return [f"* {title} (signoff/dc_bench.py): {bench.cell} at {corner.name}",
            f'.lib "{tech.pdk_paths()["models"]}" {corner.process}',
            f'.include "{Path(bench.netlist).resolve()}"',
            f".temp {corner.temp_c}"]


def _node(bench: Bench, port: str) -> str:
    kind = bench.supplies.get(port)
    return "vpwr" if kind == "power" else "vgnd" if kind == "ground" else port.lower()


# ---------------------------------------------------------------------------------------------
# Decap
# ---------------------------------------------------------------------------------------------
def decap_deck(bench: Bench, corner: Corner, dc_form: Path) -> str:
    """Capacitance from the R+C netlist (AC); leakage from a second copy, the netlist's DC form
    (subckt <cell>_dc, its resistors shorted: the R+C supply current carries ~10 fA of rounding in a
    12-site decap), on a supply of its own."""
    lines = _deck_head(bench, corner, "decap capacitance and leakage")
    lines.insert(3, f'.include "{Path(dc_form).resolve()}"')
    nodes = " ".join(_node(bench, p) for p in bench.ports)
    lines += [f"Vvpwr vpwr 0 DC {corner.vdd} AC 1", "Vvgnd vgnd 0 DC 0",
              f"Xdut {nodes} {bench.cell}",
              f"Vvleak vleak 0 DC {corner.vdd}",
              f"Xdc {nodes.replace('vpwr', 'vleak')} {bench.cell}_dc",
              ".control",
              "op",                                 # from ngspice's defaults down, one point at a time
              "option gmin=1e-15 abstol=1e-15",
              "op",
              f"option {DC_OPTIONS}",
              "op",
              "let ileak = -i(vvleak)",
              'echo "LEAK $&ileak"',
              f"ac lin 1 {DECAP_AC_HZ:g} {DECAP_AC_HZ:g}",
              f"let cap = -imag(i(vvpwr)) / (2 * pi * {DECAP_AC_HZ:g})",
              "let capr = real(cap)",
              'echo "POINT $&capr"',
              'echo "DONE"', ".endc", ".end", ""]
    return "\n".join(lines)


def decap_figures(bench: Bench, corner: Corner, run: Path) -> dict:
    from signoff.characterize import dc_netlist
    dc_form = dc_netlist(bench.netlist, bench.cell, Path(run) / f"{bench.cell}.dc.spice", name=f"{bench.cell}_dc")
    rows, _ = _run_ngspice(decap_deck(bench, corner, dc_form), run)
    leak = [r for r in rows if r[0] == "LEAK"]
    cap = [r for r in rows if r[0] == "POINT"]
    if len(leak) != 1 or len(cap) != 1:
        raise CharError(f"{run}: no decap result")
    c_ff = float(cap[0][1]) * 1e15
    leak_fa = float(leak[0][1]) * 1e15
    if not c_ff > 0:
        raise CharError(f"{run}: {bench.cell} capacitance {c_ff} fF")
    return {"cell": bench.cell, "corner": corner.name, "vdd": corner.vdd, "ours": bench.ours,
            "area_um2": bench.area_um2, "c_ff": c_ff, "c_ff_per_um2": c_ff / bench.area_um2,
            "leak_fa": leak_fa, "leak_fa_per_ff": leak_fa / c_ff}


# ---------------------------------------------------------------------------------------------
# Tie
# ---------------------------------------------------------------------------------------------
def tie_deck(bench: Bench, corner: Corner, load_ua: float) -> str:
    """Every output unloaded, then each loaded alone: a tie-high's load draws load_ua into ground,
    a tie-low's pushes it in from ground."""
    lines = _deck_head(bench, corner, "tie output levels")
    lines += [f"Vvpwr vpwr 0 DC {corner.vdd}", "Vvgnd vgnd 0 DC 0",
              f"Xdut {' '.join(_node(bench, p) for p in bench.ports)} {bench.cell}"]
    for out, level in bench.outputs.items():
        node = out.lower()
        lines.append(f"Iload_{node} {node} 0 DC 0" if level == "1" else f"Iload_{node} 0 {node} DC 0")
    lines += [".control", "op", f"option {TIE_OPTIONS}", "op"]
    lines.append('echo "LEAK ' + " ".join(f"$&v({o.lower()})" for o in bench.outputs) + '"')
    for out in bench.outputs:
        node = out.lower()
        lines += [f"alter iload_{node} dc = {load_ua * 1e-6:g}", "op",
                  f'echo "POINT {out} $&v({node})"', f"alter iload_{node} dc = 0"]
    lines += ['echo "DONE"', ".endc", ".end", ""]
    return "\n".join(lines)


def tie_figures(bench: Bench, corner: Corner, run: Path, load_ua: float = tech.TIE_LOAD_UA) -> list[dict]:
    rows, _ = _run_ngspice(tie_deck(bench, corner, load_ua), run)
    free = [r for r in rows if r[0] == "LEAK"]
    loaded = {r[1]: float(r[2]) for r in rows if r[0] == "POINT"}
    if len(free) != 1 or set(loaded) != set(bench.outputs):
        raise CharError(f"{run}: no tie result")
    out = []
    for (pin, level), v0 in zip(bench.outputs.items(), (float(v) for v in free[0][1:])):
        out.append({"cell": bench.cell, "pin": pin, "level": level, "corner": corner.name,
                    "vdd": corner.vdd, "ours": bench.ours, "v_open": v0, "v_loaded": loaded[pin],
                    "load_ua": load_ua, "required": required_level(level, corner.vdd)})
    return out


def required_level(level: str, vdd: float) -> float:
    """The level a tie output must reach with the spec's load: at least TIE_SWING_FRACTION of Vdd
    (tie-high), at most (1 - TIE_SWING_FRACTION) of Vdd (tie-low)."""
    f = tech.TIE_SWING_FRACTION
    return f * vdd if level == "1" else (1 - f) * vdd


def meets(row: dict) -> bool:
    return row["v_loaded"] >= row["required"] if row["level"] == "1" else row["v_loaded"] <= row["required"]


# ---------------------------------------------------------------------------------------------
# Run and report
# ---------------------------------------------------------------------------------------------
def benches(gds_dir: Path, run: Path, kinds: tuple[str, ...], jobs: int) -> list[Bench]:
    """Our cells of the kinds, then the kit cell of each (once), extracted in parallel."""
    ours = cells.of_kind(*kinds)
    kit = list(dict.fromkeys(cells.kit_equivalent(c) for c in ours))
    jobs_list = [(lambda c=c: our_bench(c, gds_dir, run / c / "extract")) for c in ours]
    jobs_list += [(lambda k=k: kit_bench(k, run / k)) for k in kit]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda f: f(), jobs_list))


def run_decaps(gds_dir: Path, run: Path, jobs: int = 2) -> list[dict]:
    bs = benches(gds_dir, Path(run), ("decap",), jobs)
    points = [(b, k) for b in bs for k in DC_CORNERS]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda p: decap_figures(p[0], p[1], Path(run) / p[0].cell / p[1].name), points))


def run_ties(gds_dir: Path, run: Path, jobs: int = 2) -> list[dict]:
    bs = benches(gds_dir, Path(run), ("tie",), jobs)
    points = [(b, k) for b in bs for k in DC_CORNERS]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return [r for rows in pool.map(lambda p: tie_figures(p[0], p[1], Path(run) / p[0].cell / p[1].name), points)
                for r in rows]


def decap_report(rows: list[dict], path: Path) -> Path:
    lines = ["# Decap capacitance and leakage", "",
             "Written by `python3 -m signoff.dc_bench report reports` (signoff/dc_bench.py): R+C extracted "
             "netlists, our decaps and the kit's cell of the same width on the same bench in the same run. "
             f"C: one AC point at {DECAP_AC_HZ / 1e6:g} MHz between the rails at Vdd; leakage: the DC "
             f"current from VPWR at Vdd (`{DC_OPTIONS}`; the models have no gate tunnelling current, "
             "igcmod = igbmod = 0, so this is junction and subthreshold current, taken from the netlist's DC form; 0.1 fA is the bench's "
             "resolution, where the sign can change between corners: the Liberty publishes a decap's "
             "leakage below 1 fW as 0). Checked against an independent "
             "charge-step bench in tests/test_43_dc_figures.py.", "",
             "| cell | corner | Vdd V | area um2 | C fF | C fF/um2 | leakage fA | leakage fA/fF |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for r in rows:
        lines.append(f"| {r['cell']} | {r['corner']} | {r['vdd']:.2f} | {r['area_um2']:.4f} | {r['c_ff']:.3f} | "
                     f"{r['c_ff_per_um2']:.4f} | {r['leak_fa']:.4g} | {r['leak_fa_per_ff']:.4g} |")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def tie_report(rows: list[dict], path: Path) -> Path:
    f = tech.TIE_SWING_FRACTION
    lines = ["# Tie output levels", "",
             "Written by `python3 -m signoff.dc_bench report reports` (signoff/dc_bench.py): R+C extracted "
             f"netlists at DC; the loaded level with {tech.TIE_LOAD_UA:g} uA drawn from a tie-high output "
             f"(pushed into a tie-low output), each output loaded alone. Required (tech.TIE_SWING_FRACTION): "
             f"tie-high >= {f:g} Vdd, tie-low <= {1 - f:g} Vdd; CI checks it for our cells "
             "(tests/test_43_dc_figures.py), the kit's conb_1 is shown for comparison.", "",
             "| cell | pin | corner | Vdd V | open mV | loaded mV | required mV | meets |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for r in rows:
        sign = ">=" if r["level"] == "1" else "<="
        lines.append(f"| {r['cell']} | {r['pin']} | {r['corner']} | {r['vdd']:.2f} | {r['v_open'] * 1e3:.2f} | "
                     f"{r['v_loaded'] * 1e3:.2f} | {sign} {r['required'] * 1e3:.1f} | {'yes' if meets(r) else 'NO'} |")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_table(path: Path) -> list[dict[str, str]]:
    """The report's table rows as {header: cell text}."""
    rows = [l for l in Path(path).read_text().splitlines() if l.startswith("|")]
    head = [h.strip() for h in rows[0].strip("|").split("|")]
    return [dict(zip(head, (c.strip() for c in r.strip("|").split("|")))) for r in rows[2:]]


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m signoff.dc_bench")
    ap.add_argument("command", choices=["report"])
    ap.add_argument("out", type=Path)
    ap.add_argument("--gds", type=Path, default=REPO / "build" / "gds")
    ap.add_argument("--run", type=Path, default=REPO / "build" / "run" / "dc_bench")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    decaps = run_decaps(args.gds, args.run / "decap", args.jobs)
    print(f"wrote {decap_report(decaps, args.out / DECAP_REPORT)}")
    ties = run_ties(args.gds, args.run / "tie", args.jobs)
    print(f"wrote {tie_report(ties, args.out / TIE_REPORT)}")
    bad = [r for r in ties if r["ours"] and not meets(r)]
    for r in bad:
        print(f"FAIL {r['cell']} {r['pin']} {r['corner']}: {r['v_loaded']:.4f} V with {r['load_ua']} uA, "
              f"required {r['required']:.4f} V", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
