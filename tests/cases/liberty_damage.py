"""Damaged copies of a committed Liberty, each to be caught by the independent comparison
(signoff/verify.py, tests/test_65_independent.py).

Every function takes the Liberty text and returns the text of a damaged copy; the damage is made
on the liberty-parser tree (groups and attributes renamed, values rewritten at full precision) and
written back with liberty-parser, so the copy is a well-formed Liberty a reader accepts.
"""
from __future__ import annotations

import copy
import functools

from liberty.parser import parse_liberty
from liberty.types import EscapedString

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TABLES = TIMING_TABLES + POWER_TABLES
PIN_CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")
RISE_FALL = {"cell_rise": "cell_fall", "rise_transition": "fall_transition", "rise_power": "fall_power"}
RISE_FALL.update({v: k for k, v in RISE_FALL.items()})
FLIP_SENSE = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}


class NotApplicable(ValueError):
    """The Liberty has nothing this damage could change (e.g. no such table in the cell)."""


def _name(value) -> str:
    return str(value).strip().strip('"')


def _cell(lib, cell: str):
    found = [g for g in lib.groups if g.group_name == "cell" and _name(g.args[0]) == cell]
    if len(found) != 1:
        raise NotApplicable(f"{len(found)} cells {cell}")
    return found[0]


def _walk(group):
    yield group
    for g in group.groups:
        yield from _walk(g)


def _tables(lib, cell: str, kinds) -> list:
    tables = [g for g in _walk(_cell(lib, cell)) if g.group_name in kinds]
    if not tables:
        raise NotApplicable(f"{cell} has no {', '.join(kinds)} table")
    return tables


def _rows(group, name: str) -> list[list[float]]:
    attr = [a for a in group.attributes if a.name == name][0]
    items = attr.value if isinstance(attr.value, list) else [attr.value]
    return [[float(v) for v in _name(item).replace("\\", "").split(",") if v.strip()] for item in items]


def _set_rows(group, name: str, rows: list[list[float]]) -> None:
    attr = [a for a in group.attributes if a.name == name][0]
    attr.value = [EscapedString(", ".join(f"{v:.10g}" for v in row)) for row in rows]


def _template_index(lib, group, name: str):
    template = _name(group.args[0])
    for g in lib.groups:
        if g.group_name in ("lu_table_template", "power_lut_template") and _name(g.args[0]) == template:
            found = [a for a in g.attributes if a.name == name]
            if found:
                return copy.deepcopy(found[0])
    raise NotApplicable(f"no {name} for template {template}")


@functools.lru_cache(maxsize=8)
def _written(text: str) -> str:
    """The Liberty text as liberty-parser writes it back (what a damaged copy is compared with)."""
    return str(parse_liberty(text))


def _edit(text: str, change) -> str:
    lib = parse_liberty(text)
    change(lib)
    out = str(lib)
    if out == _written(text):
        raise NotApplicable("the damage changed nothing")
    return out


# ---------------------------------------------------------------------------------------------
# The damages
# ---------------------------------------------------------------------------------------------
def double_values(text: str, cell: str, figure: str) -> str:
    """Every value of one figure of cell doubled: a table kind (all its tables), a pin capacitance
    (every pin's), 'leakage_power' (every state) or 'cell_leakage_power'."""
    def change(lib):
        c = _cell(lib, cell)
        if figure in TABLES:
            for t in _tables(lib, cell, (figure,)):
                _set_rows(t, "values", [[2 * v for v in row] for row in _rows(t, "values")])
            return
        if figure in PIN_CAPS:
            targets = [(p, figure) for p in c.groups if p.group_name == "pin"]
        elif figure == "leakage_power":
            targets = [(g, "value") for g in c.groups if g.group_name == "leakage_power"]
        elif figure == "cell_leakage_power":
            targets = [(c, "cell_leakage_power")]
        else:
            raise NotApplicable(figure)
        hit = 0
        for group, name in targets:
            for a in group.attributes:
                if a.name == name:
                    a.value = 2 * float(a.value)
                    hit += 1
        if not hit:
            raise NotApplicable(f"{cell} has no {figure}")
    return _edit(text, change)


def duplicate_entry(text: str, cell: str, kind: str) -> str:
    """The first `kind` entry of cell appears twice, the copy carrying the original's values: a
    group (a table, timing, internal_power, leakage_power, pin) or an attribute
    (cell_leakage_power, a pin capacitance, function)."""
    def change(lib):
        for g in _walk(_cell(lib, cell)):
            for child in list(g.groups):
                if child.group_name == kind:
                    g.groups.insert(g.groups.index(child) + 1, copy.deepcopy(child))
                    return
            for attr in list(g.attributes):
                if attr.name == kind:
                    g.attributes.insert(g.attributes.index(attr) + 1, copy.deepcopy(attr))
                    return
        raise NotApplicable(f"{cell} has no {kind}")
    return _edit(text, change)


def swap_rise_fall(text: str, cell: str) -> str:
    """Rise and fall tables swapped: cell_rise <-> cell_fall, rise_transition <-> fall_transition,
    rise_power <-> fall_power."""
    def change(lib):
        for t in _tables(lib, cell, TABLES):
            t.group_name = RISE_FALL[t.group_name]
    return _edit(text, change)


def swap_indices(text: str, cell: str) -> str:
    """index_1 and index_2 swapped in every table of cell (values left as they are)."""
    def change(lib):
        for t in _tables(lib, cell, TABLES):
            names = {a.name for a in t.attributes}
            for k in ("index_1", "index_2"):
                if k not in names:
                    t.attributes.insert(0, _template_index(lib, t, k))
            for a in t.attributes:
                if a.name in ("index_1", "index_2"):
                    a.name = "index_2" if a.name == "index_1" else "index_1"
    return _edit(text, change)


