* DAMSEL clock doubler
.subckt damsel clk_in ibias en out_p out_n out_cmos vdd vss

* bias and enable
Xbias ibias en nbias run preset vdd vss bias

* limiter and duty loop
* The duty loop senses the first chain cell, whose two output levels are symmetric. The limiter's own
* levels shift with the trim, which biased the sensed averages by about 1% of duty.
Xlimiter clk_in ctl1 ref1 limp limn nbias vdd vss limiter
Xduty t1p t1n ctl1 ref1 preset nbias vdd vss duty_loop

* delay chain
Xd1 limp limn t1p t1n nbias vdd vss delay_cell
Xd2 t1p t1n t2p t2n nbias vdd vss delay_cell
Xd3 t2p t2n t3p t3n nbias vdd vss delay_cell
Xd4 t3p t3n t4p t4n nbias vdd vss delay_cell
Xd5 t4p t4n t5p t5n nbias vdd vss delay_cell
Xd6 t5p t5n t6p t6n nbias vdd vss delay_cell

* even out the chain loads
Xload1 t1p t1n vdd vss delay_load
Xload6 t6p t6n vdd vss delay_load

* steering thresholds, shared by both interpolators
Xladder th1 th2 th3 th4 tap3 vdd vss ladder

* interpolators, xor and output buffer
Xcore limp limn t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n ctl2 th1 th2 th3 th4 run out_p out_n out_cmos
+ nbias vdd vss core
Xdelay out_cmos ctl2 tap3 preset nbias vdd vss delay_loop

* wire loads
Cwire_limp limp vss 30f
Cwire_limn limn vss 30f
Cwire_t1p t1p vss 8f
Cwire_t1n t1n vss 8f
Cwire_t2p t2p vss 8f
Cwire_t2n t2n vss 8f
Cwire_t3p t3p vss 8f
Cwire_t3n t3n vss 8f
Cwire_t4p t4p vss 8f
Cwire_t4n t4n vss 8f
Cwire_t5p t5p vss 8f
Cwire_t5n t5n vss 8f
Cwire_t6p t6p vss 8f
Cwire_t6n t6n vss 8f
Cwire_ctl1 ctl1 vss 5f
Cwire_ctl2 ctl2 vss 5f
Cwire_nbias nbias vss 50f
.ends damsel
