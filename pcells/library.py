"""PCell declarations of the kontakt PCell library (klayout.db), apart from their drawing functions."""
from __future__ import annotations

import klayout.db as db

from pcells import draw

LIBRARY_NAME = "kontakt_pcells"


class Fet(db.PCellDeclarationHelper):
    """Fingered FET: W and L per finger (um), fingers, licon columns per source/drain; licon-to-gate
    spacing and end enclosure at their yield spacing unless given (a tight frame)."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "Width per finger (um)", default=0.65)
        self.param("l", self.TypeDouble, "Gate length (um)", default=0.15)
        self.param("fingers", self.TypeInt, "Fingers", default=2)
        self.param("contact_columns", self.TypeInt, "licon columns per source/drain", default=1)
        self.param("li_strips", self.TypeBoolean, "li1 over each source/drain", default=True)
        self.param("gate_space", self.TypeDouble, "licon to gate (um), 0: the yield spacing", default=0.0)
        self.param("end_enc", self.TypeDouble, "diff enclosure of the end licons (um), 0: the yield spacing",
                   default=0.0)

    def display_text_impl(self):
        return (f"fet(w={self.w},l={self.l},nf={self.fingers},cc={self.contact_columns},"
                f"gs={self.gate_space},ee={self.end_enc})")

    def produce_impl(self):
        draw.draw_fet(self.cell, self.w, self.l, self.fingers, self.contact_columns, self.li_strips,
                      self.gate_space or None, self.end_enc or None)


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
    """met1 power rail with li1 under it and one mcon a site (or met1 alone)."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in unithd sites", default=1)
        self.param("li_under", self.TypeBoolean, "li1 under the met1, one mcon a site", default=True)

    def produce_impl(self):
        draw.draw_rail(self.cell, self.sites, self.li_under)


class Moscap(db.PCellDeclarationHelper):
    """MOS capacitor: one-finger FET, its gate run into a poly pad of licons above or below the diffusion."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "Width (um)", default=0.64)
        self.param("l", self.TypeDouble, "Gate length (um)", default=1.0)
        self.param("pad_x0", self.TypeDouble, "Pad left edge, from the diffusion's (um)", default=0.8)
        self.param("pad_x1", self.TypeDouble, "Pad right edge, from the diffusion's (um)", default=1.5)
        self.param("licon_gap", self.TypeDouble, "Diffusion edge to the pad's licon row (um)", default=0.195)
        self.param("pad_up", self.TypeBoolean, "Pad above the diffusion (else below)", default=True)

    def display_text_impl(self):
        return f"moscap(w={self.w},l={self.l},{'up' if self.pad_up else 'down'})"

    def produce_impl(self):
        draw.draw_moscap(self.cell, self.w, self.l, self.pad_x0, self.pad_x1, self.licon_gap, self.pad_up)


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
        layout.register_pcell("moscap", Moscap())
        self.register(LIBRARY_NAME)


_library: KontaktPCells | None = None


def library() -> KontaktPCells:
    """Register the library once per process."""
    global _library
    if _library is None:
        _library = KontaktPCells()
    return _library


def place(target: db.Cell, pcell: str, params: dict, x: float = 0.0, y: float = 0.0,
          r90: bool = False) -> db.Instance:
    """Instantiate a PCell of our library in `target` at (x, y) um; with r90 turned a quarter turn
    anticlockwise about its origin first, so that a point (u, v) of the PCell lands on (x - v, y + u)
    (a fet placed so has its gates horizontal; pcells.geometry.rotated_r90 gives its shapes)."""
    layout = target.layout()
    library()
    variant = layout.create_cell(pcell, LIBRARY_NAME, params)
    if variant is None:
        raise ValueError(f"PCell {pcell} not found in {LIBRARY_NAME}")
    rotation = db.DTrans.R90 if r90 else db.DTrans.R0
    return target.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(rotation, db.DVector(x, y))))

