* Combinational cell characterization bench (signoff/ngspice/comb_bench.sp, filled in by
* signoff/characterize.py): one output, every input a source of its own. Filled twice, each a session
* of its own: the arcs on the R+C netlist (for each arc, an input switching while the others hold its
* sensitizing state, a .control loop over every input slew and output load; one transient per table
* point carries a rising and a falling input edge), and the leakage at every input state (DC
* operating points) on the netlist's DC form.
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMP@
.option reltol=1e-4
Vpwr vpwr 0 @VDD@
Vpb vpb 0 @VDD@
Vgnd vgnd 0 0
Vnb vnb 0 0
* Inputs: linear ramps; the table slew is the 20-80 % time, so the full 0-100 % ramp lasts slew/0.6.
* A held input is a pulse whose two levels are equal.
@INPUTS@
Xdut @PORTS@ @CELL@
Cload @OUT@ 0 1e-15
.control
set vdd = @VDD@
@ARCS@
* Leakage: ngspice's default gmin (1e-12 S from every node to ground) and abstol (1 pA) are larger
* than the devices' own leakage (sub-pA at tt); both are lowered for the DC points so that the
* devices are measured, one state at a time, each reached from ngspice's defaults (a cold start at
* the lowest gmin leaves a large cell's operating point to ngspice's last resorts).
@LEAKAGE@
echo "DONE"
.endc
.end
