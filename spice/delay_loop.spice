* DAMSEL delay loop

.subckt delay_loop cmos ctl2 preset2 preset nbias vdd vss

* Sense output duty
* Every divider resistor is the same 7 kohm unit, so the ratios match.
* The sense node sits at half the output average plus a quarter of vdd, which is vdd / 2 at lock.
xinput cmos sense vss sky130_fd_pr__res_high_po w=2 l=41.8 $ 7 kohm unit
xuppera vdd upper vss sky130_fd_pr__res_high_po w=2 l=41.8 $ 7 kohm unit
xupperb upper sense vss sky130_fd_pr__res_high_po w=2 l=41.8 $ 7 kohm unit
xlowera sense lower vss sky130_fd_pr__res_high_po w=2 l=41.8 $ 7 kohm unit
xlowerb lower vss vss sky130_fd_pr__res_high_po w=2 l=41.8 $ 7 kohm unit

* Divide vdd to half supply
* The reference carries no signal, so its divider runs at half the sense current.
* A higher impedance lets the ota's turn-on kick this node for hundreds of ns and slows settling.
xtop vdd reference vss sky130_fd_pr__res_high_po w=2 l=97.2 $ 16 kohm, equal pair
xbottom reference vss vss sky130_fd_pr__res_high_po w=2 l=97.2 $ 16 kohm, equal pair

* Add the first pole
xfirstsense sense vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ 0.8 pF on 3.5 kohm
xfirstreference reference vss sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06 $ 0.9 pF filters vdd

* Add the second pole
* The ota's own gate capacitance, about 1.6 pF, is the capacitor of this pole.
xsecondsense sense senseota vss sky130_fd_pr__res_high_po w=2 l=12.3 $ 2.2 kohm into the ota input
xsecondreference reference referenceota vss sky130_fd_pr__res_high_po w=2 l=12.3 $ 2.2 kohm into the ota input

* Integrate the duty error
xota referenceota senseota ctl2 nbias vdd vss ota
xintegrator ctl2 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF sets the unity-gain frequency

* Preset to the interpolator level
xpreset ctl2 preset preset2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for gate drive at 0.5 vdd and 1.62 V

.ends delay_loop
