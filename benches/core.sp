DAMSEL drawn core tail headroom
.include $ROOT/spice/delay_cell.spice
.include $ROOT/spice/ladder.spice

.param fin=200e6

.param period={1/fin}
.param high={vdd-0.1}
.param low={vdd-0.6}
.csparam fin={fin}
.csparam vdd={vdd}

* Supplies and bias
Vdd vdd 0 {vdd}
Vdrive vdd_drive 0 {vdd}
Vload vload 0 {vdd}
Vrun run 0 {vdd}
Ibias vdd nbias 50u
Xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive the limiter output and the taps in quadrature
* Every tap carries the same quarter-period copy, so B lags A by T/4 whatever ctl2 selects.
Vap source_ap 0 PULSE({low} {high} 0 200p 200p {period/2-200p} {period})
Van source_an 0 PULSE({high} {low} 0 200p 200p {period/2-200p} {period})
Vbp source_bp 0 PULSE({low} {high} {period/4} 200p 200p {period/2-200p} {period})
Vbn source_bn 0 PULSE({high} {low} {period/4} 200p 200p {period/2-200p} {period})
Rap source_ap gate_ap 50
Ran source_an gate_an 50
Rbp source_bp gate_bp 50
Rbn source_bn gate_bn 50
Xlimiter gate_ap gate_an limp limn nbias vdd_drive 0 delay_cell
Xtap2 gate_bp gate_bn t2p t2n nbias vdd_drive 0 delay_cell
Xtap3 gate_bp gate_bn t3p t3n nbias vdd_drive 0 delay_cell
Xtap4 gate_bp gate_bn t4p t4n nbias vdd_drive 0 delay_cell
Xtap5 gate_bp gate_bn t5p t5n nbias vdd_drive 0 delay_cell
Xtap6 gate_bp gate_bn t6p t6n nbias vdd_drive 0 delay_cell

* Steering thresholds, ctl2 at the tap 3 preset
Xladder th1 th2 th3 th4 ctl2 vdd 0 ladder

Xcore limp limn t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n ctl2 th1 th2 th3 th4 run out_p out_n out_cmos
+ nbias vdd 0 core

* Load with the next CML stage
XMloadp nextn out_p nexttail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMloadn nextp out_n nexttail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRnextp vload nextp 0 sky130_fd_pr__res_high_po w=2 l=1.5
XRnextn vload nextn 0 sky130_fd_pr__res_high_po w=2 l=1.5
XMnexttail nexttail nextbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnextbias nextbias nextbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Inextbias vload nextbias 50u

* Load with the next clock buffer
Xbuffer out_cmos 0 0 vload vload buffered sky130_fd_sc_hd__clkbuf_4

.control
set num_threads=1
save v(xcore.xxor.tail) v(xcore.xoutbuf.convert_tail) v(out_cmos)
let period = 1/fin
let tstop = 8*period
let tstep = 2e-12
let settle = 6*period
tran $&tstep $&tstop 0 $&tstep

* Check that the doubler toggles
let half = vdd/2
let rise1 = -1
let rise2 = -1
let rise3 = -1
let rise4 = -1
meas tran rise1 when v(out_cmos)=$&half rise=1 from=$&settle
meas tran rise2 when v(out_cmos)=$&half rise=2 from=$&settle
meas tran rise3 when v(out_cmos)=$&half rise=3 from=$&settle
meas tran rise4 when v(out_cmos)=$&half rise=4 from=$&settle
if rise1 < 0 or rise2 < 0 or rise3 < 0 or rise4 < 0
  echo "out_cmos does not make four cycles in two input periods"
  quit 1
end

* Measure the least tail voltages over the last two whole cycles
let tail_min = -1
let convert_min = -1
meas tran tail_min min v(xcore.xxor.tail) from=$&settle to=$&tstop
meas tran convert_min min v(xcore.xoutbuf.convert_tail) from=$&settle to=$&tstop
if tail_min < 0 or convert_min < 0
  echo "no tail voltage"
  quit 1
end
let output_period = (rise4 - rise1)/3
echo "output period $&output_period"
echo "xor_tail_v = $&tail_min"
echo "converter_tail_v = $&convert_min"
.endc

.end
