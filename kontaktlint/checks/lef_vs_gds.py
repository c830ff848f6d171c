"""LEF against GDS: the abstract a router sees must match the metal that is drawn.

A small LEF reader (MACRO, ORIGIN, SIZE, PIN/PORT/LAYER/RECT/POLYGON, OBS) turns each macro into
regions per layer. LEF geometry is taken in the cell's own coordinates (ORIGIN only shifts the
placement, which is how Magic writes it and OpenROAD reads it). A LEF layer is checked when its name
is a key of tech.LAYERS (li1, met1, nwell); others (pwell, met2..met5) are counted as unchecked.

Findings (kinds):
  pin_net_missing   a LEF pin whose name labels no node of the GDS
  pin_off_metal     a LEF pin rectangle not covered by GDS shapes of the pin's own node on that layer
                    (of every node the pin's label names: one label on two disjoint shapes is a
                    must-join pin, joined outside the cell, as the kit's double-height level shifters
                    draw their two VGND rails; the kit report found those: mended)
  metal_not_in_lef  GDS li1/met1 of a node that neither a pin of that node nor an OBS rectangle of the
                    layer covers (hidden metal a router would short to). This is the OBS check: every
                    shape not belonging to a pin of its own net must lie inside the OBS of its layer.
  label_without_pin a labelled GDS node with li1/met1 shapes whose name is no LEF pin
  no_macro          the cell has no macro in the LEF
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kontaktlint import layout_nets, tech
from kontaktlint.checks import Finding

CHECK = "lef_vs_gds"
KIT_VERDICT = {
    "no_macro": "a fault of the kit's data: sky130_ef_sc_hd__fill_2 is in the GDS but in neither LEF file",
    "label_without_pin": "the check lacks a rule, not mended here: macro_sparecell is a cell of sub-cells whose "
                         "inner labels (A, Y of its gates) the flat extraction joins with its own; its LEF names "
                         "only the macro's pins",
}
KINDS = {
    "pin_net_missing": "a LEF pin whose name labels no node of the GDS",
    "pin_off_metal": "a LEF pin rectangle not covered by its own node's GDS metal",
    "metal_not_in_lef": "GDS li1/met1 that neither its node's pin nor the OBS covers",
    "label_without_pin": "a labelled GDS node with metal whose name is no LEF pin",
    "no_macro": "the cell has no macro in the LEF",
}
METALS = ("li1", "met1")      # layers whose every GDS shape must be visible in the LEF


@dataclass
class Pin:
    name: str
    shapes: dict[str, db.Region] = field(default_factory=dict)   # LEF layer name -> region (dbu)


@dataclass
class Macro:
    name: str
    origin: tuple[float, float] = (0.0, 0.0)
    size: tuple[float, float] = (0.0, 0.0)
    pins: dict[str, Pin] = field(default_factory=dict)
    obs: dict[str, db.Region] = field(default_factory=dict)


def _tokens(text: str) -> list[str]:
    text = re.sub(r"#[^\n]*", "", text)
    return text.replace(";", " ; ").split()


def _statement(tokens: list[str], i: int) -> tuple[list[str], int]:
    """Tokens from i up to the next ';' (excluded) and the index after it."""
    j = i
    while j < len(tokens) and tokens[j] != ";":
        j += 1
    return tokens[i:j], j + 1


def _um(value: str) -> int:
    return tech.um(float(value))


def parse_lef(source: str | Path) -> dict[str, Macro]:
    """Macros of a LEF file (a path) or LEF text (a str containing 'MACRO')."""
    text = source if isinstance(source, str) and "MACRO" in source else Path(source).read_text()
    tokens = _tokens(text)
    macros: dict[str, Macro] = {}
    macro: Macro | None = None
    pin: Pin | None = None
    target: dict[str, db.Region] | None = None      # pin.shapes or macro.obs while in PORT / OBS
    layer: str | None = None
    i = 0
    while i < len(tokens):
        tok = tokens[i]
        if tok == "MACRO":
            macro = Macro(tokens[i + 1])
            macros[macro.name] = macro
            i += 2
        elif macro is None:
            i += 1
        elif tok == "PIN":
            pin = macro.pins.setdefault(tokens[i + 1], Pin(tokens[i + 1]))
            i += 2
        elif tok == "PORT" and pin is not None:
            target, layer = pin.shapes, None
            i += 1
        elif tok == "OBS":
            target, layer = macro.obs, None
            i += 1
        elif tok == "END":
            if target is not None:                       # bare END of PORT / OBS
                target, layer = None, None
                i += 1
            elif pin is not None and i + 1 < len(tokens) and tokens[i + 1] == pin.name:
                pin = None
                i += 2
            elif i + 1 < len(tokens) and tokens[i + 1] == macro.name:
                macro = None
                i += 2
            else:
                i += 1
        elif tok == "LAYER" and target is not None:
            words, i = _statement(tokens, i + 1)
            layer = words[0]
        elif tok in ("RECT", "POLYGON") and target is not None and layer is not None:
            words, i = _statement(tokens, i + 1)
            if words and words[0] == "MASK":
                words = words[2:]
            values = [_um(w) for w in words]
            if tok == "RECT":
                shape = db.Region(db.Box(*values[:4]))
            else:
                points = [db.Point(values[k], values[k + 1]) for k in range(0, len(values) - 1, 2)]
                shape = db.Region(db.Polygon(points))
            target.setdefault(layer, db.Region()).insert(shape)
        elif tok in ("ORIGIN", "SIZE"):
            words, i = _statement(tokens, i + 1)
            if tok == "ORIGIN":
                macro.origin = (float(words[0]), float(words[1]))
            else:
                macro.size = (float(words[0]), float(words[2]))
        else:
            _, i = _statement(tokens, i)
    return macros


def _where(region: db.Region, dbu: float) -> tuple[float, float]:
    c = region.bbox().center()
    return c.x * dbu, c.y * dbu


def check(nets: layout_nets.CellNets, macro: Macro) -> tuple[list[Finding], int]:
    """Findings for one cell, and the number of LEF rectangles/polygons on unchecked layers."""
    out: list[Finding] = []
    unchecked = 0
    cell = nets.cell

    def finding(kind, node, layer, region, detail=""):
        x, y = _where(region, nets.dbu)
        out.append(Finding("lef_vs_gds", kind, cell, node, layer, x, y, None, detail))

    for pin in macro.pins.values():
        node = nets.node_named(pin.name)
        for layer, rects in pin.shapes.items():
            if layer not in tech.LAYERS:
                unchecked += rects.count()
                continue
            if node is None:
                continue
            gds = db.Region()               # every node the pin's label names: must-join ports
            for named in nets.nodes:
                if pin.name in named.names():
                    gds += named.shapes.get(layer, db.Region())
            for poly in rects.each():
                off = db.Region(poly) - gds
                if not off.is_empty():
                    finding("pin_off_metal", pin.name, layer, off,
                            f"LEF pin shape {poly.bbox()} not on {layer} of {pin.name}")
        checked = [lay for lay in pin.shapes if lay in tech.LAYERS]
        if node is None and checked:
            rect = pin.shapes[checked[0]]
            finding("pin_net_missing", pin.name, checked[0], rect, "no GDS node carries this label")

    for layer, rects in macro.obs.items():
        if layer not in tech.LAYERS:
            unchecked += rects.count()

    for node in nets.nodes:
        own = node.names() & set(macro.pins)
        for layer in METALS:
            gds = node.shapes.get(layer)
            if gds is None:
                continue
            cover = macro.obs.get(layer, db.Region()).dup()
            for name in own:
                cover += macro.pins[name].shapes.get(layer, db.Region())
            hidden = gds - cover
            for poly in hidden.merged().each():
                finding("metal_not_in_lef", node.name, layer, db.Region(poly),
                        f"{poly.area() * nets.dbu ** 2:.4f} um2 of GDS {layer} outside pins and OBS")
        if node.labelled and not own and any(k in node.shapes for k in METALS):
            region = next(node.shapes[k] for k in METALS if k in node.shapes)
            finding("label_without_pin", node.name, "li1" if "li1" in node.shapes else "met1", region,
                    "labelled GDS node is no LEF pin")
    return out, unchecked


def check_layout(layout: db.Layout, macros: dict[str, Macro],
                 cells: list[str]) -> tuple[int, list[Finding], int]:
    """Run over `cells`; returns (cells compared, findings, unchecked LEF shapes)."""
    findings: list[Finding] = []
    unchecked = 0
    compared = 0
    for name in cells:
        macro = macros.get(name)
        nets = layout_nets.extract(layout, name)
        if macro is None:
            findings.append(Finding("lef_vs_gds", "no_macro", name, "", "", 0.0, 0.0, None,
                                    "cell has no LEF macro"))
            continue
        got, skipped = check(nets, macro)
        findings += got
        unchecked += skipped
        compared += 1
    return compared, findings, unchecked
