* DAMSEL delay loop

.subckt delay_loop cmos ctl2 preset2 preset nbias vdd vss

* Sense output duty
* Every divider resistor is the same 14 kohm unit, so the ratios match.
* The sense node sits at half the output average plus three eighths of vdd, which is 5/8 vdd at lock.
* At vdd / 2 the ota's tail was in triode at 1.62 V and -40 C.
xinputa cmos sense vss sky130_fd_pr__res_high_po w=2 l=84.9 $ 14 kohm unit
xinputb cmos sense vss sky130_fd_pr__res_high_po w=2 l=84.9 $ 14 kohm unit
xuppera vdd sense vss sky130_fd_pr__res_high_po w=2 l=84.9 $ 14 kohm unit
xupperb vdd upper vss sky130_fd_pr__res_high_po w=2 l=84.9 $ 14 kohm unit
xupperc upper sense vss sky130_fd_pr__res_high_po w=2 l=84.9 $ 14 kohm unit
xlowera sense lower vss sky130_fd_pr__res_high_po w=2 l=84.9 $ 14 kohm unit
xlowerb lower vss vss sky130_fd_pr__res_high_po w=2 l=84.9 $ 14 kohm unit

* Divide vdd to 5/8
* 1.5 units over 2.5 units. The reference carries no signal, so it runs at under half the sense current.
* A higher impedance lets the ota's turn-on kick this node for hundreds of ns and slows settling.
xtopa vdd top vss sky130_fd_pr__res_high_po w=2 l=84.9 $ 14 kohm unit
xtopb top reference vss sky130_fd_pr__res_high_po w=2 l=84.9 $ 14 kohm unit
xtopc top reference vss sky130_fd_pr__res_high_po w=2 l=84.9 $ 14 kohm unit
xbottoma reference bottom vss sky130_fd_pr__res_high_po w=2 l=84.9 $ 14 kohm unit
xbottomb bottom bottomend vss sky130_fd_pr__res_high_po w=2 l=84.9 $ 14 kohm unit
xbottomc bottomend vss vss sky130_fd_pr__res_high_po w=2 l=84.9 $ 14 kohm unit
xbottomd bottomend vss vss sky130_fd_pr__res_high_po w=2 l=84.9 $ 14 kohm unit

* Add the first pole
xfirstsense sense vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ 0.8 pF on 3.5 kohm
xfirstreference reference vss sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06 $ 0.9 pF filters vdd

* Add the second pole
* The ota's own gate capacitance, about 1.6 pF, is the capacitor of this pole.
xsecondsense sense senseota vss sky130_fd_pr__res_high_po w=2 l=12.3 $ 2.2 kohm into the ota input
xsecondreference reference referenceota vss sky130_fd_pr__res_high_po w=2 l=12.3 $ 2.2 kohm into the ota input

* Integrate the duty error
xota referenceota senseota ctl2 nbias vdd vss ota
xintegrator integral vss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6 $ 15 pF, with xripple the 20 pF that sets the unity-gain frequency

* Add a stabilising zero
* The ladder hands part of every ctl2 step to the delay late, through its leg with the least current,
* and without a zero the loop overshoots while that part catches up. Keep xintegrator and xripple at
* 20 pF together, since a larger total slows the slew from the tap 3 preset.
xzero ctl2 integral vss sky130_fd_pr__res_high_po w=2 l=19 $ 3.3 kohm, zero near 3.2 MHz
xripple ctl2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, leaves 3 to 5 mV of ripple on ctl2

* Preset to the interpolator level
xpreset ctl2 preset preset2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for gate drive at 0.5 vdd and 1.62 V

.ends delay_loop
