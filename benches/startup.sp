DAMSEL delay loop start-up bench
.include $ROOT/spice/duty_loop.spice
.include $ROOT/spice/delay_loop.spice
.include $ROOT/spice/damsel.spice
.include $ROOT/benches/harness.inc
* KLU runs the extracted core about a third faster than the default solver
.option klu
.param fin=200e6 amp=0.4 duty=0.5 ten=0.1n start=0.36
.param tstop={ten + 1u}
.csparam fin={fin}
.csparam vdd={vdd}
.csparam tstop={tstop}

* ctl2 held at one end of its range for the operating point only
.ic v(xdut.ctl2)={start*vdd}

* square input
Vsquare source 0 pulse({-amp} {amp} 0 200p 200p {duty/fin-200p} {1/fin})

.control
set num_threads=1
save v(xdut.limp) v(xdut.limn) v(out_cmos) v(xdut.ctl2)
tran 2p $&tstop 0 50p
let limd = v(xdut.limp) - v(xdut.limn)
wrdata wave.txt limd v(out_cmos)
echo "fin $&fin" > params.txt
echo "vdd $&vdd" >> params.txt
echo "tstop $&tstop" >> params.txt
echo "count 8" >> params.txt
.endc
.end
