* DAMSEL chain dummy load

.subckt delay_load inp inn vdd vss

* Copy an idle interpolator input pair
xpairp vdd inp tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.45 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpairn vdd inn tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.45 ad=17.4 as=17.4 pd=120.58 ps=120.58
xtail tail vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends delay_load
