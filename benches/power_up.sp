DAMSEL power-up bench
.include $ROOT/spice/duty_loop.spice
.include $ROOT/spice/delay_loop.spice
.include $ROOT/spice/damsel.spice
.include $ROOT/benches/harness.inc
* KLU runs the extracted core about a third faster than the default solver
.option klu
* vdd ramps from 0 V over tramp with clk_in running, and en rises thold after vdd reaches its value.
* wave=1 gives a square input of the given duty, wave=0 a sine.
.param fin=200e6 amp=0.4 wave=1 duty=0.45 tramp=20n thold=1u
.param ten={tramp + thold}
* duties 1 us after enable, supply current 1.5 us after it; the run goes two input cycles beyond
.param tduty={ten + 1u} tsupply={ten + 1.5u} tstop={tsupply + 2/fin}
.csparam fin={fin}
.csparam vdd={vdd}
.csparam tramp={tramp}
.csparam thold={thold}
.csparam ten={ten}
.csparam tduty={tduty}
.csparam tsupply={tsupply}
.csparam tstop={tstop}

* sine or square input
Vsine sine 0 sin(0 {(1-wave)*amp} {fin})
Vsquare source sine pulse({-wave*amp} {wave*amp} 0 200p 200p {duty/fin-200p} {1/fin})

.control
set num_threads=1
save v(xdut.limp) v(xdut.limn) v(out_p) v(out_n) v(out_cmos) v(xdut.ctl1) v(xdut.ctl2) i(Vdd)
tran 2p $&tstop 0 50p
let limd = v(xdut.limp) - v(xdut.limn)
let outd = v(out_p) - v(out_n)
wrdata wave.txt limd outd v(out_cmos) v(xdut.ctl1) v(xdut.ctl2) i(Vdd)
echo "fin $&fin" > params.txt
echo "vdd $&vdd" >> params.txt
echo "tramp $&tramp" >> params.txt
echo "thold $&thold" >> params.txt
echo "ten $&ten" >> params.txt
echo "tduty $&tduty" >> params.txt
echo "tsupply $&tsupply" >> params.txt
echo "count 8" >> params.txt
echo "supply_count 16" >> params.txt
.endc
.end