def flip_timing_sense(text: str, cell: str) -> str:
    """negative_unate <-> positive_unate on every timing arc of cell."""
    def change(lib):
        hit = 0
        for g in _walk(_cell(lib, cell)):
            if g.group_name == "timing":
                for a in g.attributes:
                    if a.name == "timing_sense" and _name(a.value) in FLIP_SENSE:
                        a.value = FLIP_SENSE[_name(a.value)]
                        hit += 1
        if not hit:
            raise NotApplicable(f"{cell} has no unate timing arc")
    return _edit(text, change)


def row_min(text: str, cell: str, kind: str) -> str:
    """A max table replaced by the min over each table row (every value of a row set to the row's
    smallest)."""
    def change(lib):
        for t in _tables(lib, cell, (kind,)):
            _set_rows(t, "values", [[min(row)] * len(row) for row in _rows(t, "values")])
    return _edit(text, change)


def scale_leakage(text: str, cell: str, factor: float = 10.0) -> str:
    """Every leakage figure of cell (each state and cell_leakage_power) scaled by factor."""
    def change(lib):
        c = _cell(lib, cell)
        for group, name in [(c, "cell_leakage_power")] + [
                (g, "value") for g in c.groups if g.group_name == "leakage_power"]:
            for a in group.attributes:
                if a.name == name:
                    a.value = factor * float(a.value)
    return _edit(text, change)



# ---------------------------------------------------------------------------------------------
# Damages to one arc of a multi-input cell (an output pin has a timing and an internal_power group
# per related_pin); arcs are numbered by their related_pin in sorted order (A, B; A1, A2, B1, ...)
# ---------------------------------------------------------------------------------------------
def _arc_groups(lib, cell: str, kind: str) -> list:
    """The `kind` groups (timing, internal_power) of cell's output pins, sorted by related_pin."""
    groups = [g for p in _cell(lib, cell).groups if p.group_name == "pin"
              for g in p.groups if g.group_name == kind]
    return sorted(groups, key=lambda g: _name(_related(g)))


def _related(group):
    found = [a for a in group.attributes if a.name == "related_pin"]
    if not found:
        raise NotApplicable(f"a {group.group_name} group without related_pin")
    return found[0].value


def _arc(lib, cell: str, kind: str, index: int):
    groups = _arc_groups(lib, cell, kind)
    if len(groups) < 2 or not -len(groups) <= index < len(groups):
        raise NotApplicable(f"{cell} has {len(groups)} {kind} arcs, no arc {index} of a multi-input cell")
    return groups[index]


def arc_count(text: str, cell: str) -> int:
    """How many timing arcs (related pins) cell's output pins have."""
    try:
        return len(_arc_groups(parse_liberty(text), cell, "timing"))
    except NotApplicable:
        return 0


def arc_pin(text: str, cell: str, index: int) -> str:
    """The related_pin of cell's index-th timing arc (sorted), e.g. 'B' for index 1 of a nand2."""
    return _name(_related(_arc(parse_liberty(text), cell, "timing", index)))


def swap_related_pins(text: str, cell: str, first: int = 0, second: int = 1) -> str:
    """The related_pin of two timing arcs exchanged: each input's tables stand for the other's."""
    def change(lib):
        a, b = _arc(lib, cell, "timing", first), _arc(lib, cell, "timing", second)
        if a is b:
            raise NotApplicable(f"{cell}: arcs {first} and {second} are one arc")
        ra = [x for x in a.attributes if x.name == "related_pin"][0]
        rb = [x for x in b.attributes if x.name == "related_pin"][0]
        ra.value, rb.value = rb.value, ra.value
    return _edit(text, change)


def scale_arc(text: str, cell: str, index: int, kinds, factor: float) -> str:
    """Every table of `kinds` in the index-th arc's timing or internal_power group scaled by factor
    (e.g. the second input's delays halved)."""
    def change(lib):
        hit = 0
        for group_kind in ("timing", "internal_power"):
            if not set(kinds) & set(TIMING_TABLES if group_kind == "timing" else POWER_TABLES):
                continue
            for t in _arc(lib, cell, group_kind, index).groups:
                if t.group_name in kinds:
                    _set_rows(t, "values", [[factor * v for v in row] for row in _rows(t, "values")])
                    hit += 1
        if not hit:
            raise NotApplicable(f"{cell} arc {index} has no {', '.join(kinds)} table")
    return _edit(text, change)


def row_min_arc(text: str, cell: str, index: int, kind: str) -> str:
    """In the index-th arc only, a max table replaced by the min over each table row."""
    def change(lib):
        tables = [t for t in _arc(lib, cell, "timing", index).groups if t.group_name == kind]
        if not tables:
            raise NotApplicable(f"{cell} arc {index} has no {kind}")
        for t in tables:
            _set_rows(t, "values", [[min(row)] * len(row) for row in _rows(t, "values")])
    return _edit(text, change)


def drop_arc(text: str, cell: str, index: int, kind: str = "timing") -> str:
    """The index-th arc's timing (or internal_power) group removed."""
    def change(lib):
        group = _arc(lib, cell, kind, index)
        for p in _cell(lib, cell).groups:
            for i, g in enumerate(p.groups):
                if g is group:
                    del p.groups[i]
                    return
    return _edit(text, change)
