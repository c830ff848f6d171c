# kontakt_sc and kontaktlint

`kontakt_sc` is a SKY130 standard-cell library for 2.72 um rows that abut `sky130_fd_sc_hd`
(site `unithd`), drawn in the yield style: two or more contacts on every node where the width allows,
spacings one 0.005 um grid step above the rule where the site allows. `kontaktlint` is its QA kit:
checks on klayout.db that run on our cells, on a routed block, and (as a report) on the whole
`sky130_fd_sc_hd` library.

Cells so far, each with its layout, schematic, LEF, Verilog model, datasheet and pictures in its
family folder under `cells/`:

| cell | kind | sites | what |
| --- | --- | --- | --- |
| `kontakt_sc__inv_2` | logic | 3 | inverter (a spare cell); A's two poly licons joined by a met1 bridge over Y |
| `kontakt_sc__nand2_1` | logic | 6 | 2-input NAND: series nfets scaled by their stack (2 x 0.64 um, two fingers each), half-width pfet fingers |
| `kontakt_sc__nor2_1` | logic | 6 | 2-input NOR: series pfets scaled by their stack (2 x 0.985 um, two fingers each) |
| `kontakt_sc__a2o21oi_1` | logic | 16 | the spare AOI of the reference notes' worked example, Y = !((A1&A2) \| ((B1\|B2)&C1)), every device at unit x its deepest series path; compared with the kit's o21a_1 + a21oi_1 |
| `kontakt_sc__tap_1` | tap | 1 | well tap, LEF CLASS CORE WELLTAP |
| `kontakt_sc__fill_1`, `fill_2` | fill | 1, 2 | filler, no devices, CORE SPACER (one construction, `cells/fill/filler.py`) |
| `kontakt_sc__decap_3`, `decap_4`, `decap_8`, `decap_12` | decap | 3, 4, 8, 12 | cross-coupled MOS capacitors, no gate on a rail, CORE SPACER (one construction, `cells/decap/moscap_pair.py`; decap_3 stacks its gate pads) |
| `kontakt_sc__tiehi_1` | tie | 5 | tie-high: output pfet driven by an inverter whose input a keeper and a diode hold, CORE TIEHIGH |
| `kontakt_sc__tielo_1` | tie | 5 | tie-low, the mirror, CORE TIELOW |

## Set-up and use (a fresh machine of the `chip` kind)

PDK_ROOT and PDK (sky130A) come from the environment; FLOW_HOME for the routed block.

    make          # builds the library: cell GDS, LEF (Magic), Liberty (ngspice), Verilog, reports
    make test     # runs every sign-off test (what .ci/run runs)

The QA kit on its own:

    python3 -m kontaktlint --gds build/gds/kontakt_sc.gds --lef cells/inv/kontakt_sc__inv_2.lef ...
    python3 -m kontaktlint kit --out reports --ours build/gds/kontakt_sc.gds   # the kit, a report per check
    python3 -m kontaktlint kit --bench --jobs 2                               # its speed against one GDS read
    python3 -m kontaktlint block --gds BLOCK.gds --report reports/block_qa.md  # a routed block

Both install the Python packages of `requirements.txt` first. A missing or unknown kit fails every
test with `nokit`. `.ci/run` checks every tool it calls (`.ci/check-tools` prints their versions),
installs the Debian packages the project uses if missing, then runs `make test`.

## Where things are

| folder | what |
| --- | --- |
| `kontaktlint/tech.py` | layers, rules, row geometry, corners: read by the PCells, the builders, the sign-off and the QA kit |
| `pcells/` | our klayout.db PCells: `fet`, `licon_array`, `mcon_array`, `well_tap`, `rail` (`library.py` declares, `draw.py` draws, `geometry.py` computes) |
| `cells/<family>/` | each cell: layout source `<cell>.py` (it declares its pins, function, footprint, LEF class and kind, its kit equivalent or the kit cells composing its function, and whether it is a spare), hand-written schematic `<cell>.spice`, LEF `<cell>.lef`, Verilog model `<cell>.v`, datasheet `<cell>.md` (beside the kit cell of the same function), pictures `<cell>.layout.png` and, where swept, `<cell>.transfer.png` |
| `cells/build.py` | writes `build/gds/<cell>.gds` and `build/gds/kontakt_sc.gds` (GDS is built, never committed) |
| `lib/` | Liberty per corner (`kontaktlint.tech.CORNERS`): `kontakt_sc__tt_025C_1v80.lib`, `kontakt_sc__ss_100C_1v60.lib`, `kontakt_sc__ff_n40C_1v95.lib` |
| `signoff/` | drivers and scripts: Magic Tcl (DRC, extraction, LEF), netgen, KLayout deck, ngspice benches and characterization, Liberty and Verilog writers, OpenSTA, the OpenROAD-flow-scripts block |
| `signoff/verify.py` | the independent bench: re-simulates every published Liberty figure (own stimulus, `.meas` in the deck, Liberty read with liberty-parser), the kit's cell of the same function on the same bench (`reports/same_bench.md`), and the DC figures below |
| `signoff/dc_bench.py` | DC figures of the cells without inputs: decap capacitance and leakage beside the kit's decap, tie output levels with the spec's load (`tech.TIE_LOAD_UA`) |
| `signoff/noise_margin.py` | DC transfer curves of every inverter and every tie's internal stage, VIL/VIH/VOL/VOH and both margins at every corner, beside the reference notes' closed forms |
| `signoff/pictures.py` | the datasheets' small PNG pictures: each cell's layout, and the transfer curves |
| `signoff/orfs/` | the block: OpenROAD-flow-scripts' gcd (read from `$FLOW_HOME`) under `kontakt_gcd.v`, built with our inverters, NAND2, NOR2, tap, fill, decap and tie cells (taken from the registry by role; the kit's cells of our logic functions dont_use) and one of each spare cell (inputs tied off, kept dont_touch); `block_spec.toml` states its spec (clock, I/O delays, uncertainty, derates, limits, flow corner, corner-RC pairs), tested against the SDC, the flow config and OpenSTA |
| `kontaktlint/checks/` | QA checks, one module each: `grid_site` (site, grid, boundary, pins on tracks; a block's placement), `wells` (nwell and implant bands; a block's rows), `pin_access` (two track points per signal pin, each taking the router's mcon and via stack), `contact_count` (redundant contacts, and the rails' mcon rows), `lef_vs_gds`, `abutment` (two cells edge to edge: rails, wells, rules across the edge; every pair side by side in a block), `tie_topology`, `kit_xor`; on netlists: `sizing_lint` (series devices scaled by their stack, the notes' rule), `static_current` (every input vector at DC against a stated bound) |
| `kontaktlint/layout_nets.py`, `kontaktlint/kit.py` | the one extraction a cell every check shares; the runner: every check over a library on worker processes, one report per check, the bench |
| `tests/` | one pytest module a sign-off step, numbered by level; `tests/cases/` holds inputs the project writes |
| `reports/` | short reports: the QA kit over sky130_fd_sc_hd (`kit_<check>.md`), over the routed block (`block_qa.md`), our cells beside the kit's, the independent verification, decap and tie DC figures, noise margins, the block's timing per corner |
| `GAPS.md` | the one list of figures not yet met (CI prints it) |
