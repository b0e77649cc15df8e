DAMSEL duty loop step bench
.include $ROOT/spice/duty_loop.spice
.include $ROOT/spice/delay_loop.spice
.include $ROOT/spice/damsel.spice
.include $ROOT/benches/harness.inc
* KLU runs the extracted core about a third faster than the default solver
.option klu
.param fin=200e6 amp=0.4 ten=5n
* settle 1 us from enable, restart, lead in for 0.4 us
.param tsettled={ceil((ten + 1u)*fin)/fin} tlead=400n
.param tstep={ceil(tlead*fin)/fin - 0.1/fin}
.param tstop={tstep + 0.8u}
.csparam fin={fin}
.csparam tsettled={tsettled}
.csparam tstep={tstep}
.csparam tstop={tstop}
.include $ROOT/benches/restart.inc

* duty steps from 50 to 55 percent between cycles, only after the restart
.param tchange={restarted ? tstep : 1}
Vbefore before 0 pulse({-amp} {amp} 0 200p 200p {0.50/fin-200p} {1/fin})
Vafter after 0 pulse({-amp} {amp} 0 200p 200p {0.55/fin-200p} {1/fin})
Bsource source 0 v = time < {tchange} ? v(before) : v(after)

.control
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
