* DAMSEL limiter edge range

.param fin=200e6

.param period={1/fin}
.param amplitude=0.6
.csparam fin={fin}

* Supplies and bias
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ibias vdd nbias 50u
Xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive clock input
* Start at the coupling node's DC value: the wave begins at its mean, so no settling is needed.
Vclock source 0 PWL(0 0 0.1n {amplitude} {period/2-0.1n} {amplitude} {period/2+0.1n} {-amplitude}
+ {period-0.1n} {-amplitude} {period+0.1n} {amplitude}) r=0.1n
Rsource source clk_in 50

* Take ref1 from the duty loop's replica
.include $ROOT/spice/duty_loop.spice
Vsense sense 0 {vdd-0.25}
Xloop sense sense loop_ctl1 ref1 0 nbias vdd 0 duty_loop
Vtrim ctl1 ref1 0

Xlimiter clk_in ctl1 ref1 outp outn nbias vdd 0 limiter

* Load with six input pairs
.subckt pair_load inp inn nbias vload vss
Xleft left inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xright right inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRleft vload left vss sky130_fd_pr__res_high_po w=2 l=1
XRright vload right vss sky130_fd_pr__res_high_po w=2 l=1
.ends pair_load
Xload1 outp outn nbias vload 0 pair_load
Xload2 outp outn nbias vload 0 pair_load
Xload3 outp outn nbias vload 0 pair_load
Xload4 outp outn nbias vload 0 pair_load
Xload5 outp outn nbias vload 0 pair_load
Xload6 outp outn nbias vload 0 pair_load

* Load with duty sensing
XRsensep outp sensep 0 sky130_fd_pr__res_high_po w=1 l=152.7
XRsensen outn sensen 0 sky130_fd_pr__res_high_po w=1 l=152.7
XCsensep sensep 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCsensen sensen 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save v(outp) v(outn) i(vdd)
let period = 1/fin
let tstop = 10*period
let tstep = 5e-12
let edge = 8*period
let window = edge - period/2
let settle = 7*period

* Run trim at centre and both ends
foreach offset 0 0.3 -0.3
  alter vtrim dc = $offset
  tran $&tstep $&tstop 0 $&tstep
  let output = v(outp) - v(outn)
  let rising = -1
  let falling = -1
  let supply = 0
  let high = 0
  let low = 0
  meas tran rising when output=0 rise=1 from=$&window
  meas tran falling when output=0 fall=1 from=$&edge
  meas tran supply avg i(vdd) from=$&settle to=$&tstop
  meas tran high max v(outp) from=$&settle to=$&tstop
  meas tran low min v(outp) from=$&settle to=$&tstop
  if rising < 0 or falling < 0
    echo "no output edge at trim offset $offset"
    quit 1
  end
  let rise_delay = rising - edge
  let fall_delay = falling - edge - period/2
  set rise_{$offset} = "$&rise_delay"
  set fall_{$offset} = "$&fall_delay"
  let swing = high - low
  let current_ma = -supply*1e3
  echo "trim $offset: rise delay $&rise_delay fall delay $&fall_delay swing $&swing current_ma $&current_ma"
  if $offset = 0
    let duty = 100*(falling - rising)/period
    set duty = "$&duty"
  end
end

* Report least edge move
let rise_earlier = $rise_0 - $rise_0.3
let rise_later = $rise_-0.3 - $rise_0
let fall_later = $fall_0.3 - $fall_0
let fall_earlier = $fall_0 - $fall_-0.3
let moves = vector(4)
let moves[0] = rise_earlier
let moves[1] = rise_later
let moves[2] = fall_later
let moves[3] = fall_earlier
let edge_range_pct = 100*vecmin(moves)/period
let duty_pct = $duty
echo "edge moves: rise earlier $&rise_earlier later $&rise_later fall earlier $&fall_earlier later $&fall_later"
echo "edge_range_pct = $&edge_range_pct"
echo "duty_pct = $&duty_pct"
.endc

.end
