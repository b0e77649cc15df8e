* DAMSEL limiter

.subckt limiter in ctl1 ref1 outp outn nbias vdd vss

* Bias input common mode
* 0.7 vdd at 36 uA
XRtop vdd mid vss sky130_fd_pr__res_high_po w=1 l=45.5
XRbottom mid vss vss sky130_fd_pr__res_high_po w=1 l=106.5
* 4 pF decoupling, so that the bias divider's noise reaches the pair below 4 MHz only
XCmid mid vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* Couple clock input
* 20 ns coupling time constant, 4 pF against Rgate's kT/C
XCcouple in gate sky130_fd_pr__cap_mim_m3_1 w=44.8 l=44.8
XRgate mid gate vss sky130_fd_pr__res_high_po w=1 l=15.1

* Amplify in stage 1
* full switching at 200 mV, low Vgs keeps the tail in saturation, 56 um2 each against flicker
Xin1 first_n gate tail1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xin2 first_p mid tail1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.7 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 0.7 mA
Xtail1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Load stage 1
* 640 ohm, 0.45 V swing
XRload1p vdd first_p vss sky130_fd_pr__res_high_po w=2 l=2.7
XRload1n vdd first_n vss sky130_fd_pr__res_high_po w=2 l=2.7
* 1.2 ns at tt, 0.9 ns at ff and -40 C
XCload1p first_p vdd sky130_fd_pr__cap_mim_m3_1 w=33 l=33
XCload1n first_n vdd sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* Filter the trim reference
* ref1 lies outside the duty loop, so its replica's noise is cut here at 0.8 MHz at no cost in phase.
XRfilter ref1 quiet1 vss sky130_fd_pr__res_high_po w=1 l=307
XCfilter quiet1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Lift trim inputs
* The ota's balanced output, and so ref1, falls to about 0.63 V at ss and -40 C, which starved the trim
* pair's tails. Matched PMOS followers lift ctl1 and ref1 by one source-gate drop.
* The ctl1 follower sits inside the duty loop, so it runs at about 100 uA for low noise instead of being filtered.
* Weak inversion keeps its source-gate drop nearly fixed as the resistor current moves with ctl1.
Xlift1 lift1 ctl1 vss lift1 sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
Xlift2 lift2 quiet1 vss lift2 sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
* about 100 uA each
XRlift1 vdd lift1 vss sky130_fd_pr__res_high_po w=2 l=25.8
XRlift2 vdd lift2 vss sky130_fd_pr__res_high_po w=2 l=25.8

* Steer trim current
* Degenerate the trim pair with res_high_po: the move then scales with 1/R, which offsets the slower stage 1 at ss and 100 C.
Xtrim1 first_n lift1 trim_source1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xtrim2 first_p lift2 trim_source2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 0.9 kohm, about 0.33 mA moved at 0.3 V
XRtrim trim_source1 trim_source2 vss sky130_fd_pr__res_high_po w=1 l=1.6
* 2 x 0.35 mA, at most 0.21 V of offset, inside stage 1's 0.23 V swing at ss, -40 C and 200 MHz so that edges survive full trim
Xtail2a trim_source1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail2b trim_source2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Amplify in stage 2
* Full switching on stage 1's 0.23 V at ss, -40 C and 200 MHz, so that both output levels stay flat
Xout1 outn first_p tail3 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xout2 outp first_n tail3 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 1 mA
Xtail3 tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Load stage 2
* 750 ohm, 0.75 V swing
XRload2p vdd outp vss sky130_fd_pr__res_high_po w=2 l=3.38
XRload2n vdd outn vss sky130_fd_pr__res_high_po w=2 l=3.38

.ends limiter
