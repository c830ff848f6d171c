"""A damaged copy of the built tap for tests/test_41_tap.py: its n tap tied to VGND instead of VPWR.

The li1 strap that joins the n tap's contacts to the VPWR rail is removed and a li1 strap from the
VGND rail up over the same contacts is drawn instead (it runs over the p tap's strap, already on
VGND). The nwell then sits on VGND: no junction is reverse-biased between the rails.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from kontaktlint.tech import LAYERS


def n_tap_on_vgnd(tap_gds: Path, out: Path) -> Path:
    layout = db.Layout()
    layout.read(str(tap_gds))
    cell = layout.top_cell()

    def region(name: str) -> db.Region:
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))

    width = region("prboundary").bbox().width()
    ntap = region("tap") & region("nsdm")
    ntap_licon = region("licon") & ntap
    assert not ntap_licon.is_empty(), "the tap has no contact on its n tap"
    li_layer = layout.layer(*LAYERS["li1"])
    rails = [s.bbox() for s in cell.shapes(li_layer).each() if s.bbox().width() >= width]
    assert len(rails) == 2, "expected two full-width li1 rails"
    vgnd_rail, vpwr_rail = sorted(rails, key=lambda b: b.center().y)
    straps = [s for s in cell.shapes(li_layer).each()
              if s.bbox().width() < width and not (db.Region(s.bbox()) & ntap_licon).is_empty()]
    assert straps, "no li1 strap on the n tap's contacts"
    left = min(s.bbox().left for s in straps)
    right = max(s.bbox().right for s in straps)
    top = max(s.bbox().top for s in straps if s.bbox().top < vpwr_rail.bottom) \
        if any(s.bbox().top < vpwr_rail.bottom for s in straps) else ntap_licon.bbox().top + 80
    for s in straps:
        cell.shapes(li_layer).erase(s)
    new = db.Box(left, vgnd_rail.bottom, right, top)
    assert new.top < vpwr_rail.bottom - 170, "the new strap would touch the VPWR rail"
    cell.shapes(li_layer).insert(new)
    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    layout.write(str(out), opts)
    return out
