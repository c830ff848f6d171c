"""Damaged copy of the built inv_2 for the pin access check (tests/test_83_pin_access.py).

Style of tests/cases/damage.py: read a built view, write the damaged copy into `out`, return its path.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from kontaktlint.tech import LAYERS, RULES, ROW
from tests.cases.damage import load, save


def y_pin_one_access_point(inv_gds: Path, out: Path, pin: str = "Y") -> Path:
    """Pin access: leave inv_2's Y (an li1 pin) one reachable track point.

    Intact, Y is reachable on x = 0.69 at y = 0.51 (over the n drain), 1.87 and 2.21 (over the p
    drain); y = 0.85, 1.19 and 1.53 are blocked by A's met1 bridge (y 1.045..1.285), y = 0.17 and
    2.55 lie past the strip's ends. The damage cuts Y's li1 across its full width in each gap between
    two adjacent p-drain licons (li1 and its pin purpose li1_pin), starting at the lower licon's top and RULES.li_space (0.17) tall:
    y 1.725..1.895 and 2.070..2.240. An mcon at y = 1.87 (1.785..1.955) or 2.21 (2.125..2.295) no
    longer lies inside li1, so only (0.69, 0.51) is left. The cut li1 keeps li.3 (pieces 0.17 apart)
    and every licon stays covered (0.08 past it left and right, li.5); the pieces stay one node Y
    through the p drain. The Y label at y = 1.87 falls in the cut and names nothing; the labels at
    y = 0.51 and 1.19 still name Y."""
    layout, cell = load(inv_gds)
    li_index = layout.layer(*LAYERS["li1"])
    li = db.Region(cell.shapes(li_index)).merged()
    labels = [t for t in cell.shapes(layout.layer(*LAYERS["li1_label"])).each(db.Shapes.STexts)
              if t.text.string == pin]
    assert labels, f"no {pin} label on li1"
    strips = [p for p in li.each() if any(p.inside(db.Point(t.text.x, t.text.y)) for t in labels)]
    assert len(strips) == 1, f"expected one li1 shape under the {pin} labels, found {len(strips)}"
    strip = strips[0]
    box = strip.bbox()
    half_height = round(ROW.height / 2 / layout.dbu)
    licons = sorted((s.bbox() for s in cell.shapes(layout.layer(*LAYERS["licon"])).each()
                     if strip.inside(s.bbox().center()) and s.bbox().center().y > half_height),
                    key=lambda b: b.bottom)
    assert len(licons) >= 2, f"{pin} should have at least two p-drain licons, has {len(licons)}"
    cut_height = round(RULES.li_space / layout.dbu)
    cuts = db.Region()
    for lower, upper in zip(licons, licons[1:]):
        assert lower.top + cut_height <= upper.bottom, "no room for a cut between the licons"
        cuts.insert(db.Box(box.left, lower.top, box.right, lower.top + cut_height))
    for key in ("li1", "li1_pin"):          # the pin purpose is li1 too (Magic, layout_nets)
        index = layout.layer(*LAYERS[key])
        damaged = db.Region(cell.shapes(index)) - cuts
        cell.shapes(index).clear()
        cell.shapes(index).insert(damaged)
    return save(layout, out / inv_gds.name)
