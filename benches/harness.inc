* DAMSEL bench harness

* supplies and bias
* vdd ramps from 0 V over tramp when it is set; the default keeps it at its value from the start.
.param endc=0 restarted=0 tdrop=1 toff=1 tramp=0
Vdd vdd 0 dc {vdd} pwl(0 {tramp > 0 ? 0 : vdd} {tramp > 0 ? tramp : 1} {vdd})
Vload vload 0 {vdd}
Ibias vdd ibias 50u
* enable rises at ten; endc=1 holds it high for .op and .noise, restarted=1 for a whole transient
* After a restart, en drops at tdrop for toff, with 100 ps edges; the defaults keep it high.
.param tfall={restarted ? tdrop : 1}
Ven en 0 dc {vdd*endc} pwl(0 {vdd*restarted} {ten} {vdd*restarted} {ten+200p} {vdd}
+ {tfall} {vdd} {tfall+100p} 0 {tfall+100p+toff} 0 {tfall+200p+toff} {vdd})

* clock through 50 ohm
Rsource source clk_in 50
Xdut clk_in ibias en out_p out_n out_cmos vdd 0 damsel

* next CMOS buffer
Xbuffer out_cmos 0 0 vload vload buffered sky130_fd_sc_hd__clkbuf_4

* next CML stage on its own supply
XMloadp nextn out_p nexttail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMloadn nextp out_n nexttail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRnextp vload nextp 0 sky130_fd_pr__res_high_po w=2 l=1.5
XRnextn vload nextn 0 sky130_fd_pr__res_high_po w=2 l=1.5
XMnexttail nexttail nextbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnextbias nextbias nextbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Inextbias vload nextbias 50u
