* DAMSEL output buffer

.subckt outbuf inp inn run outp outn out_cmos nbias vdd vss

* Drive CML output
* One side follows a copy of out_cmos and the other sits on a fixed reference, so both output edges
* switch from the same node in the same way and the CML duty follows the duty that the delay loop holds.
* A complementary drive from square2 and gated, a NAND delay apart, starved the tail on one edge only.
* lvt, so that the reference side keeps some tail voltage at 1.62 V
Xdrive_cmos outn copy drive_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xdrive_reference outp reference drive_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1 mA
Xdrive_tail drive_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 550 ohm, 0.55 V swing
XRloadp vdd outp vss sky130_fd_pr__res_high_po w=2 l=2.15
XRloadn vdd outn vss sky130_fd_pr__res_high_po w=2 l=2.15

* Divide reference
* 5/9 of vdd. The pair needs about 0.85 V of Vgs at 1 mA at ss, so the reference cannot sit at vdd / 2,
* and each step above it shortens the CML pulse against out_cmos's. At 0.6 vdd the CML duty read 0.7
* points under out_cmos's at ss and 100 C.
* Nine equal legs of 19 kohm, 10 uA at tt. Every other leg is turned over, so each inner node joins
* two neighbouring leg ends and needs no trunk.
XRupper1 vdd upper1 vss sky130_fd_pr__res_high_po w=0.5 l=28
XRupper2 upper2 upper1 vss sky130_fd_pr__res_high_po w=0.5 l=28
XRupper3 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.5 l=28
XRupper4 reference upper3 vss sky130_fd_pr__res_high_po w=0.5 l=28
XRlower1 reference lower1 vss sky130_fd_pr__res_high_po w=0.5 l=28
XRlower2 lower2 lower1 vss sky130_fd_pr__res_high_po w=0.5 l=28
XRlower3 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.5 l=28
XRlower4 lower4 lower3 vss sky130_fd_pr__res_high_po w=0.5 l=28
XRlower5 lower4 vss vss sky130_fd_pr__res_high_po w=0.5 l=28
* 0.8 pF holds the reference against the pair's kick, drawn narrow to keep the block's width
XCreference reference vss sky130_fd_pr__cap_mim_m3_1 w=10 l=40

* Shift converter input down
* A resistive divider, since a follower's Vgs grows at ss and -40 C, where the tail needs the headroom.
* A 25 uA current source under the upper leg put its flicker, times 12 kohm, on the pair's gate.
* 12 kohm over 53 kohm, 0.30 V at tt and 0.27 V at ss_cold
XRshiftp inp shiftp vss sky130_fd_pr__res_high_po w=1 l=20
XRshiftn inn shiftn vss sky130_fd_pr__res_high_po w=1 l=20
XRsinkp shiftp vss vss sky130_fd_pr__res_high_po w=1 l=88
XRsinkn shiftn vss vss sky130_fd_pr__res_high_po w=1 l=88

* Bypass shifters
* 0.8 pF, about five times the pair's gate
XCbypassp inp shiftp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCbypassn inn shiftn sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Compare currents
* Each side's current is mirrored to convert, one side directly and one through fold, so convert
* swings from rail to rail and the tail follows the higher gate, as the XOR's does. A mirror-loaded
* pair pulled convert down to its tail, so its tail followed the lower gate and ran out of headroom.
* lvt in an isolated p-well, body on tail, low Vgs at 0.4 mA each
Xconvp mirror shiftp convert_tail convert_tail sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xconvn balance shiftn convert_tail convert_tail sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 0.8 mA
Xconvert_tail convert_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
* lvt diodes leave the pair in saturation at 1.62 V and -40 C
Xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xbalance balance balance vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* half of each side's current
Xmirror_out convert mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xbalance_out fold balance vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 4 um2 each against flicker, which at l = 0.15 set most of the converter's noise
Xfold fold fold vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xfold_out convert fold vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Square up
* The lvt pfet raises the first threshold at ss, where the plain pfet is weakest, which offsets the
* comparator's late falling edge there and keeps the lock point near where the delay range allows.
Xinvert1n square1 convert vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinvert1p square1 convert vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xinvert2n square2 square1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xinvert2p square2 square1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Gate with run
* NAND sized as the inverters
Xgate_data_n gated square2 stack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xgate_run_n stack run vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xgate_data_p gated square2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xgate_run_p gated run vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Drive CMOS output
* The delay loop senses this pin through 7 kohm, so both levels must stay within a few mV of the rails
* and the two edges must match, or the sensed average no longer equals the duty.
Xdriver_n out_cmos gated vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdriver_p out_cmos gated vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Copy CMOS output
* The CML pair's gate loaded out_cmos on one edge more than the other and moved its sensed average
* off its duty, so the pair takes a copy of the driver on gated instead.
Xcopy_n copy gated vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcopy_p copy gated vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends outbuf
