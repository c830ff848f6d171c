* Static cell bench (signoff/ngspice/static_bench.sp, filled in by signoff/characterize.py)
* Cells without inputs (fill, decap, tie): every supply at its rail, outputs open; one DC point
* with gmin and abstol lowered so that the devices' leakage is measured, not gmin, reached from
* ngspice's defaults one operating point at a time (a tie's keeper and inverter form a latch that a
* cold start at the low gmin leaves to ngspice's transient op, which can settle off the DC point).
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMP@
@SOURCES@
Xdut @PORTS@ @CELL@
.control
op
option gmin=1e-15 abstol=1e-15
op
option gmin=1e-18 abstol=1e-18
op
option gmin=@LEAK_GMIN@ abstol=@LEAK_ABSTOL@
op
echo "LEAK @PRINT@"
echo "DONE"
.endc
.end
