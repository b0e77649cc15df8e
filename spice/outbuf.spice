* DAMSEL output buffer

.subckt outbuf inp inn run outp outn out_cmos nbias vdd vss

* Drive CML output
* full switching at 0.25 V swing
Xdrivep outn inp drive_tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xdriven outp inn drive_tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 1 mA
Xdrive_tail drive_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 550 ohm, 0.55 V swing
XRloadp vdd outp vss sky130_fd_pr__res_high_po w=2 l=2.15
XRloadn vdd outn vss sky130_fd_pr__res_high_po w=2 l=2.15

* Shift converter input down
* Keep the shift to one low Vgs, or the converter tail runs out of headroom at ss and -40 C.
* lvt in isolated p-wells, bodies on sources
Xshiftp vdd inp shiftp shiftp sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xshiftn vdd inn shiftn shiftn sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.1 mA
Xsourcep shiftp nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsourcen shiftn nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Convert to single ended
* lvt for tail headroom
Xconvp mirror shiftp convert_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xconvn convert shiftn convert_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.8 mA, which halves the converter's share of the CMOS output's jitter
Xconvert_tail convert_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
* 0.4 mA each at low Vsg
Xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xmirror_out convert mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Square up
* threshold near the middle of the converter's swing, three times the minimum for lower noise at the crossing
Xinvert1n square1 convert vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xinvert1p square1 convert vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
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

.ends outbuf
