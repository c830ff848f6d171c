* Tap cell bench (signoff/ngspice/tap_bench.sp, filled in by signoff/characterize.py)
* DC current VPWR -> VGND at the corner's supply and at the nominal 1.8 V.
* Magic extracts no well junction from a tap: the n-well / substrate junction is added here, its
* area and perimeter measured on the GDS, its terminals on the nets the layout connects the
* substrate (anode, through the p tap) and the n-well (cathode, through the n tap) to.
* Dref is the same junction alone across its own source at the same voltage: the reference the
* tap's current is compared with (the tap's current must be the junction's and nothing else).
.lib "@MODELS@" @PROCESS@
.include "@JUNCTION_MODEL@"
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = @AJ_MULT@
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = @PJ_MULT@
.include "@NETLIST@"
.option gmin = @GMIN@ abstol = @ABSTOL@
.temp @TEMP@
Vpwr vpwr 0 @VDD@
Vgnd vgnd 0 0
Xdut @PORTS@ @CELL@
Dnwell @ANODE@ @CATHODE@ sky130_fd_pr__model__parasitic__diode_ps2nw area = @AREA@ pj = @PERIM@
Vref nref 0 @VDD@
Dref 0 nref sky130_fd_pr__model__parasitic__diode_ps2nw area = @AREA@ pj = @PERIM@
.control
op
echo "LEAK corner $&i(vpwr) $&i(vref)"
destroy all
alter vpwr dc = @VNOM@
alter vref dc = @VNOM@
op
echo "LEAK nominal $&i(vpwr) $&i(vref)"
echo "DONE"
.endc
.end
