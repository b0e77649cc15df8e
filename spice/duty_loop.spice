* DAMSEL duty loop

.subckt duty_loop limp limn ctl1 ref1 preset nbias vdd vss

* Divide limiter outputs into the ota window
* The dividers carry the whole duty error as a common-mode ratio, so they are large for matching.
* 0.1% of ratio mismatch on the 1.55 V common mode holds the limiter 0.25% off 50%.
xtopp limp pdivide vss sky130_fd_pr__res_high_po w=8 l=292.8 $ 12 kohm, ratio 0.70
xbottomp pdivide vss vss sky130_fd_pr__res_high_po w=8 l=686.6 $ 28 kohm, ratio 0.70
xtopn limn ndivide vss sky130_fd_pr__res_high_po w=8 l=292.8 $ 12 kohm, ratio 0.70
xbottomn ndivide vss vss sky130_fd_pr__res_high_po w=8 l=686.6 $ 28 kohm, ratio 0.70

* Add the first pole
xfirstp pdivide vss sky130_fd_pr__cap_mim_m3_1 w=25.4 l=25.4 $ 1.3 pF on the divider, pole near 15 MHz
xfirstn ndivide vss sky130_fd_pr__cap_mim_m3_1 w=25.4 l=25.4 $ 1.3 pF on the divider, pole near 15 MHz

* Add the second pole
* The ota's own gate capacitance, about 1.6 pF, is the capacitor of this pole.
xsecondp pdivide psense vss sky130_fd_pr__res_high_po w=2 l=38.8 $ 6.5 kohm into the ota input
xsecondn ndivide nsense vss sky130_fd_pr__res_high_po w=2 l=38.8 $ 6.5 kohm into the ota input

* Integrate the duty error
xota nsense psense ctl1 nbias vdd vss ota
xintegrator ctl1 vss sky130_fd_pr__cap_mim_m3_1 w=66.7 l=66.7 $ 9 pF sets the unity-gain frequency near 1 MHz with the limiter measured at up to 70% of duty per volt

* Copy the ota's balanced output
* One half of the ota at its own current gives ref1 at the diode, which settles in about 20 ns.
* A whole ota with tied inputs has a 1 Mohm output and takes about 0.5 us to recover from the enable step.
xcommonp pdivide common vss sky130_fd_pr__res_high_po w=1 l=60.4 $ 20 kohm, fast common mode for the replica
xcommonn ndivide common vss sky130_fd_pr__res_high_po w=1 l=60.4 $ 20 kohm, fast common mode for the replica
xreplicatail replicatail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ half the ota tail, 6.9 to 9.0 uA over the corners
xreplicainput ref1 common replicatail vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ same as the ota input
xreplicadiode ref1 ref1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the ota mirror

* Keep ref1 alive while disabled
* With every tail off, the diode carries this current instead, so ref1 and the preset ctl1 stay within tens of mV of the enabled level.
xkeepresistor ref1 keep vss sky130_fd_pr__res_high_po w=1 l=281.9 $ 92 kohm, about 10 uA at tt
xkeepswitch keep preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small against the resistor

* Preset to zero trim
xpreset ctl1 preset ref1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt conducts at 0.63 to 1.21 V

.ends duty_loop
