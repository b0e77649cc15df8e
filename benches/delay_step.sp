DAMSEL delay loop step bench
.include $ROOT/spice/duty_loop.spice
.include $ROOT/spice/delay_loop.spice
.include $ROOT/spice/damsel.spice
.include $ROOT/benches/harness.inc
* KLU runs the extracted core about a third faster than the default solver
.option klu
.param fin=200e6 amp=0.4 ten=5n
.param fafter={fin < 160e6 ? fin*1.05 : fin/1.05}
* settle 1 us from enable, restart, lead in for 0.8 us
* At ff_hot and 200 MHz the restart kicks ctl2 by about 5 mV, from the core's inner nodes that the restart
* leaves to the operating point, and 0.4 us after the restart it was still falling by 0.3 mV in 50 ns,
* 3.7% of the step's change over the 100 ns before the step. The step waits until that kick has died.
.param tsettled={ceil((ten + 1u)*fin)/fin} tlead=800n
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
