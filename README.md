# kontakt_sc and kontaktlint

`kontakt_sc` is a SKY130 standard-cell library for 2.72 um rows that abut `sky130_fd_sc_hd`
(site `unithd`), drawn in the yield style: two or more contacts on every node where the width allows,
spacings one 0.005 um grid step above the rule where the site allows. `kontaktlint` is its QA kit:
checks on klayout.db that run on our cells, on a routed block, and (as a report) on the whole
`sky130_fd_sc_hd` library.

Cells so far: `kontakt_sc__inv_2` (inverter, 4 sites) and `kontakt_sc__tap_1` (well tap, 1 site).

## Set-up and use (a fresh machine of the `chip` kind)

PDK_ROOT and PDK (sky130A) come from the environment; FLOW_HOME for the routed block.

    make          # builds the library: cell GDS, LEF (Magic), Liberty (ngspice), Verilog, reports
    make test     # runs every sign-off test (what .ci/run runs)

Both install the Python packages of `requirements.txt` first. A missing or unknown kit fails every
test with `nokit`. `.ci/run` checks every tool it calls (`.ci/check-tools` prints their versions),
installs the Debian packages the project uses if missing, then runs `make test`.

## Where things are

| folder | what |
| --- | --- |
| `kontaktlint/tech.py` | layers, rules, row geometry, corners: read by the PCells, the builders, the sign-off and the QA kit |
| `pcells/` | our klayout.db PCells: `fet`, `licon_array`, `mcon_array`, `well_tap`, `rail` (`library.py` declares, `draw.py` draws, `geometry.py` computes) |
| `cells/<family>/` | each cell: layout source `<cell>.py`, hand-written schematic `<cell>.spice`, LEF `<cell>.lef`, Verilog model `<cell>.v`, datasheet `<cell>.md` (beside the kit cell of the same function) |
| `cells/build.py` | writes `build/gds/<cell>.gds` and `build/gds/kontakt_sc.gds` (GDS is built, never committed) |
| `lib/` | Liberty per corner (`kontaktlint.tech.CORNERS`): `kontakt_sc__tt_025C_1v80.lib`, `kontakt_sc__ss_100C_1v60.lib`, `kontakt_sc__ff_n40C_1v95.lib` |
| `signoff/` | drivers and scripts: Magic Tcl (DRC, extraction, LEF), netgen, KLayout deck, ngspice benches and characterization, Liberty and Verilog writers, OpenSTA, the OpenROAD-flow-scripts block |
| `signoff/verify.py` | the independent bench: re-simulates every published Liberty figure (own stimulus, `.meas` in the deck, Liberty read with liberty-parser) and the leakage of the kit's cell of the same function |
| `signoff/orfs/block_spec.toml` | the block's spec (clock, I/O delays, uncertainty, derates, limits, corner-RC pairs), tested against the SDC, the flow config and OpenSTA |
| `kontaktlint/checks/` | QA checks: redundant-contact count, LEF against GDS, XOR against the kit |
| `tests/` | one pytest module a sign-off step, numbered by level; `tests/cases/` holds inputs the project writes |
| `reports/` | short reports: the QA kit over sky130_fd_sc_hd, our cells beside the kit's, the independent verification, the block's timing per corner |
| `GAPS.md` | the one list of figures not yet met (CI prints it) |
