* Inverter characterization bench (signoff/ngspice/inv_bench.sp, filled in by signoff/characterize.py)
* One session: a .control loop over every input slew and output load; one transient per table point
* carries a rising and a falling input edge; then the leakage at A=0 and A=1 (DC operating points).
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMP@
.option reltol=1e-4
Vpwr vpwr 0 @VDD@
Vpb vpb 0 @VDD@
Vgnd vgnd 0 0
Vnb vnb 0 0
* Linear ramp: the table slew is the 20-80 % time, so the full 0-100 % ramp lasts slew/0.6
Vin a 0 DC 0 PULSE(0 @VDD@ 1e-11 1e-11 1e-11 1e-9 1)
Xdut @PORTS@ @CELL@
Cload y 0 1e-15
.control
set vdd = @VDD@
foreach sl @SLEWS@
  foreach cl @LOADS@
    * t1: input starts rising; t2: input starts falling; tend: end of the run.
    * Each half lasts the ramp plus 40 ns/pF of load: the output settles to the rail within it
    * (checked: the bench reads v(y) at t2 and tend).
    let ramp = $sl / @RAMP_FRACTION@
    let half = ramp + 1e-10 + $cl * 4e4
    let width = half - ramp
    let tmax = ramp / @RAMP_STEPS@ + $cl * 125
    let t1 = 1e-11
    let t2 = t1 + half
    let tend = t2 + half
    let tstop = tend + 1e-12
    let t1r = t1 + ramp
    let t2r = t2 + ramp
    set ramp = "$&ramp"
    set width = "$&width"
    set tmax = "$&tmax"
    set t1 = "$&t1"
    set t2 = "$&t2"
    set tend = "$&tend"
    set tstop = "$&tstop"
    set t1r = "$&t1r"
    set t2r = "$&t2r"
    alter cload = $cl
    alter @vin[pulse] = [ 0 $vdd $t1 $ramp $ramp $width 1 ]
    tran $tmax $tstop 0 $tmax
    meas tran dfall trig v(a) val=@VIN_TH@ rise=1 targ v(y) val=@VOUT_TH@ fall=1
    meas tran drise trig v(a) val=@VIN_TH@ fall=1 targ v(y) val=@VOUT_TH@ rise=1
    meas tran tfall trig v(y) val=@V_HI@ fall=1 targ v(y) val=@V_LO@ fall=1
    meas tran trise trig v(y) val=@V_LO@ rise=1 targ v(y) val=@V_HI@ rise=1
    meas tran efall integ i(vpwr) from=$t1 to=$t2
    meas tran erise integ i(vpwr) from=$t2 to=$tend
    meas tran qrise integ i(vin) from=$t1 to=$t1r
    meas tran qfall integ i(vin) from=$t2 to=$t2r
    meas tran ylow find v(y) at=$t2
    meas tran yhigh find v(y) at=$tend
    echo "POINT $sl $cl $&dfall $&drise $&tfall $&trise $&efall $&erise $&qrise $&qfall $&ylow $&yhigh"
    destroy all
  end
end
* Leakage: ngspice's default gmin (1e-12 S from every node to ground) and abstol (1 pA) are larger
* than the devices' own leakage (sub-pA at tt); both are lowered for the DC points so that the
* devices are measured (gmin 1e-16, 1e-18 and 1e-20 S agree within 0.5 % on inv_2; the library's
* LEAK_GMIN, 1e-24, leaves the decaps' aA currents unmasked too).
option gmin=@LEAK_GMIN@ abstol=@LEAK_ABSTOL@
alter vin dc = 0
op
echo "LEAK 0 $&v(y) $&i(vpwr) $&i(vpb) $&i(vin)"
destroy all
alter vin dc = @VDD@
op
echo "LEAK 1 $&v(y) $&i(vpwr) $&i(vpb) $&i(vin)"
echo "DONE"
.endc
.end
