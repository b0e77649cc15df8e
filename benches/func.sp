DAMSEL doubling bench
.include $ROOT/spice/duty_loop.spice
.include $ROOT/spice/delay_loop.spice
.include $ROOT/spice/damsel.spice
.include $ROOT/benches/harness.inc
* KLU runs the extracted core about a third faster than the default solver
.option klu
.param fin=200e6 amp=0.4 wave=0 ten=5n div=1
.param tstop={ten + 0.3u + 20/fin}
.csparam fin={fin}
.csparam vdd={vdd}
.csparam tstop={tstop}
.csparam div={div}

* sine or square input
Vsine sine 0 sin(0 {(1-wave)*amp} {fin})
Vsquare source sine pulse({-wave*amp} {wave*amp} 0 200p 200p {0.5/fin-200p} {1/fin})

.control
set num_threads=1

* Refuse the divider modes, which this doubler does not have yet
if div <> 1
  echo "func: clk_in divided by $&div is not built yet"
  quit 1
end

save v(out_p) v(out_n) v(out_cmos)
let tkeep = tstop - 22/fin
tran 2p $&tstop $&tkeep 50p
let outd = v(out_p) - v(out_n)
wrdata wave.txt outd v(out_cmos)
echo "fin $&fin" > params.txt
echo "vdd $&vdd" >> params.txt
echo "tstop $&tstop" >> params.txt
echo "count 20" >> params.txt
echo "cml_swing 0.25" >> params.txt
.endc
.end
