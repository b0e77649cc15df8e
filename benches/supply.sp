DAMSEL supply current bench
.include $ROOT/spice/duty_loop.spice
.include $ROOT/spice/delay_loop.spice
.include $ROOT/spice/damsel.spice
.include $ROOT/benches/harness.inc
* KLU runs the extracted core about a third faster than the default solver
.option klu
.param fin=200e6 amp=0.4 ten=5n
* settle 1 us from enable, restart, lead in for 0.4 us
.param tsettled={ceil((ten + 1u)*fin)/fin} tlead=400n
.param tstop={ceil(tlead*fin)/fin + 16/fin}
.csparam fin={fin}
.csparam tsettled={tsettled}
.csparam tstop={tstop}
.include $ROOT/benches/restart.inc

* sine input
Vsine source 0 sin(0 {amp} {fin})

.control
save i(Vdd)
let tkeep = tstop - 17/fin
tran 2p $&tstop $&tkeep 50p
wrdata wave.txt i(Vdd)
echo "fin $&fin" > params.txt
echo "tstop $&tstop" >> params.txt
echo "count 16" >> params.txt
.endc
.end
