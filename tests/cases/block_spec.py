"""Altered copies of the block spec (signoff/orfs/block_spec.toml) for tests/test_91_block_spec.py.

Edits are made on the TOML text, so a copy differs from the spec in one literal only:
  numeric_entries   every numeric value: (entry id, line number, literal)
  last_unit         one unit of a literal's last digit (5.000 -> 0.001, 10 -> 1)
  shifted           the text with one literal moved by a delta, written with the literal's own digits
  offsets           the deltas tried on a literal: +1 unit of its quantity, +1 and -1 of its last digit
  swap_corner_liberty, flow_liberty_of   copies with Liberty lists exchanged
"""
from __future__ import annotations

import re
from decimal import Decimal

_TABLE = re.compile(r"^\[(\w+)\]\s*(#.*)?$")
_ARRAY = re.compile(r"^\[\[(\w+)\]\]\s*(#.*)?$")
_NUMBER = re.compile(r"^(\s*)(\w+)(\s*=\s*)(-?\d+(?:\.\d+)?)(\s*(?:#.*)?)$")


def numeric_entries(text: str) -> list[tuple[str, int, str]]:
    """(id, line index, literal) of every numeric value; id is "table.key" or "corner[i].key"."""
    out, table, counts = [], None, {}
    for n, line in enumerate(text.splitlines()):
        if m := _ARRAY.match(line):
            counts[m[1]] = counts.get(m[1], -1) + 1
            table = f"{m[1]}[{counts[m[1]]}]"
        elif m := _TABLE.match(line):
            table = m[1]
        elif (m := _NUMBER.match(line)) and table:
            out.append((f"{table}.{m[2]}", n, m[4]))
    return out


def last_unit(literal: str) -> Decimal:
    return Decimal(1).scaleb(Decimal(literal).as_tuple().exponent)


def offsets(literal: str) -> list[Decimal]:
    unit = last_unit(literal)
    return sorted({Decimal(1), unit, -unit}, reverse=True)


def shifted(text: str, entry_id: str, delta: Decimal) -> str:
    """text with the value of entry_id moved by delta (same number of decimals)."""
    lines = text.splitlines(keepends=True)
    for eid, n, literal in numeric_entries(text):
        if eid == entry_id:
            m = _NUMBER.match(lines[n].rstrip("\n"))
            value = Decimal(literal) + delta
            new = f"{value:.{max(0, -Decimal(literal).as_tuple().exponent)}f}"
            lines[n] = f"{m[1]}{m[2]}{m[3]}{new}{m[5]}\n"
            return "".join(lines)
    raise KeyError(entry_id)


def _liberty_lines(text: str) -> list[int]:
    return [n for n, line in enumerate(text.splitlines()) if re.match(r"^liberty\s*=", line)]


def swap_corner_liberty(text: str, a: int, b: int) -> str:
    """The Liberty lists of the a-th and b-th [[corner]] exchanged (single-line lists)."""
    lines = text.splitlines(keepends=True)
    corner_lines = [n for n in _liberty_lines(text) if _in_corner(text, n)]
    i, j = corner_lines[a], corner_lines[b]
    lines[i], lines[j] = lines[j], lines[i]
    return "".join(lines)


def flow_liberty_of(text: str, corner_index: int) -> str:
    """The [flow] Liberty list replaced by the list of the corner_index-th [[corner]]."""
    lines = text.splitlines(keepends=True)
    libs = _liberty_lines(text)
    flow_start = next(n for n in libs if not _in_corner(text, n))
    flow_end = flow_start
    while "]" not in lines[flow_end]:
        flow_end += 1
    corner = [n for n in libs if _in_corner(text, n)][corner_index]
    return "".join(lines[:flow_start] + [lines[corner]] + lines[flow_end + 1:])


def _in_corner(text: str, line_index: int) -> bool:
    table = None
    for n, line in enumerate(text.splitlines()):
        if n == line_index:
            return table == "corner"
        if m := _ARRAY.match(line) or _TABLE.match(line):
            table = m[1]
    return False
