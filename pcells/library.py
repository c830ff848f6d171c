"""PCell declarations of the kontakt PCell library (klayout.db), apart from their drawing functions."""
from __future__ import annotations

import klayout.db as db

from pcells import draw

LIBRARY_NAME = "kontakt_pcells"


class Fet(db.PCellDeclarationHelper):
    """Fingered FET: W and L per finger (um), fingers, licon columns per source/drain."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "Width per finger (um)", default=0.65)
        self.param("l", self.TypeDouble, "Gate length (um)", default=0.15)
        self.param("fingers", self.TypeInt, "Fingers", default=2)
        self.param("contact_columns", self.TypeInt, "licon columns per source/drain", default=1)
        self.param("li_strips", self.TypeBoolean, "li1 over each source/drain", default=True)

    def display_text_impl(self):
        return f"fet(w={self.w},l={self.l},nf={self.fingers},cc={self.contact_columns})"

    def produce_impl(self):
        draw.draw_fet(self.cell, self.w, self.l, self.fingers, self.contact_columns, self.li_strips)


class _CutArray(db.PCellDeclarationHelper):
    """A cut array filling a width x height region at the yield spacing, with the given enclosures."""
    defaults = (0.6, 0.6, 0.04, 0.06)

    def __init__(self):
        super().__init__()
        width, height, enc_x, enc_y = self.defaults
        self.param("width", self.TypeDouble, "Region width (um)", default=width)
        self.param("height", self.TypeDouble, "Region height (um)", default=height)
        self.param("enc_x", self.TypeDouble, "Enclosure in x (um)", default=enc_x)
        self.param("enc_y", self.TypeDouble, "Enclosure in y (um)", default=enc_y)

    def draw(self, region):
        raise NotImplementedError

    def produce_impl(self):
        self.draw(draw.Box(0, 0, self.width, self.height))


class LiconArray(_CutArray):
    """licon array (diff, tap or poly below, li1 above)."""
    defaults = (0.6, 0.6, 0.04, 0.06)

    def draw(self, region):
        draw.licon_array(self.cell, region, self.enc_x, self.enc_y)


class MconArray(_CutArray):
    """mcon array (li1 below, met1 above)."""
    defaults = (0.6, 0.17, 0.0, 0.0)

    def draw(self, region):
        draw.mcon_array(self.cell, region, self.enc_x, self.enc_y)


class WellTap(db.PCellDeclarationHelper):
    """Well/substrate tap stripe with licons along its length."""

    def __init__(self):
        super().__init__()
        self.param("width", self.TypeDouble, "Tap width (um)", default=0.18)
        self.param("length", self.TypeDouble, "Tap length (um)", default=0.8)

    def produce_impl(self):
        draw.draw_well_tap(self.cell, self.width, self.length)


class Rail(db.PCellDeclarationHelper):
    """met1 power rail with li1 under it and one mcon a site."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in unithd sites", default=1)

    def produce_impl(self):
        draw.draw_rail(self.cell, self.sites)


class KontaktPCells(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "kontakt_sc PCells: FET, licon/mcon arrays, well tap, rail"
        layout = self.layout()
        layout.dbu = 0.001
        layout.register_pcell("fet", Fet())
        layout.register_pcell("licon_array", LiconArray())
        layout.register_pcell("mcon_array", MconArray())
        layout.register_pcell("well_tap", WellTap())
        layout.register_pcell("rail", Rail())
        self.register(LIBRARY_NAME)


_library: KontaktPCells | None = None


def library() -> KontaktPCells:
    """Register the library once per process."""
    global _library
    if _library is None:
        _library = KontaktPCells()
    return _library


def place(target: db.Cell, pcell: str, params: dict, x: float = 0.0, y: float = 0.0) -> db.Instance:
    """Instantiate a PCell of our library in `target` at (x, y) um."""
    layout = target.layout()
    library()
    variant = layout.create_cell(pcell, LIBRARY_NAME, params)
    if variant is None:
        raise ValueError(f"PCell {pcell} not found in {LIBRARY_NAME}")
    return target.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))
