# kontakt_gcd: sign-off timing of the routed block

Written by `python3 -m signoff.block timing-report`. Routed `6_final.odb` of the ORFS run (platform sky130hd), parasitics extracted by OpenRCX (`extract_parasitics`) and written as SPEF (361 nets), read at every corner; propagated clocks. Spec: `signoff/orfs/block_spec.toml`, constraints `signoff/orfs/constraint.sdc`.

Clock core_clock period 7.000 ns, uncertainty 0.100 ns; input delay 1.400 ns, output delay 1.400 ns; derates early 0.950, late 1.050; max transition 1.500 ns, max capacitance 0.200 pF, max fanout 10. Times in ns.

| corner | setup WNS | setup TNS | setup worst slack | hold WNS | hold TNS | hold worst slack | limit violations | must meet |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| ss_100C_1v60 | 0.000 | 0.000 | 0.096 | 0.000 | 0.000 | 0.817 | 0 | setup |
| tt_025C_1v80 | 0.000 | 0.000 | 2.634 | 0.000 | 0.000 | 0.362 | 0 | (report) |
| ff_n40C_1v95 | 0.000 | 0.000 | 3.722 | 0.000 | 0.000 | 0.199 | 0 | hold |

WNS and TNS count negative slack only (0 when met); worst slack is the smallest slack over all endpoints and path groups (including recovery/removal of rst_n).

Corner and RC pairs (paths: {repo} this checkout, {kit_lib} the PDK's sky130_fd_sc_hd lib/, {flow_home} $FLOW_HOME):

| corner | Liberty | parasitics |
| --- | --- | --- |
| ss_100C_1v60 | `{kit_lib}/sky130_fd_sc_hd__ss_100C_1v60.lib`<br>`{repo}/lib/kontakt_sc__ss_100C_1v60.lib` | OpenRCX, `{flow_home}/platforms/sky130hd/rcx_patterns.rules` model 0 (SPEF `kontakt_gcd.spef`) |
| tt_025C_1v80 | `{kit_lib}/sky130_fd_sc_hd__tt_025C_1v80.lib`<br>`{repo}/lib/kontakt_sc__tt_025C_1v80.lib` | OpenRCX, `{flow_home}/platforms/sky130hd/rcx_patterns.rules` model 0 (SPEF `kontakt_gcd.spef`) |
| ff_n40C_1v95 | `{kit_lib}/sky130_fd_sc_hd__ff_n40C_1v95.lib`<br>`{repo}/lib/kontakt_sc__ff_n40C_1v95.lib` | OpenRCX, `{flow_home}/platforms/sky130hd/rcx_patterns.rules` model 0 (SPEF `kontakt_gcd.spef`) |

The platform ships one RCX rules file, a single nominal model (a link to `{flow_home}/platforms/sky130hs/rcx_patterns.rules`): every corner is timed with the same nominal extraction; the derates are the margin for RC spread.

Result: every must-meet check met.
