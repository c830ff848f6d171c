* Tap cell bench (signoff/ngspice/tap_bench.sp, filled in by signoff/characterize.py)
* DC current VPWR -> VGND at the corner's supply and at the nominal 1.8 V.
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMP@
Vpwr vpwr 0 @VDD@
Vgnd vgnd 0 0
Xdut @PORTS@ @CELL@
.control
op
echo "LEAK corner $&i(vpwr)"
destroy all
alter vpwr dc = @VNOM@
op
echo "LEAK nominal $&i(vpwr)"
echo "DONE"
.endc
.end
