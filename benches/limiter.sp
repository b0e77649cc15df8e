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

* Load with d1 and the direct interpolator
Xd1 outp outn t1p t1n nbias vload 0 delay_cell

* Stand in for the direct interpolator: five pairs on one load pair, one tail on as at lock
.subckt interp_load inp inn nbias vload vss
Xpair2p outn inp tail2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.45 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpair2n outp inn tail2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.45 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpair3p outn inp tail3 vss sky130_fd_pr__nfet_01v8 w=60 l=0.45 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpair3n outp inn tail3 vss sky130_fd_pr__nfet_01v8 w=60 l=0.45 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpair4p outn inp tail4 vss sky130_fd_pr__nfet_01v8 w=60 l=0.45 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpair4n outp inn tail4 vss sky130_fd_pr__nfet_01v8 w=60 l=0.45 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpair5p outn inp tail5 vss sky130_fd_pr__nfet_01v8 w=60 l=0.45 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpair5n outp inn tail5 vss sky130_fd_pr__nfet_01v8 w=60 l=0.45 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpair6p outn inp tail6 vss sky130_fd_pr__nfet_01v8 w=60 l=0.45 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpair6n outp inn tail6 vss sky130_fd_pr__nfet_01v8 w=60 l=0.45 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xtail3 tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail2 tail2 vss vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xtail4 tail4 vss vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xtail5 tail5 vss vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xtail6 tail6 vss vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XRloadp vload outp vss sky130_fd_pr__res_high_po w=12 l=10.9
XRloadn vload outn vss sky130_fd_pr__res_high_po w=12 l=10.9
.ends interp_load
Xdirect outp outn nbias vload 0 interp_load

* Load with the routes to them, as the top level estimates
Cwirep outp 0 30f
Cwiren outn 0 30f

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
* Each trimmed edge is searched from half a period before its centre edge, since a full trim moves an edge
* by more than a fifth of the period at 200 MHz, past a window fixed on the input.
let rise_from = window
let fall_from = edge
foreach offset 0 0.3 -0.3
  let scale = 1
  let rising = -1
  let falling = -1
  while rising < 0 or falling < 0
    let trim = $offset*scale
    alter vtrim dc = $&trim
    tran $&tstep $&tstop 0 $&tstep
    let output = v(outp) - v(outn)
    let rising = -1
    let falling = -1
    meas tran rising when output=0 rise=1 from=$&rise_from
    meas tran falling when output=0 fall=1 from=$&fall_from

    * Step a trim that swallows the output pulse back toward the centre
    * With its real loads at ss, -40 C and 200 MHz the full trim leaves no output edge, and the loop can
    * use only the range up to that point.
    if rising < 0 or falling < 0
      let scale = scale - 0.25
      echo "no output edge at trim $&trim, stepping back to $&scale of $offset"
      if scale < 0.3
        echo "no output edge down to half of trim offset $offset"
        quit 1
      end
    end
  end
  let supply = 0
  let high = 0
  let low = 0
  meas tran supply avg i(vdd) from=$&settle to=$&tstop
  meas tran high max v(outp) from=$&settle to=$&tstop
  meas tran low min v(outp) from=$&settle to=$&tstop
  let rise_delay = rising - edge
  let fall_delay = falling - edge - period/2
  set rise_{$offset} = "$&rise_delay"
  set fall_{$offset} = "$&fall_delay"
  let swing = high - low
  let current_ma = -supply*1e3
  echo "trim $&trim: rise delay $&rise_delay fall delay $&fall_delay swing $&swing current_ma $&current_ma"
  if $offset = 0
    let duty = 100*(falling - rising)/period
    set duty = "$&duty"
    let rise_from = rising - period/2
    let fall_from = falling - period/2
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
