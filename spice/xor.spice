* DAMSEL xor

.subckt xor ap an bp bn outp outn nbias vdd vss

* Shift B down
* Bodies sit in isolated p-wells, tied to the sources, to keep body effect off the tail headroom.
* deep weak inversion at 25 uA for low Vgs, 120 um2 for about 0.9 mV of pair offset (sigma)
Xfollowp vdd bp shiftp shiftp sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
Xfollown vdd bn shiftn shiftn sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
* 25 uA from long devices, since a 6% mismatch of these currents moves a weak-inversion follower by 2 mV
Xsourcep shiftp nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsourcen shiftn nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bypass followers
* Carry the edges past the followers with MIM, since 25 uA alone slews the lower pair's gates far too slowly.
* 2.4 pF, about five times the lower pair's gate, passes 0.8 of B's swing
XCbypassp bp shiftp sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6
XCbypassn bn shiftn sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6

* Switch on B
* low Vgs at 0.75 mA for tail headroom at ss and -40 C, 100 um2 for about 1.0 mV of pair offset (sigma)
* A wider pair loads crossp, crossn and the bypass MIMs, and slowed B's path through the XOR by 30 ps.
Xlowerp crossp shiftp tail tail sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
Xlowern crossn shiftn tail tail sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
* 1.5 mA: a wide device carries about 11% more per um than the w = 4 bias diode
Xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=108 l=0.5 ad=31.32 as=31.32 pd=216.58 ps=216.58

* Switch on A
* full switching at 0.3 V swing and 0.75 mA, 60 um2 for about 1.3 mV of pair offset (sigma)
Xupper1 outp ap crossp vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
Xupper2 outn an crossp vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
Xupper3 outp an crossn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
Xupper4 outn ap crossn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* Bleed the upper quad
* A lower-pair switch must recharge crossp and crossn through a quad pair whose current falls to zero,
* which delayed B's edges by about 120 ps against A's. 0.15 mA into each node keeps both quad pairs on
* and cancels in the differential output.
Xbleedp crossp nbias vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
Xbleedn crossn nbias vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.5 ad=3.132 as=3.132 pd=22.18 ps=22.18

* Load outputs
* 240 ohm, 0.36 V swing at 1.5 mA, so that the low resistors at ff and 100 C still give 0.25 V
XRloadp vdd outp vss sky130_fd_pr__res_high_po w=4 l=1.7
XRloadn vdd outn vss sky130_fd_pr__res_high_po w=4 l=1.7

.ends xor
