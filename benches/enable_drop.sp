DAMSEL enable drop bench
.include $ROOT/spice/duty_loop.spice
.include $ROOT/spice/delay_loop.spice
.include $ROOT/spice/damsel.spice
.include $ROOT/benches/harness.inc
* KLU runs the extracted core about a third faster than the default solver
.option klu
.param fin=200e6 amp=0.4 duty=0.45 ten=5n
* settle 1 us from enable, restart, lead in for 0.1 us, drop en for toff, run 1 us past its return
* The run goes two input cycles beyond the measured window, so that an output edge that starts
* inside the window also ends inside the trace.
.param tsettled={ceil((ten + 1u)*fin)/fin} tlead=100n
.param tdrop={tlead} toff=100n
.param treturn={tdrop + toff + 200p}
.param tmeasure={treturn + 1u} tstop={tmeasure + 2/fin}
.csparam fin={fin}
.csparam vdd={vdd}
.csparam tsettled={tsettled}
.csparam tdrop={tdrop}
.csparam treturn={treturn}
.csparam tmeasure={tmeasure}
.csparam tstop={tstop}
.include $ROOT/benches/restart.inc

* square input of given duty
Vsquare source 0 pulse({-amp} {amp} 0 200p 200p {duty/fin-200p} {1/fin})

.control
save v(xdut.limp) v(xdut.limn) v(out_p) v(out_n) v(out_cmos) v(xdut.nbias)
tran 2p $&tstop 0 50p
let limd = v(xdut.limp) - v(xdut.limn)
let outd = v(out_p) - v(out_n)
wrdata wave.txt limd outd v(out_cmos) v(xdut.nbias)
echo "fin $&fin" > params.txt
echo "vdd $&vdd" >> params.txt
echo "tdrop $&tdrop" >> params.txt
echo "treturn $&treturn" >> params.txt
echo "tmeasure $&tmeasure" >> params.txt
echo "count 8" >> params.txt
echo "cml_swing 0.25" >> params.txt
.endc
.end
