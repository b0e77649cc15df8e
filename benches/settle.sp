DAMSEL loop settling bench
.include $ROOT/spice/duty_loop.spice
.include $ROOT/spice/delay_loop.spice
.include $ROOT/spice/damsel.spice
.include $ROOT/benches/harness.inc
* KLU runs the extracted core about a third faster than the default solver
.option klu
.param fin=200e6 amp=0.4 duty=0.45 ten=5n
.param tstop={ten + 1u}
.csparam fin={fin}
.csparam vdd={vdd}
.csparam tstop={tstop}

* square input of given duty
Vsquare source 0 pulse({-amp} {amp} 0 200p 200p {duty/fin-200p} {1/fin})

.control
set num_threads=1
save v(xdut.limp) v(xdut.limn) v(out_cmos)
let tkeep = tstop - 10/fin
tran 2p $&tstop $&tkeep 50p
let limd = v(xdut.limp) - v(xdut.limn)
wrdata wave.txt limd v(out_cmos)
echo "fin $&fin" > params.txt
echo "vdd $&vdd" >> params.txt
echo "tstop $&tstop" >> params.txt
echo "count 8" >> params.txt
.endc
.end
