"""SKY130 technology facts shared by the PCells, the cell builders, the sign-off drivers and the QA kit.

One place for GDS layer numbers, the design rules our layout is drawn to, the yield-style margins
and the unithd row geometry. Lengths are in micrometres; the layout database unit is 1 nm.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

DBU_UM = 0.001          # 1 nm database unit
GRID_UM = 0.005         # manufacturing grid
YIELD_STEP_UM = GRID_UM # yield style: one grid step above the rule where the site allows


def um(value: float) -> int:
    """Micrometres to database units, snapped to integer nm."""
    return int(round(value / DBU_UM))


# --------------------------------------------------------------------------------------------
# GDS layers (layer, datatype) as the kit names them
# --------------------------------------------------------------------------------------------
LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20),
    "nwell_pin": (64, 16),
    "nwell_label": (64, 5),
    "pwell_label": (64, 59),   # substrate (VNB) label purpose
    "pwell_pin": (122, 16),    # substrate (VNB) pin shape, as the kit draws it
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "li1": (67, 20),
    "li1_pin": (67, 16),
    "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
    "met1_label": (68, 5),
    "areaid_sc": (81, 4),      # areaid.standardc
    "prboundary": (235, 4),    # Magic takes the LEF FIXED_BBOX from it
    "outline": (236, 0),       # the kit's cell outline (Magic OUTLINE; the PDK layer map's "boundary")
}

# The routing stack above met1, for checks of a routed block (drawing, pin and label purposes; the
# flow's GDS carries pins on datatype 16). Kept apart from LAYERS, whose keys the LEF check matches
# against LEF layer names for the cells' own layers.
ROUTING_LAYERS: dict[str, tuple[int, int]] = {
    "via": (68, 44),
    "met2": (69, 20), "met2_pin": (69, 16), "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20), "met3_pin": (70, 16), "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20), "met4_pin": (71, 16), "met4_label": (71, 5),
    "via4": (71, 44),
    "met5": (72, 20), "met5_pin": (72, 16), "met5_label": (72, 5),
}
ROUTING_STACK = ("met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")

# Layers compared by the kit XOR check (issue: diff, tap, poly, li1, met1)
XOR_LAYERS = ("diff", "tap", "poly", "li1", "met1")


# --------------------------------------------------------------------------------------------
# Design rules (um) as checked by Magic's sky130A.tech full style and sky130A_mr.drc
# --------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Rules:
    difftap_width: float = 0.15          # difftap.1
    difftap_space: float = 0.27          # difftap.3
    poly_width: float = 0.15             # poly.1a
    poly_space: float = 0.21             # poly.2
    poly_diff_space: float = 0.075       # poly.4
    poly_endcap: float = 0.13            # poly.8: poly overhang of transistor
    diff_past_gate: float = 0.25         # poly.7: diffusion overhang of FET
    licon_size: float = 0.17             # licon.1
    licon_space: float = 0.17            # licon.2
    diff_licon_enc: float = 0.04         # licon.5a
    diff_licon_enc_dir: float = 0.06     # licon.5c (one direction)
    tap_licon_enc_dir: float = 0.12      # licon.7 (one direction)
    poly_licon_enc: float = 0.05         # licon.8
    poly_licon_enc_dir: float = 0.08     # licon.8a (one direction)
    licon_gate_space: float = 0.055      # licon.11
    polycont_diff_space: float = 0.19    # licon.14
    polycont_pdiff_space: float = 0.235  # licon.9 + psdm.5a
    npc_polycont_enc: float = 0.1        # npc enclosure of a poly licon
    npc_width: float = 0.27              # npc.1
    npc_space: float = 0.27              # npc.2
    hvtp_width: float = 0.38             # hvtp.1
    hvtp_space: float = 0.38             # hvtp.2
    li_width: float = 0.17               # li.1
    li_space: float = 0.17               # li.3
    li_licon_enc_dir: float = 0.08       # li.5 (one direction)
    li_mcon_enc: float = 0.0             # ct.4: mcon covered by li1
    mcon_size: float = 0.17              # ct.1
    mcon_space: float = 0.19             # ct.2
    met1_width: float = 0.14             # met1.1
    met1_space: float = 0.14             # met1.2
    met1_mcon_enc: float = 0.03          # met1.4
    met1_mcon_enc_dir: float = 0.06      # met1.5 (one direction)
    via_size: float = 0.15               # via.1a (met1-met2 cut)
    via_space: float = 0.17              # via.2
    met1_via_enc: float = 0.055          # via.4a: met1 enclosure of via
    met1_via_enc_dir: float = 0.085      # via.5a (one of two adjacent sides)
    nwell_width: float = 0.84            # nwell.1
    nwell_space: float = 1.27            # nwell.2a
    nwell_pdiff_enc: float = 0.18        # diff.8 (nwell overlap of p+ diff)
    nwell_ntap_enc: float = 0.18         # nwell overlap of n tap
    implant_diff_enc: float = 0.125      # nsd.5a / psd.5a
    implant_width: float = 0.38          # nsd.1 / psd.1
    implant_space: float = 0.38          # nsd.2 / psd.2
    latchup_um: float = 15.0             # LU.2/LU.3: diffusion to tap must be below this


RULES = Rules()


def yield_space(rule_um: float) -> float:
    """A spacing drawn in the yield style: one grid step above the rule."""
    return round(rule_um + YIELD_STEP_UM, 3)


# --------------------------------------------------------------------------------------------
# Row geometry of sky130_fd_sc_hd (measured on the kit's GDS and LEF)
# --------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    site_name: str = "unithd"
    site_width: float = 0.46
    height: float = 2.72
    rail_width: float = 0.48             # met1 rails centred on y=0 and y=height
    li_rail_width: float = 0.17          # li1 under each met1 rail
    track_x0: float = 0.23               # li1 track grid: x = 0.23 + 0.46 i
    track_y0: float = 0.17               #                y = 0.17 + 0.34 j
    track_pitch_x: float = 0.46
    track_pitch_y: float = 0.34
    nwell_bottom: float = 1.305          # nwell from here to height + nwell_over_top
    nwell_over_top: float = 0.19
    nwell_over_side: float = 0.19        # nwell past each side edge
    hvtp_bottom: float = 1.25
    nsdm_bottom: float = -0.19           # n implant band of the NMOS half
    nsdm_top: float = 1.015
    psdm_bottom: float = 1.355           # p implant band of the PMOS half
    psdm_top: float = 2.91
    rail_implant_band: float = 0.19      # taps: opposite implant over the rails, +-0.19 um
    tap_psdm_bottom: float = 0.19        # taps: psdm over the p tap, from the rail band ...
    tap_psdm_top: float = 0.975          # ... to below the logic cells' npc band
    tap_nsdm_bottom: float = 1.395       # taps: nsdm over the n tap, up to the VPWR rail band
    tap_nsdm_top: float = 2.53           #   (height - rail_implant_band)
    npc_bottom: float = 0.975            # npc band for poly contacts between the halves, full width
    npc_top: float = 1.345


ROW = Row()


def track_x(i: int) -> float:
    return round(ROW.track_x0 + ROW.track_pitch_x * i, 3)


def track_y(j: int) -> float:
    return round(ROW.track_y0 + ROW.track_pitch_y * j, 3)


# --------------------------------------------------------------------------------------------
# Sizing: the unit widths of the scaling rule (../shared/seeds/000_676c364cd3845b0e.txt line 426)
# --------------------------------------------------------------------------------------------
# A drive-1 inverter's nfet and pfet widths (um): our inverters are drawn in fingers of these, a
# series device is scaled by its stack (kontaktlint/checks/sizing_lint.py judges it).
UNIT_W_N = 0.64
UNIT_W_P = 0.985


# --------------------------------------------------------------------------------------------
# Static current: the DC supply current any input vector of a cell may draw (A), per corner
# --------------------------------------------------------------------------------------------
# 100 x the largest per-vector current our library's cells drew when it was set (the AOI
# kontakt_sc__a2o21oi_1, its output low under 2.955 um pull-up stacks: 7.56 pA at tt, 14.1 pA at
# ss, 25.1 pA at ff, reports/kit_static_current.md gives the vectors; before it, inv_2's 3.02 /
# 5.68 / 10.0 pA);
# kontaktlint/checks/static_current.py says why 100, and tests/test_68_static_current.py holds it to
# the library's currents as measured in each run. A stated number, so that a cell that leaks cannot
# raise its own bound.
STATIC_CURRENT_BOUND_A = {"tt_025C_1v80": 0.756e-9, "ss_100C_1v60": 1.41e-9, "ff_n40C_1v95": 2.51e-9}


# --------------------------------------------------------------------------------------------
# Rail contacts: the mcon row joining the li1 under each rail to its met1
# --------------------------------------------------------------------------------------------
# A rail is shared: with the cells on either side and, flipped, with the row above or below. Their
# mcons meet in one row, so each must stand where every cell's may: on the site's track
# x = track_x0 + i * track_pitch_x, the same in every site. Two per site do not fit (pitch 0.23 um
# against ct.1 + ct.2 = 0.36 um), so a rail holds at most one mcon a site, 0.29 um apart (ct.2 0.19,
# the yield spacing 0.195), 0.145 um from each edge.
def rail_mcon_tracks(width_um: float) -> list[float]:
    """The x of every rail mcon that fits in a cell `width_um` wide: one a site, on its track."""
    half = RULES.mcon_size / 2
    n = int(round(width_um / ROW.site_width, 6) + 1e-9)
    return [x for x in (track_x(i) for i in range(n + 1)) if x - half >= -1e-9 and x + half <= width_um + 1e-9]


def rail_mcons_fit(width_um: float) -> int:
    """How many mcons fit in the rail of a cell `width_um` wide (its li1 running edge to edge)."""
    return len(rail_mcon_tracks(width_um))


# --------------------------------------------------------------------------------------------
# Latch-up: tap distance for the placer (LU.2/LU.3 limit, minus the tap's own half width and margin)
# --------------------------------------------------------------------------------------------
# tapcell -distance is the distance between taps in one row: every diffusion must lie within
# RULES.latchup_um of a tap, so two taps may stand at most 2 x 15 um apart; the kit's flow uses 14 um.
tap_distance_um = 14.0


# --------------------------------------------------------------------------------------------
# Tie cells: the DC load each tie output must carry, and the level it must keep while it does
# (signoff/dc_bench.py states it at tt and ss; tests/test_43_dc_figures.py checks it)
# --------------------------------------------------------------------------------------------
TIE_LOAD_UA = 1.0           # drawn from a tie-high output, pushed into a tie-low output: a tie drives
                            # only gate inputs (fA..pA at DC); 1 uA is six orders above that
TIE_SWING_FRACTION = 0.99   # tie-high >= 0.99 Vdd, tie-low <= 0.01 Vdd with that load


# --------------------------------------------------------------------------------------------
# Process kit location, always from the environment
# --------------------------------------------------------------------------------------------
SUPPORTED_PDKS = ("sky130A",)
KIT_LIBRARY = "sky130_fd_sc_hd"
def kit_short(cell: str) -> str:
    """A kit cell's name without the library prefix (reports): "inv_2"."""
    return cell.removeprefix(KIT_LIBRARY + "__")


