DAMSEL delay loop step bench
.include $ROOT/spice/duty_loop.spice
.include $ROOT/spice/delay_loop.spice
.include $ROOT/spice/damsel.spice
.include $ROOT/benches/harness.inc
* KLU runs the extracted core about a third faster than the default solver
.option klu
.param fin=200e6 amp=0.4 ten=5n
.param fafter={fin < 160e6 ? fin*1.05 : fin/1.05}
* settle 1 us from enable, restart, lead in for 0.4 us
.param tsettled={ceil((ten + 1u)*fin)/fin} tlead=400n
.param tstep={ceil(tlead*fin)/fin}
.param tstop={tstep + 0.8u}
.csparam fafter={fafter}
.csparam tsettled={tsettled}
.csparam tstep={tstep}
.csparam tstop={tstop}
.include $ROOT/benches/restart.inc

* sine whose period steps 5 percent toward the band centre, phase continuous, only after the restart
.param tchange={restarted ? tstep : 1}
Bsource source 0 v = {amp}*sin(2*pi*({fin}*min(time, {tchange}) + {fafter}*max(time - {tchange}, 0)))

.control
save v(xdut.ctl2)
tran 2p $&tstop 0 50p
wrdata wave.txt v(xdut.ctl2)
let period = 1/fafter
echo "period $&period" > params.txt
echo "tstep $&tstep" >> params.txt
echo "tstop $&tstop" >> params.txt
echo "window 100e-9" >> params.txt
.endc
.end
