* DAMSEL phase interpolator

.subckt interp i2p i2n i3p i3n i4p i4n i5p i5n i6p i6n ctl2 th1 th2 th3 th4 outp outn nbias vdd vss

* Share one load pair
* 0.33 V swing at 1 mA for the lock slope
xloadp vdd outp vss sky130_fd_pr__res_high_po w=4 l=2.75
xloadn vdd outn vss sky130_fd_pr__res_high_po w=4 l=2.75

* Switch taps 2 to 6
* Same pair as a chain cell, so every tap sees one cell's input
xpair2p outn i2p tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpair2n outp i2n tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpair3p outn i3p tail3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpair3n outp i3n tail3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpair4p outn i4p tail4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpair4n outp i4n tail4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpair5p outn i5p tail5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpair5n outp i5n tail5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpair6p outn i6p tail6 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpair6n outp i6n tail6 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1 mA at a full bump of 12.5 uA
xtail2 tail2 bump2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail3 bump3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tail4 bump4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail5 tail5 bump5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail6 tail6 bump6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Source the steering current
* 12.5 uA steering current
xsource source nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Low-threshold mirrors keep headroom at 1.62 V
xsourcemirror source source vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsourceout feed source vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfeed feed feed vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteertail1 steer1 feed vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Steer the current along the ladder
* Each pair splits what the pair below passed on, so bump k is I s1...s(k-1) (1 - sk) and the bumps always add up to one steering current.
* Weak inversion for the sharpest hand-over
xsteer1pass pass1 ctl2 steer1 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xsteer1stay stay1 th1 steer1 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xsteer2pass pass2 ctl2 steer2 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xsteer2stay stay2 th2 steer2 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xsteer3pass pass3 ctl2 steer3 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xsteer3stay stay3 th3 steer3 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xsteer4pass pass4 ctl2 steer4 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xsteer4stay stay4 th4 steer4 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* Pass the current on
xpass1 pass1 pass1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass1out fold1 pass1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfold1 fold1 fold1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteertail2 steer2 fold1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass2 pass2 pass2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass2out fold2 pass2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfold2 fold2 fold2 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteertail3 steer3 fold2 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass3 pass3 pass3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass3out fold3 pass3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfold3 fold3 fold3 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteertail4 steer4 fold3 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Return the bump currents
xstay1 stay1 stay1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xstay1out bump2 stay1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xstay2 stay2 stay2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xstay2out bump3 stay2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xstay3 stay3 stay3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xstay3out bump4 stay3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xstay4 stay4 stay4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xstay4out bump5 stay4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass4 pass4 pass4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass4out bump6 pass4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Mirror each bump into its tail
* Same density as the nbias diode
xbump2 bump2 bump2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbump3 bump3 bump3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbump4 bump4 bump4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbump5 bump5 bump5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbump6 bump6 bump6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends interp