# the kit's cells every cell of ours must abut cleanly (abutment check, DRC arrays)
KIT_NEIGHBOURS = tuple(f"{KIT_LIBRARY}__{c}" for c in ("inv_2", "fill_1", "decap_4", "conb_1", "tapvpwrvgnd_1",
                                                        "dfxtp_1"))


class NoKit(RuntimeError):
    """The process kit is missing or unknown: every test fails with `nokit`."""


def pdk_paths() -> dict[str, Path]:
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK")
    if not root or not pdk:
        raise NoKit("nokit: PDK_ROOT and PDK must be set in the environment")
    if pdk not in SUPPORTED_PDKS:
        raise NoKit(f"nokit: PDK={pdk!r} is unknown (supported: {', '.join(SUPPORTED_PDKS)})")
    base = Path(root) / pdk
    paths = {
        "root": Path(root),
        "pdk": base,
        "magicrc": base / "libs.tech/magic" / f"{pdk}.magicrc",
        "netgen_setup": base / "libs.tech/netgen" / f"{pdk}_setup.tcl",
        "klayout_drc": base / "libs.tech/klayout/drc" / f"{pdk}_mr.drc",
        "models": base / "libs.tech/combined/sky130.lib.spice",
        "kit_ref": base / "libs.ref" / KIT_LIBRARY,
        "kit_gds": base / "libs.ref" / KIT_LIBRARY / "gds" / f"{KIT_LIBRARY}.gds",
        "kit_lef": base / "libs.ref" / KIT_LIBRARY / "lef" / f"{KIT_LIBRARY}.lef",
        "kit_spice": base / "libs.ref" / KIT_LIBRARY / "spice" / f"{KIT_LIBRARY}.spice",
        "kit_lib_tt": base / "libs.ref" / KIT_LIBRARY / "lib" / f"{KIT_LIBRARY}__tt_025C_1v80.lib",
    }
    missing = [str(p) for k, p in paths.items() if k != "root" and not p.exists()]
    if missing:
        raise NoKit("nokit: the kit is incomplete, missing: " + ", ".join(missing))
    return paths


# --------------------------------------------------------------------------------------------
# Characterization corners (ngspice, combined model library)
# --------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str          # Liberty suffix, as the kit spells it
    process: str       # section of the combined model library
    temp_c: float
    vdd: float


CORNERS = (
    Corner("tt_025C_1v80", "tt", 25.0, 1.80),
    Corner("ss_100C_1v60", "ss", 100.0, 1.60),
    Corner("ff_n40C_1v95", "ff", -40.0, 1.95),
)

LIBRARY = "kontakt_sc"
