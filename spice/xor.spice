* DAMSEL xor

.subckt xor ap an bp bn outp outn nbias vdd vss

* Shift B down
* Bodies sit in isolated p-wells, tied to the sources, to keep body effect off the tail headroom.
* weak inversion at 25 uA for low Vgs
Xfollowp vdd bp shiftp shiftp sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xfollown vdd bn shiftn shiftn sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 25 uA
Xsourcep shiftp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsourcen shiftn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bypass followers
* Carry the edges past the followers with MIM, since 25 uA alone slews the lower pair's gates far too slowly.
* 1.2 pF, about twice the lower pair's gate
XCbypassp bp shiftp sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCbypassn bn shiftn sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

* Switch on B
* low Vgs at 0.75 mA for tail headroom at ss and -40 C
Xlowerp crossp shiftp tail tail sky130_fd_pr__nfet_01v8_lvt w=260 l=0.35 ad=75.4 as=75.4 pd=520.58 ps=520.58
Xlowern crossn shiftn tail tail sky130_fd_pr__nfet_01v8_lvt w=260 l=0.35 ad=75.4 as=75.4 pd=520.58 ps=520.58
* 1.5 mA
Xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=30 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Switch on A
* full switching at 0.3 V swing and 0.75 mA
Xupper1 outp ap crossp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xupper2 outn an crossp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xupper3 outp an crossn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xupper4 outn ap crossn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Match B's load
* About 0.6 pF, so that A reaches the upper quad as late as B reaches the lower pair
XCmatchp ap vss sky130_fd_pr__cap_mim_m3_1 w=17.4 l=17.4
XCmatchn an vss sky130_fd_pr__cap_mim_m3_1 w=17.4 l=17.4

* Load outputs
* 167 ohm, 0.25 V swing at 1.5 mA
XRloadp vdd outp vss sky130_fd_pr__res_high_po w=4 l=0.79
XRloadn vdd outn vss sky130_fd_pr__res_high_po w=4 l=0.79

.ends xor
