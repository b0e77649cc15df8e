* DAMSEL restart from settled loops

* Settle with a 100 ps step limit
* This halves the cost of settling. It moves the settled ctl2 by a few mV, which the lead-in after the
* restart, run at the benches' own 50 ps, takes back. The bench sets tsettled on a whole input cycle.
.param settlestep=100p
.csparam settlestep={settlestep}

* Hold the settled state for the operating point
* The loops, their sensing filters, the limiter, the chain and the outputs restart where settling left
* them, so the first cycles after the restart barely kick either integrator. The core's inner nodes are
* left to the operating point, since the extracted core names them otherwise; their kick of a few mV on
* ctl2 dies within the lead-in. hold1 to hold41 follow the list held below, in order, and hold42 to
* hold45 the list thresholds. A renamed node makes the .ic line fail, which voids the run.
.param hold1=0 hold2=0 hold3=0 hold4=0 hold5=0 hold6=0 hold7=0 hold8=0 hold9=0 hold10=0
.param hold11=0 hold12=0 hold13=0 hold14=0 hold15=0 hold16=0 hold17=0 hold18=0 hold19=0 hold20=0
.param hold21=0 hold22=0 hold23=0 hold24=0 hold25=0 hold26=0 hold27=0 hold28=0 hold29=0 hold30=0
.param hold31=0 hold32=0 hold33=0 hold34=0 hold35=0 hold36=0 hold37=0 hold38=0 hold39=0 hold40=0
.param hold41=0 hold42=0 hold43=0 hold44=0 hold45=0
.ic v(xdut.ctl1)={hold1} v(xdut.ref1)={hold2} v(xdut.xduty.pdivide)={hold3} v(xdut.xduty.ndivide)={hold4}
+ v(xdut.xduty.psense)={hold5} v(xdut.xduty.nsense)={hold6} v(xdut.xduty.common)={hold7}
.ic v(xdut.ctl2)={hold8} v(xdut.xdelay.sense)={hold9} v(xdut.xdelay.reference)={hold10}
+ v(xdut.xdelay.senseota)={hold11} v(xdut.xdelay.referenceota)={hold12}
.ic v(clk_in)={hold13} v(xdut.xlimiter.gate)={hold14} v(xdut.xlimiter.mid)={hold15}
+ v(xdut.xlimiter.first_p)={hold16} v(xdut.xlimiter.first_n)={hold17}
+ v(xdut.xlimiter.lift1)={hold18} v(xdut.xlimiter.lift2)={hold19} v(xdut.limp)={hold20} v(xdut.limn)={hold21}
.ic v(xdut.t1p)={hold22} v(xdut.t1n)={hold23} v(xdut.t2p)={hold24} v(xdut.t2n)={hold25}
+ v(xdut.t3p)={hold26} v(xdut.t3n)={hold27} v(xdut.t4p)={hold28} v(xdut.t4n)={hold29}
+ v(xdut.t5p)={hold30} v(xdut.t5n)={hold31} v(xdut.t6p)={hold32} v(xdut.t6n)={hold33}
.ic v(out_p)={hold34} v(out_n)={hold35} v(out_cmos)={hold36} v(buffered)={hold37}
+ v(nextp)={hold38} v(nextn)={hold39}
.ic v(xdut.xdelay.integral)={hold40} v(xdut.nbias)={hold41}
.ic v(xdut.th1)={hold42} v(xdut.th2)={hold43} v(xdut.th3)={hold44} v(xdut.th4)={hold45}

.control
set num_threads=1
set held = ( xdut.ctl1 xdut.ref1 xdut.xduty.pdivide xdut.xduty.ndivide )
set held = ( $held xdut.xduty.psense xdut.xduty.nsense xdut.xduty.common )
set held = ( $held xdut.ctl2 xdut.xdelay.sense xdut.xdelay.reference )
set held = ( $held xdut.xdelay.senseota xdut.xdelay.referenceota )
set held = ( $held clk_in xdut.xlimiter.gate xdut.xlimiter.mid )
set held = ( $held xdut.xlimiter.first_p xdut.xlimiter.first_n )
set held = ( $held xdut.xlimiter.lift1 xdut.xlimiter.lift2 xdut.limp xdut.limn )
set held = ( $held xdut.t1p xdut.t1n xdut.t2p xdut.t2n xdut.t3p xdut.t3n )
set held = ( $held xdut.t4p xdut.t4n xdut.t5p xdut.t5n xdut.t6p xdut.t6n )
set held = ( $held out_p out_n out_cmos buffered nextp nextn )
set held = ( $held xdut.xdelay.integral xdut.nbias )
set thresholds = ( xdut.th1 xdut.th2 xdut.th3 xdut.th4 )

* Start settling from the disabled state
* A plain op ignores .ic, so it gives the preset voltages that settling starts from.
op
let index = 0
foreach node $held $thresholds
  let index = index + 1
  let value = v($node)
  alterparam hold$&index = $&value
end
reset

* Settle from enable over whole input cycles
foreach node $held
  save v($node)
end
echo "restart: settling to $&tsettled s"
tran 2p $&tsettled 0 $&settlestep

* Restart where settling ended, with enable high
* The thresholds keep their operating-point values, which are their settled values, since each is a
* divider of vdd that enable does not switch.
let index = 0
foreach node $held
  let index = index + 1
  let value = v($node)[length(v($node)) - 1]
  alterparam hold$&index = $&value
  echo "restart: $node $&value"
end

* Hold nbias at its mean over the last 40 ns
* nbias carries a few mV of ripple from the tail drains, and its filter would keep a single point's
* error for about 40 us. 40 ns holds at least ten output cycles, which is fewer than whole cycles
* only by a few percent of that ripple.
* The mean is taken by hand, since a meas line would print a figure of its own.
let tfrom = tsettled - 40n
let last = length(time) - 1
let before = last - 1
let step = time[1,$&last] - time[0,$&before]
let middle = (v(xdut.nbias)[1,$&last] + v(xdut.nbias)[0,$&before]) / 2
let inside = time[1,$&last] gt tfrom
if mean(step * inside) <= 0
  echo "restart: no nbias to average before $&tsettled s"
  quit 1
end
let nbiasmean = mean(step * middle * inside) / mean(step * inside)
alterparam hold41 = $&nbiasmean
echo "restart: xdut.nbias mean $&nbiasmean"
alterparam restarted = 1
delete all
reset
.endc
