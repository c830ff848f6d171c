* Static cell bench (signoff/ngspice/static_bench.sp, filled in by signoff/characterize.py)
* Cells without inputs (fill, decap, tie): every supply at its rail, outputs open; one DC point
* with gmin and abstol lowered so that the devices' leakage is measured, not gmin.
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMP@
@SOURCES@
Xdut @PORTS@ @CELL@
.control
option gmin=@LEAK_GMIN@ abstol=@LEAK_ABSTOL@
op
echo "LEAK @PRINT@"
echo "DONE"
.endc
.end
