* DAMSEL delay chain and interpolator

.param fin=200e6
* KLU runs the extracted core about a third faster than the default solver
.option klu

.csparam fin={fin}
.csparam vsupply={vdd}

* Supply and bias
Vdd vdd 0 {vdd}
Ibias vdd nbias 50u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive through 50 ohm with 200 ps edges
Vsourcep sourcep 0 pulse({vdd-0.5} {vdd} 0 200p 200p {0.5/fin-200p} {1/fin})
Vsourcen sourcen 0 pulse({vdd} {vdd-0.5} 0 200p 200p {0.5/fin-200p} {1/fin})
Rsourcep sourcep drivep 50
Rsourcen sourcen driven 50
xdriver drivep driven limp limn nbias vdd 0 delay_cell

* Chain
xd1 limp limn tap1p tap1n nbias vdd 0 delay_cell
xd2 tap1p tap1n tap2p tap2n nbias vdd 0 delay_cell
xd3 tap2p tap2n tap3p tap3n nbias vdd 0 delay_cell
xd4 tap3p tap3n tap4p tap4n nbias vdd 0 delay_cell
xd5 tap4p tap4n tap5p tap5n nbias vdd 0 delay_cell
xd6 tap5p tap5n tap6p tap6n nbias vdd 0 delay_cell

* Even out the end taps
xload1 tap1p tap1n vdd 0 delay_load
xd7 tap6p tap6n endp endn nbias vdd 0 delay_cell
xload7 endp endn vdd 0 delay_load

* Interpolators, XOR and output buffer as drawn
Vctl ctl2 0 {0.5*vdd}
Vrun run 0 {vdd}
xladder th1 th2 th3 th4 preset vdd 0 ladder
xcore limp limn tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n tap6p tap6n ctl2 th1 th2 th3 th4 run out_p out_n out_cmos
+ nbias vdd 0 core

* Load the outputs with the next stages on their own supply
Vload vload 0 {vdd}
Xbuffer out_cmos 0 0 vload vload buffered sky130_fd_sc_hd__clkbuf_4
XMloadp nextn out_p nexttail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMloadn nextp out_n nexttail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRnextp vload nextp 0 sky130_fd_pr__res_high_po w=2 l=1.5
XRnextn vload nextn 0 sky130_fd_pr__res_high_po w=2 l=1.5
XMnexttail nexttail nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* Step ctl2 over its range
save xcore.ap xcore.an xcore.bp xcore.bn tap1p tap1n tap3p tap3n tap6p tap6n
let period = 1/fin
let tstop = 2*period + 5n
let points = 31
let fraction = vector(points)*0.01 + 0.36
let delay = vector(points)
let edge = vector(points)
let failures = 0
let celldelay = 0
let cellslope = 0
let k = 0
while k < points
  let level = fraction[k]*vsupply
  alter vctl dc = $&level
  tran 10p $&tstop 0 20p
  let outa = v(xcore.ap) - v(xcore.an)
  let outb = v(xcore.bp) - v(xcore.bn)
  let out1 = v(tap1p) - v(tap1n)
  let out3 = v(tap3p) - v(tap3n)
  let out6 = v(tap6p) - v(tap6n)
  * Skip the first edges, which start from the operating point
  let risestart = 2*period
  let fallstart = 1.5*period
  meas tran arise when outa=0 rise=1 td=$&risestart
  meas tran afall when outa=0 fall=1 td=$&fallstart
  if arise > risestart and afall > fallstart
    meas tran brise when outb=0 rise=1 td=$&arise
    meas tran bfall when outb=0 fall=1 td=$&afall
    let outbslope = deriv(outb)
    meas tran bslope find outbslope at=$&brise
    let delay[k] = (brise - arise + bfall - afall)/2
    let edge[k] = bslope
    if brise <= arise or bfall <= afall
      let failures = failures + 1
    end
  else
    let failures = failures + 1
  end
  * Take the cell delay and slope once
  if k = 0
    meas tran r1 when out1=0 rise=1 td=$&risestart
    meas tran r6 when out6=0 rise=1 td=$&r1
    meas tran f1 when out1=0 fall=1 td=$&fallstart
    meas tran f6 when out6=0 fall=1 td=$&f1
    meas tran r3 when out3=0 rise=1 td=$&risestart
    let out3slope = deriv(out3)
    meas tran s3 find out3slope at=$&r3
    let celldelay = (r6 - r1 + f6 - f1)/10
    let cellslope = s3
  end
  destroy all
  let k = k + 1
end

* Reduce the sweep
let shortest = vecmin(delay)
let longest = vecmax(delay)
let steps = delay[1,points-1] - delay[0,points-2]
let drops = steps lt -0.5e-12
let reversals = mean(drops)*length(drops)
let quarter = abs(delay - period/4)
let best = 0
let k = 1
while k < points
  if quarter[k] < quarter[best]
    let best = k
  end
  let k = k + 1
end
let low_end_deg = shortest*360*fin
let high_end_deg = longest*360*fin
let lock_slope = edge[best]/cellslope
let d_ps = celldelay*1e12
let lock_level = fraction[best]
print fraction delay edge
if failures > 0
  echo "crossings missing at $&failures ctl2 points"
else
  echo "low_end_deg = $&low_end_deg"
  echo "high_end_deg = $&high_end_deg"
  echo "reversals = $&reversals"
  echo "lock_slope = $&lock_slope"
  echo "d_ps = $&d_ps"
end
.endc

.end
