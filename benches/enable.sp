DAMSEL loops from enable bench
.include $ROOT/spice/duty_loop.spice
.include $ROOT/spice/delay_loop.spice
.include $ROOT/spice/damsel.spice
.include $ROOT/benches/harness.inc
* KLU runs the extracted core about a third faster than the default solver
.option klu
.param fin=200e6 amp=0.4 ten=5n
.param tmeasure={ten + 1u} tstop={ten + 1.2u}
.csparam fin={fin}
.csparam vdd={vdd}
.csparam tmeasure={tmeasure}
.csparam tstop={tstop}

* sine input
Vsine source 0 sin(0 {amp} {fin})

.control
set num_threads=1
save v(xdut.limp) v(xdut.limn) v(out_cmos) v(xdut.ctl1) v(xdut.ctl2)
tran 2p $&tstop 0 50p
let limd = v(xdut.limp) - v(xdut.limn)
wrdata wave.txt limd v(out_cmos)
wrdata loops.txt v(xdut.ctl1) v(xdut.ctl2)
* The duty figures are taken over the 8 cycles before 1 us from enable, as in the settle bench.
echo "fin $&fin" > params.txt
echo "vdd $&vdd" >> params.txt
echo "tstop $&tmeasure" >> params.txt
echo "count 8" >> params.txt
.endc
.end
