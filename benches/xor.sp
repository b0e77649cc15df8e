* DAMSEL xor tail headroom

.param fin=200e6

.param period={1/fin}
.param high={vdd-0.1}
.param low={vdd-0.6}
.csparam fin={fin}
.csparam vdd={vdd}

* Supplies and bias
Vxor vdd_xor 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
Vdrive vdd_drive 0 {vdd}
Vload vload 0 {vdd}
Vrun run 0 {vdd}
Ibias vdd_xor nbias 50u
Xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive A and B
* B lags A by a quarter period
Vap source_ap 0 PULSE({low} {high} 0 200p 200p {period/2-200p} {period})
Van source_an 0 PULSE({high} {low} 0 200p 200p {period/2-200p} {period})
Vbp source_bp 0 PULSE({low} {high} {period/4} 200p 200p {period/2-200p} {period})
Vbn source_bn 0 PULSE({high} {low} {period/4} 200p 200p {period/2-200p} {period})
Rap source_ap gate_ap 50
Ran source_an gate_an 50
Rbp source_bp gate_bp 50
Rbn source_bn gate_bn 50

* Stand in for interpolator output stages
.subckt driver inp inn outp outn nbias vdd vss
Xleft outn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xright outp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1 mA
Xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 300 ohm, 0.3 V swing
XRleft vdd outp vss sky130_fd_pr__res_high_po w=2 l=0.61
XRright vdd outn vss sky130_fd_pr__res_high_po w=2 l=0.61
.ends driver
Xdrivea gate_ap gate_an ap an nbias vdd_drive 0 driver
Xdriveb gate_bp gate_bn bp bn nbias vdd_drive 0 driver

Xxor ap an bp bn xorp xorn nbias vdd_xor 0 xor
Xoutbuf xorp xorn run outp outn out_cmos nbias vdd_buffer 0 outbuf

* Load with the drawn routes
* Each net's whole capacitance in the core's joined extraction, taken to ground
Cwire_ap ap 0 116.4f
Cwire_an an 0 141.6f
Cwire_bp bp 0 235.6f
Cwire_bn bn 0 255.0f
Cwire_xorp xorp 0 138.5f
Cwire_xorn xorn 0 126.5f

* Load with next CML stage
Xnextp nextn outp nexttail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xnextn nextp outn nexttail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xnexttail nexttail nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRnextp vload nextp 0 sky130_fd_pr__res_high_po w=2 l=1.23
XRnextn vload nextn 0 sky130_fd_pr__res_high_po w=2 l=1.23

* Load with clock buffer
Xclockbuffer out_cmos 0 0 vload vload clock sky130_fd_sc_hd__clkbuf_4

.control
set num_threads=1
save v(xxor.tail) v(xoutbuf.convert_tail) v(xorp) v(xorn) v(outp) v(outn) v(out_cmos) i(vxor) i(vbuffer)
let period = 1/fin
let tstop = 8*period
let tstep = 2e-12
let settle = 6*period
tran $&tstep $&tstop 0 $&tstep

* Measure tail headroom over the last cycle
let tail_min = -1
let convert_min = -1
meas tran tail_min min v(xxor.tail) from=$&settle to=$&tstop
meas tran convert_min min v(xoutbuf.convert_tail) from=$&settle to=$&tstop

* Measure output duty over one input period
let half = vdd/2
let rise1 = -1
let fall1 = -1
let rise2 = -1
let fall2 = -1
let rise3 = -1
meas tran rise1 when v(out_cmos)=$&half rise=1 from=$&settle
meas tran fall1 when v(out_cmos)=$&half fall=1 from=$&rise1
meas tran rise2 when v(out_cmos)=$&half rise=1 from=$&fall1
meas tran fall2 when v(out_cmos)=$&half fall=1 from=$&rise2
meas tran rise3 when v(out_cmos)=$&half rise=1 from=$&fall2
if rise1 < 0 or fall1 < 0 or rise2 < 0 or fall2 < 0 or rise3 < 0
  echo "out_cmos does not toggle"
  quit 1
end
if tail_min < 0 or convert_min < 0
  echo "no tail voltage"
  quit 1
end

* Measure the CML output's duty over the same input period
let cml_rise1 = -1
let cml_fall1 = -1
let cml_rise2 = -1
let cml_fall2 = -1
let cml_rise3 = -1
meas tran cml_rise1 when v(outp)=v(outn) rise=1 from=$&settle
meas tran cml_fall1 when v(outp)=v(outn) fall=1 from=$&cml_rise1
meas tran cml_rise2 when v(outp)=v(outn) rise=1 from=$&cml_fall1
meas tran cml_fall2 when v(outp)=v(outn) fall=1 from=$&cml_rise2
meas tran cml_rise3 when v(outp)=v(outn) rise=1 from=$&cml_fall2
if cml_rise1 < 0 or cml_fall1 < 0 or cml_rise2 < 0 or cml_fall2 < 0 or cml_rise3 < 0
  echo "out_p and out_n do not toggle"
  quit 1
end

* Measure swings and currents
meas tran xor_high max v(xorp) from=$&settle to=$&tstop
meas tran xor_low min v(xorp) from=$&settle to=$&tstop
meas tran out_high max v(outp) from=$&settle to=$&tstop
meas tran out_low min v(outp) from=$&settle to=$&tstop

* Measure each CML side's settled swing
* Taken at the middle of each half of the output period, away from the edges' overshoot.
let high_time = (rise1 + fall1)/2
let low_time = (fall1 + rise2)/2
let p_high = -1
let p_low = -1
let n_high = -1
let n_low = -1
meas tran p_high find v(outp) at=$&high_time
meas tran p_low find v(outp) at=$&low_time
meas tran n_high find v(outn) at=$&low_time
meas tran n_low find v(outn) at=$&high_time
if p_high < 0 or p_low < 0 or n_high < 0 or n_low < 0
  echo "no CML levels"
  quit 1
end
meas tran xor_supply avg i(vxor) from=$&settle to=$&tstop
meas tran buffer_supply avg i(vbuffer) from=$&settle to=$&tstop
let xor_swing = xor_high - xor_low
let out_swing = out_high - out_low
let xor_ma = -1e3*xor_supply
let buffer_ma = -1e3*buffer_supply
echo "xor swing $&xor_swing out_p swing $&out_swing xor current_ma $&xor_ma outbuf current_ma $&buffer_ma"
let tail_v = tail_min
let converter_tail_v = convert_min
let duty_pct = 100*((fall1 - rise1) + (fall2 - rise2))/(rise3 - rise1)
let pulse1_pct = 200*(fall1 - rise1)/(rise3 - rise1)
let pulse2_pct = 200*(fall2 - rise2)/(rise3 - rise1)
echo "pulse widths $&pulse1_pct $&pulse2_pct percent of the output period"
let cml_duty_pct = 100*((cml_fall1 - cml_rise1) + (cml_fall2 - cml_rise2))/(cml_rise3 - cml_rise1)
echo "tail_v = $&tail_v"
echo "converter_tail_v = $&converter_tail_v"
let cml_swing_p = p_high - p_low
let cml_swing_n = n_high - n_low
echo "cml_swing_p = $&cml_swing_p"
echo "cml_swing_n = $&cml_swing_n"
echo "duty_pct = $&duty_pct"
echo "cml_duty_pct = $&cml_duty_pct"
.endc

.end
