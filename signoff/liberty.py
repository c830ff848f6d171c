"""Liberty files of kontakt_sc: writer, reader and a tolerance comparison.

write_liberty() turns the results of signoff.characterize into lib/kontakt_sc__<corner>.lib in the
kit's conventions (units, 50 % delay and 20/80 % slew thresholds, pg_pins, NLDM 7x7 tables).
The output is deterministic: fixed number formatting, no date, no machine path.

read_liberty() parses any Liberty file into nested groups; compare() lists every difference
between a committed file and a regenerated one where a figure is off by more than 1 % (times also
pass within 0.5 ps), or where a cell, pin, arc, table or text attribute differs.
"""
from __future__ import annotations

import re
from pathlib import Path

import cells
from kontaktlint import tech
from kontaktlint.tech import Corner

DELAY_TEMPLATE = "kontakt_delay_7x7"
POWER_TEMPLATE = "kontakt_power_7x7"

TABLES = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
TIME_TABLES = set(TABLES)
POWER_TABLES = ("fall_power", "rise_power")


def lib_name(corner: Corner) -> str:
    return f"{tech.LIBRARY}__{corner.name}.lib"


def cell_area(gds: Path, top: str) -> float:
    """Cell width from the prBoundary (235/4) of the GDS times the row height, um^2."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    layer = layout.find_layer(*tech.LAYERS["prboundary"])
    if layer is None or cell.bbox_per_layer(layer).empty():
        raise ValueError(f"{gds}: {top} has no prBoundary")
    box = cell.dbbox_per_layer(layer)
    if abs(box.height() - tech.ROW.height) > 1e-6:
        raise ValueError(f"{gds}: prBoundary height {box.height()} is not the row height")
    return round(box.width() * tech.ROW.height, 6)


# ---------------------------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------------------------
def num(value: float) -> str:
    """The one number format of our Liberty files: 10 decimals, or 10 significant digits for a
    magnitude below 1e-4 (a tap's leakage at ff is ~3e-14 nW: fixed decimals would print 0)."""
    if value != 0 and abs(value) < 1e-4:
        return f"{value:.9e}"
    text = f"{value:.10f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def _list(values) -> str:
    return ", ".join(num(v) for v in values)


class _Out:
    def __init__(self) -> None:
        self.lines: list[str] = []
        self.depth = 0

    def line(self, text: str) -> None:
        self.lines.append("    " * self.depth + text if text else "")

    def attr(self, name: str, value: str | float, quote: bool = False) -> None:
        if isinstance(value, float):
            value = num(value)
        self.line(f'{name} : "{value}";' if quote else f"{name} : {value};")

    def open(self, head: str) -> None:
        self.line(head + " {")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.line("}")

    def table(self, kind: str, template: str, index_1, index_2, rows) -> None:
        self.open(f'{kind} ("{template}")')
        self.line(f'index_1("{_list(index_1)}");')
        self.line(f'index_2("{_list(index_2)}");')
        body = [f'"{_list(row)}"' for row in rows]
        self.line("values(" + (", \\\n" + "    " * (self.depth + 1)).join(body) + ");")
        self.close()


def _header(out: _Out, corner: Corner, index_1, index_2) -> None:
    out.line("/* kontakt_sc standard cells, characterized with ngspice from Magic R+C extraction")
    out.line("   (signoff/characterize.py); generated: do not edit. */")
    out.open(f'library ("{tech.LIBRARY}__{corner.name}")')
    out.line('technology ("cmos");')
    out.attr("delay_model", "table_lookup")
    out.attr("time_unit", "1ns", quote=True)
    out.attr("voltage_unit", "1V", quote=True)
    out.attr("current_unit", "1mA", quote=True)
    out.attr("leakage_power_unit", "1nW", quote=True)
    out.attr("pulling_resistance_unit", "1kohm", quote=True)
    out.line('capacitive_load_unit (1.0000000000, "pf");')
    out.attr("nom_process", 1.0)
    out.attr("nom_temperature", float(corner.temp_c))
    out.attr("nom_voltage", float(corner.vdd))
    out.attr("default_operating_conditions", corner.name, quote=True)
    out.open(f'operating_conditions ("{corner.name}")')
    out.attr("process", 1.0)
    out.attr("temperature", float(corner.temp_c))
    out.attr("voltage", float(corner.vdd))
    out.attr("tree_type", "balanced_tree", quote=True)
    out.close()
    for name, volts in (("VGND", 0.0), ("VNB", 0.0), ("VPB", corner.vdd), ("VPWR", corner.vdd)):
        out.line(f'voltage_map ("{name}", {num(volts)});')
    # thresholds as in the kit's Liberty, so that the numbers compare
    for edge in ("rise", "fall"):
        out.attr(f"input_threshold_pct_{edge}", 50.0)
        out.attr(f"output_threshold_pct_{edge}", 50.0)
        out.attr(f"slew_lower_threshold_pct_{edge}", 20.0)
        out.attr(f"slew_upper_threshold_pct_{edge}", 80.0)
    out.attr("slew_derate_from_library", 1.0)
    out.attr("default_max_transition", float(index_1[-1]))
    out.attr("default_cell_leakage_power", 0.0)
    out.attr("default_input_pin_cap", 0.0)
    out.attr("default_output_pin_cap", 0.0)
    out.attr("default_inout_pin_cap", 0.0)
    out.attr("default_fanout_load", 1.0)
    out.attr("in_place_swap_mode", "match_footprint")
    for template, variables in ((DELAY_TEMPLATE, "lu_table_template"), (POWER_TEMPLATE, "power_lut_template")):
        out.open(f'{variables} ("{template}")')
        out.attr("variable_1", "input_net_transition" if variables == "lu_table_template"
                 else "input_transition_time")
        out.attr("variable_2", "total_output_net_capacitance")
        out.line(f'index_1("{_list(index_1)}");')
        out.line(f'index_2("{_list(index_2)}");')
        out.close()


def _pg_pins(out: _Out, cell: str) -> None:
    for pin, attrs in cells.pg_pins(cell):
        out.open(f'pg_pin ("{pin}")')
        for name, value in attrs.items():
            out.attr(name, value, quote=name != "pg_type" and name != "physical_connection")
        out.close()


def _combinational(out: _Out, r: dict, area: float) -> None:
    """A one-output cell: leakage per input state, a pin group per input (capacitances) and the
    output's function, one timing and one internal_power group per arc (related_pin)."""
    cell = r["cell"]
    i1, i2 = r["index_1"], r["index_2"]
    (output, function), = r["function"].items()
    out.open(f'cell ("{cell}")')
    out.attr("area", area)
    out.attr("cell_footprint", cells.footprint(cell), quote=True)
    out.attr("cell_leakage_power", r["leakage_avg"])
    for when in sorted(r["leakage"]):
        out.open("leakage_power ()")
        out.attr("value", r["leakage"][when])
        out.attr("when", when, quote=True)
        out.close()
    _pg_pins(out, cell)
    for name in sorted(r["pins"]):
        pin = r["pins"][name]
        out.open(f'pin ("{name}")')
        out.attr("direction", "input")
        out.attr("capacitance", pin["capacitance"])
        out.attr("rise_capacitance", pin["rise_capacitance"])
        out.attr("fall_capacitance", pin["fall_capacitance"])
        out.attr("max_transition", float(i1[-1]))
        out.attr("related_power_pin", "VPWR", quote=True)
        out.attr("related_ground_pin", "VGND", quote=True)
        out.close()
    out.open(f'pin ("{output}")')
    out.attr("direction", "output")
    out.attr("function", f"({function})", quote=True)
    out.attr("max_capacitance", float(i2[-1]))
    out.attr("max_transition", max(max(max(row) for row in a["tables"][k]) for a in r["arcs"]
                                   for k in ("fall_transition", "rise_transition")))
    out.attr("related_power_pin", "VPWR", quote=True)
    out.attr("related_ground_pin", "VGND", quote=True)
    out.attr("power_down_function", "(!VPWR + VGND)", quote=True)
    for arc in sorted(r["arcs"], key=lambda a: a["related_pin"]):
        out.open("timing ()")
        out.attr("related_pin", arc["related_pin"], quote=True)
        out.attr("timing_sense", arc["sense"])
        out.attr("timing_type", "combinational")
        for kind in TABLES:
            out.table(kind, DELAY_TEMPLATE, i1, i2, arc["tables"][kind])
        out.close()
    for arc in sorted(r["arcs"], key=lambda a: a["related_pin"]):
        out.open("internal_power ()")
        out.attr("related_pin", arc["related_pin"], quote=True)
        for kind in POWER_TABLES:
            out.table(kind, POWER_TEMPLATE, i1, i2, arc["tables"][kind])
        out.close()
    out.close()
    out.close()


def _tap(out: _Out, r: dict, area: float) -> None:
    cell = r["cell"]
    out.open(f'cell ("{cell}")')
    out.attr("area", area)
    out.attr("cell_footprint", cells.footprint(cell), quote=True)
    # The kit's Liberty carries no tap cell at all; ours is listed for its area and leakage and
    # kept out of logic: the placer inserts it (tapcell), the resizer may neither use nor remove it.
    out.attr("dont_touch", "true")
    out.attr("dont_use", "true")
    out.attr("cell_leakage_power", r["leakage_avg"])
    _pg_pins(out, cell)
    out.close()


def _static(out: _Out, r: dict, area: float) -> None:
    """A cell without inputs: area, leakage, pg pins and, for a tie, its constant outputs. Fill and
    decap cells are physical only: the placer inserts them, the resizer may neither use nor remove
    them (as the tap)."""
    cell = r["cell"]
    out.open(f'cell ("{cell}")')
    out.attr("area", area)
    out.attr("cell_footprint", cells.footprint(cell), quote=True)
    if cells.kind(cell) in ("fill", "decap"):
        out.attr("dont_touch", "true")
        out.attr("dont_use", "true")
    out.attr("cell_leakage_power", r["leakage_avg"])
    _pg_pins(out, cell)
    supplies = cells.supply_pins(cell)
    for pin, function in sorted(r["function"].items()):
        out.open(f'pin ("{pin}")')
        out.attr("direction", "output")
        out.attr("function", function, quote=True)
        out.attr("power_down_function", "!VPWR" if function == "1" else "VGND", quote=True)
        if "VPWR" in supplies:
            out.attr("related_power_pin", "VPWR", quote=True)
        if "VGND" in supplies:
            out.attr("related_ground_pin", "VGND", quote=True)
        out.close()
    out.close()


WRITERS = {"combinational": _combinational, "tap": _tap, "static": _static}


def liberty_text(results: list[dict], areas: dict[str, float], corner: Corner) -> str:
    timed = [r for r in results if r["kind"] == "combinational"]
    if not timed:
        raise ValueError("no characterized logic cell: the table templates need its index values")
    if any((r["index_1"], r["index_2"]) != (timed[0]["index_1"], timed[0]["index_2"]) for r in timed):
        raise ValueError("the logic cells were characterized on different table indices")
    out = _Out()
    _header(out, corner, timed[0]["index_1"], timed[0]["index_2"])
    for r in sorted(results, key=lambda r: r["cell"]):
        if r["corner"] != corner.name:
            raise ValueError(f"{r['cell']} was characterized at {r['corner']}, not {corner.name}")
        out.line("")
        WRITERS[r["kind"]](out, r, areas[r["cell"]])
    out.close()
    return "\n".join(out.lines) + "\n"


def write_liberty(results: list[dict], areas: dict[str, float], corner: Corner, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty_text(results, areas, corner))
    return path


# ---------------------------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------------------------
_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _tokens(text: str) -> list[str]:
    out = []
    pos = 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise ValueError(f"Liberty: cannot read at {text[pos:pos + 40]!r}")
        tok = m.group(0)
        pos = m.end()
        if tok.isspace() or tok.startswith("/*") or tok.startswith("//") or tok == "\\\n":
            continue
        out.append(tok)
    return out


def _unquote(tok: str) -> str:
    return tok[1:-1] if tok.startswith('"') else tok


def _new_group(kind: str, args: list[str]) -> dict:
    return {"type": kind, "args": args, "simple": {}, "complex": {}, "groups": []}


def read_liberty(path: Path) -> dict:
    """Parse a Liberty file: {"type", "args", "simple": {name: text}, "complex": {name: [args..]},
    "groups": [same]} for the library group."""
    toks = _tokens(Path(path).read_text())
    pos = 0

    def expect(tok: str) -> None:
        nonlocal pos
        if toks[pos] != tok:
            raise ValueError(f"{path}: expected {tok!r}, found {toks[pos]!r} (token {pos})")
        pos += 1

    def statement(parent: dict | None) -> dict | None:
        nonlocal pos
        name = toks[pos]
        pos += 1
        if toks[pos] == ":":
            pos += 1
            words = []
            while toks[pos] != ";":
                words.append(_unquote(toks[pos]))
                pos += 1
            pos += 1
            parent["simple"][name] = " ".join(words)
            return None
        expect("(")
        args = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(_unquote(toks[pos]))
            pos += 1
        pos += 1
        if toks[pos] == "{":
            pos += 1
            group = _new_group(name, args)
            while toks[pos] != "}":
                statement(group)
            pos += 1
            if parent is not None:
                parent["groups"].append(group)
            return group
        if pos < len(toks) and toks[pos] == ";":
            pos += 1
        parent["complex"].setdefault(name, []).append(args)
        return None

    library = statement(None)
    if library is None or library["type"] != "library":
        raise ValueError(f"{path}: no library group")
    return library


def find_cell(lib: dict, cell: str) -> dict:
    for g in lib["groups"]:
        if g["type"] == "cell" and g["args"] == [cell]:
            return g
    raise KeyError(f"no cell {cell}")


def find_group(group: dict, kind: str, *args: str) -> dict:
    for g in group["groups"]:
        if g["type"] == kind and (not args or g["args"] == list(args)):
            return g
    raise KeyError(f"no {kind}({', '.join(args)}) in {group['type']}({', '.join(group['args'])})")


def table(lib: dict, cell: str, pin: str, kind: str,
          related: str | None = None) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values) of the timing or internal power table `kind` on pin of cell, of the
    arc from `related` (default: the first arc that has one)."""
    p = find_group(find_cell(lib, cell), "pin", pin)
    for arc in p["groups"]:
        if related is not None and arc["simple"].get("related_pin") != related:
            continue
        for t in arc["groups"]:
            if t["type"] == kind:
                return (numbers(t["complex"]["index_1"][0]), numbers(t["complex"]["index_2"][0]),
                        [numbers([row]) for row in t["complex"]["values"][0]])
    raise KeyError(f"no {kind} table on {cell}/{pin}" + (f" related to {related}" if related else ""))


def numbers(args: list[str]) -> list[float]:
    return [float(v) for a in args for v in a.split(",") if v.strip()]


# ---------------------------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------------------------
REL_TOL = 0.01
TIME_ABS_NS = 0.0005          # 0.5 ps
# Numerical-noise floors of the other quantities (far below every figure we publish)
FLOOR = {"cap": 1e-6, "power": 1e-6, "leak": 1e-6}


def _kind(path: tuple[str, ...], name: str) -> str:
    """Quantity of a figure from where it stands: time, cap, power, leak or plain."""
    table_kind = (path[-1] if path else "").split("(")[0]
    if table_kind in TIME_TABLES or table_kind in POWER_TABLES:
        if name == "index_1":
            return "time"
        if name == "index_2":
            return "cap"
        return "time" if table_kind in TIME_TABLES else "power"
    if name in ("max_transition", "default_max_transition"):
        return "time"
    if "capacitance" in name:
        return "cap"
    if name in ("value", "cell_leakage_power", "default_cell_leakage_power"):
        return "leak"
    return "plain"


def _close(a: float, b: float, kind: str) -> bool:
    tol = REL_TOL * abs(a)
    if kind == "time":
        tol = max(tol, TIME_ABS_NS)
    elif kind in FLOOR:
        tol = max(tol, FLOOR[kind])
    return abs(a - b) <= tol


def _as_float(text: str) -> float | None:
    try:
        return float(text)
    except ValueError:
        return None


def _group_key(g: dict) -> str:
    extra = [g["simple"].get(k) for k in ("when", "related_pin") if k in g["simple"]]
    return f"{g['type']}({', '.join(g['args'])})" + "".join(f"[{e}]" for e in extra)


def _compare_values(where: str, name: str, kind: str, a: list[str], b: list[str], out: list[str]) -> None:
    fa, fb = [_as_float(x) for x in a], [_as_float(x) for x in b]
    if len(a) != len(b):
        out.append(f"{where}: {name} has {len(a)} values, regenerated {len(b)}")
        return
    for n, (x, y, sx, sy) in enumerate(zip(fa, fb, a, b)):
        if x is None or y is None:
            if sx != sy:
                out.append(f"{where}: {name} {sx!r} != regenerated {sy!r}")
        elif not _close(x, y, kind):
            at = f"[{n}]" if len(a) > 1 else ""
            out.append(f"{where}: {name}{at} {sx} vs regenerated {sy}")


def _compare_groups(a: dict, b: dict, path: tuple[str, ...], out: list[str]) -> None:
    where = "/".join(path)
    for name in sorted(set(a["simple"]) | set(b["simple"])):
        if name not in b["simple"] or name not in a["simple"]:
            out.append(f"{where}: attribute {name} only in {'committed' if name in a['simple'] else 'regenerated'}")
            continue
        _compare_values(where, name, _kind(path, name), [a["simple"][name]], [b["simple"][name]], out)
    for name in sorted(set(a["complex"]) | set(b["complex"])):
        ca, cb = a["complex"].get(name), b["complex"].get(name)
        if ca is None or cb is None:
            out.append(f"{where}: {name}(...) only in {'committed' if cb is None else 'regenerated'}")
            continue
        if len(ca) != len(cb):
            out.append(f"{where}: {name}(...) appears {len(ca)} times, regenerated {len(cb)}")
            continue
        kind = _kind(path, name)
        for xa, xb in zip(ca, cb):
            if name in ("index_1", "index_2", "values"):
                if len(xa) != len(xb):
                    out.append(f"{where}: {name} has {len(xa)} rows, regenerated {len(xb)}")
                    continue
                for row, (ra, rb) in enumerate(zip(xa, xb)):
                    items_a = [v.strip() for v in ra.split(",") if v.strip()]
                    items_b = [v.strip() for v in rb.split(",") if v.strip()]
                    label = f"{name}[{row}]" if name == "values" else name
                    _compare_values(where, label, kind, items_a, items_b, out)
            else:
                _compare_values(where, name, kind, xa, xb, out)
    ga = {_group_key(g): g for g in a["groups"]}
    gb = {_group_key(g): g for g in b["groups"]}
    for key in sorted(set(ga) | set(gb)):
        if key not in gb:
            out.append(f"{where}: {key} missing from regenerated")
        elif key not in ga:
            out.append(f"{where}: {key} only in regenerated")
        else:
            _compare_groups(ga[key], gb[key], path + (key,), out)


def compare(committed: Path | dict, regenerated: Path | dict) -> list[str]:
    """Every difference between two of our Liberty files beyond the tolerance, as text lines."""
    a = committed if isinstance(committed, dict) else read_liberty(committed)
    b = regenerated if isinstance(regenerated, dict) else read_liberty(regenerated)
    out: list[str] = []
    _compare_groups(a, b, (_group_key(a),), out)
    return out
