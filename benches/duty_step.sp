DAMSEL duty loop step bench
.include $ROOT/spice/duty_loop.spice
.include $ROOT/spice/delay_loop.spice
.include $ROOT/spice/damsel.spice
.include $ROOT/benches/harness.inc
.param fin=200e6 amp=0.4 ten=5n
.param tstep={ten + ceil(0.8u*fin)/fin - 0.1/fin}
.param tstop={tstep + 0.8u}
.csparam fin={fin}
.csparam tstep={tstep}
.csparam tstop={tstop}

* duty steps from 50 to 55 percent between cycles
Vbefore before 0 pulse({-amp} {amp} 0 200p 200p {0.50/fin-200p} {1/fin})
Vafter after 0 pulse({-amp} {amp} 0 200p 200p {0.55/fin-200p} {1/fin})
Bsource source 0 v = time < {tstep} ? v(before) : v(after)

.control
set num_threads=1
save v(xdut.ctl1)
tran 2p $&tstop 0 50p
wrdata wave.txt v(xdut.ctl1)
let period = 1/fin
echo "period $&period" > params.txt
echo "tstep $&tstep" >> params.txt
echo "tstop $&tstop" >> params.txt
echo "window 100e-9" >> params.txt
.endc
.end
