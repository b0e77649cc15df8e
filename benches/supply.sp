DAMSEL supply current bench
.include $ROOT/spice/duty_loop.spice
.include $ROOT/spice/delay_loop.spice
.include $ROOT/spice/damsel.spice
.include $ROOT/benches/harness.inc
.param fin=200e6 amp=0.4 ten=5n
.param tstop={ten + 1u + 16/fin}
.csparam fin={fin}
.csparam tstop={tstop}

* sine input
Vsine source 0 sin(0 {amp} {fin})

.control
set num_threads=1
save i(Vdd)
tran 2p $&tstop 0 50p
wrdata wave.txt i(Vdd)
echo "fin $&fin" > params.txt
echo "tstop $&tstop" >> params.txt
echo "count 16" >> params.txt
.endc
.end
