"""LEF against GDS (kontaktlint.checks.lef_vs_gds): our LEFs match our GDS, and a moved pin or a
missing OBS rectangle is found (shown on our inv_2 and on the kit's inv_2 read at run time).
At the limit: every signal and supply pin of our inv_2 moved by one 0.005 um grid step, left,
right, up or down, is found (pin_off_metal and metal_not_in_lef on that pin, nothing else); the
unmoved LEF is clean. The check works in integer nm, so one grid step is 5 dbu, no rounding."""
from __future__ import annotations

import re
from pathlib import Path

import cells
import pytest

from kontaktlint import layout_nets
from kontaktlint.checks import lef_vs_gds

REPO = Path(__file__).resolve().parent.parent
OURS = {cell: cells.view(cell, "lef") for cell in cells.CELLS}
KIT_INV = "sky130_fd_sc_hd__inv_2"


def macro_text(lef_text: str, name: str) -> str:
    match = re.search(rf"^MACRO {name}\n.*?^END {name}\n", lef_text, re.M | re.S)
    assert match, f"no macro {name}"
    return match.group(0)


def move_pin(text: str, pin: str, dx: float, dy: float = 0.0) -> str:
    """The macro text with every RECT of PIN `pin` moved by (dx, dy) um."""
    block = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", text, re.S).group(0)

    def shift(m):
        x1, y1, x2, y2 = (float(v) for v in m.group(1).split())
        return f"RECT {x1 + dx:.3f} {y1 + dy:.3f} {x2 + dx:.3f} {y2 + dy:.3f} ;"

    moved = re.sub(r"RECT ([-\d. ]+?) ;", shift, block)
    assert moved != block
    return text.replace(block, moved)


def drop_first_obs_rect(text: str, layer: str) -> str:
    obs = re.search(r"  OBS\n.*?  END\n", text, re.S).group(0)
    new = re.sub(rf"(LAYER {layer} ;\n)\s+RECT [^;]+;\n", r"\1", obs, count=1)
    assert new != obs
    return text.replace(obs, new)


def kinds(findings):
    return sorted({(f.kind, f.node) for f in findings})


def run(layout, cell, text):
    macro = lef_vs_gds.parse_lef(text)[cell]
    return lef_vs_gds.check(layout_nets.extract(layout, cell), macro)[0]


def test_our_lefs_match_our_gds(built):
    layout = layout_nets.read(built / "kontakt_sc.gds")
    for cell, lef in OURS.items():
        macros = lef_vs_gds.parse_lef(lef)
        assert cell in macros, f"{lef} has no macro {cell}"
        pins = set(macros[cell].pins)
        assert {"VPWR", "VGND"} <= pins
        findings, _ = lef_vs_gds.check(layout_nets.extract(layout, cell), macros[cell])
        assert findings == [], "\n".join(f.line() for f in findings)


def test_moved_pin_is_found_on_our_inv(built):
    layout = layout_nets.read(built / "kontakt_sc.gds")
    cell = "kontakt_sc__inv_2"
    text = OURS[cell].read_text()
    macro = lef_vs_gds.parse_lef(text)[cell]
    (layer, shape), = macro.pins["A"].shapes.items()      # A's one port layer, as Magic wrote it
    width = shape.bbox().width() * layout.dbu
    moved = run(layout, cell, move_pin(macro_text(text, cell), "A", width + 0.17))
    assert ("pin_off_metal", "A") in kinds(moved), moved
    # the metal the pin no longer covers is now hidden metal
    assert ("metal_not_in_lef", "A") in kinds(moved), moved


def test_kit_inv_clean_and_broken(kit):
    layout = layout_nets.read(kit["kit_gds"])
    text = macro_text(kit["kit_lef"].read_text(), KIT_INV)
    assert run(layout, KIT_INV, text) == []
    moved = run(layout, KIT_INV, move_pin(text, "A", 0.5))
    assert ("pin_off_metal", "A") in kinds(moved), moved
    no_obs = run(layout, KIT_INV, drop_first_obs_rect(text, "li1"))
    assert [f.kind for f in no_obs] == ["metal_not_in_lef"], no_obs
    renamed = run(layout, KIT_INV, text.replace("PIN Y\n", "PIN Z\n").replace("END Y\n", "END Z\n"))
    assert ("label_without_pin", "Y") in kinds(renamed) and ("pin_net_missing", "Z") in kinds(renamed), renamed


GRID_UM = 0.005
STEPS = {"left": (-GRID_UM, 0.0), "right": (GRID_UM, 0.0), "up": (0.0, GRID_UM), "down": (0.0, -GRID_UM)}


@pytest.fixture(scope="module")
def our_inv(built):
    cell = "kontakt_sc__inv_2"
    layout = layout_nets.read(built / "kontakt_sc.gds")
    return layout, cell, macro_text(OURS[cell].read_text(), cell)


def test_unmoved_inv_lef_is_clean(our_inv):
    layout, cell, text = our_inv
    assert run(layout, cell, text) == []


@pytest.mark.parametrize("direction", STEPS)
@pytest.mark.parametrize("pin", ("A", "Y", "VPWR", "VGND"))
def test_pin_moved_one_grid_step_is_found(our_inv, pin, direction):
    layout, cell, text = our_inv
    moved = move_pin(text, pin, *STEPS[direction])
    assert moved != text
    findings = run(layout, cell, moved)
    assert kinds(findings) == [("metal_not_in_lef", pin), ("pin_off_metal", pin)], findings
    (layer, _), = lef_vs_gds.parse_lef(text)[cell].pins[pin].shapes.items()   # the pin's one port layer
    assert layer == ("li1" if pin == "Y" else "met1")      # A: the met1 bridge of its two licons
    assert all(f.layer == layer for f in findings), findings
    # the metal left uncovered is one grid step wide along the pin's trailing edges: as much as the
    # pin's shape less its moved copy (one sliver for a rectangle, more for a pin of several widths)
    shape = lef_vs_gds.parse_lef(text)[cell].pins[pin].shapes[layer]
    dx, dy = (round(v / layout.dbu) for v in STEPS[direction])
    uncovered = (shape - shape.moved(dx, dy)).area() * layout.dbu ** 2
    hidden = [f for f in findings if f.kind == "metal_not_in_lef"]
    assert hidden and len(hidden) <= len(list((shape - shape.moved(dx, dy)).each())), hidden
    assert sum(float(f.detail.split()[0]) for f in hidden) == pytest.approx(uncovered, abs=1e-4 * len(hidden)), hidden


def test_must_join_pin_on_two_rails(run_dir):
    """One label on two disjoint met1 rails (a must-join pin, as the kit's double-height level
    shifters draw VGND): a LEF pin with both rails is clean; one rail one grid step off its metal
    is pin_off_metal."""
    import klayout.db as db
    from kontaktlint import tech
    out = run_dir("lef_must_join")
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell("mj")
    met1, label = layout.layer(*tech.LAYERS["met1"]), layout.layer(*tech.LAYERS["met1_label"])
    for y in (0, 5440):
        cell.shapes(met1).insert(db.Box(0, y - 240, 920, y + 240))
        cell.shapes(label).insert(db.Text("VGND", 230, y))
    layout.write(str(out / "mj.gds"))
    nets = layout_nets.extract(layout_nets.read(out / "mj.gds"), "mj")

    def lef(top_y0):
        return (f"MACRO mj\n  PIN VGND\n    PORT\n      LAYER met1 ;\n        RECT 0.000 -0.240 0.920 0.240 ;\n"
                f"        RECT 0.000 {top_y0:.3f} 0.920 {top_y0 + 0.48:.3f} ;\n    END\n  END VGND\nEND mj\n")

    assert lef_vs_gds.check(nets, lef_vs_gds.parse_lef(lef(5.2))["mj"])[0] == []
    got = lef_vs_gds.check(nets, lef_vs_gds.parse_lef(lef(5.2 + tech.GRID_UM))["mj"])[0]
    assert kinds(got) == [("metal_not_in_lef", "VGND"), ("pin_off_metal", "VGND")], got
