* DAMSEL drawn core

.subckt core limp limn t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n ctl2 th1 th2 th3 th4 run out_p out_n out_cmos
+ nbias vdd vss

* direct path dummy and delayed path
Xdirect limp limn limp limn limp limn limp limn limp limn ctl2 th1 th2 th3 th4 ap an nbias vdd vss interp
Xdelayed t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n ctl2 th1 th2 th3 th4 bp bn nbias vdd vss interp

* doubler and output
Xxor ap an bp bn xp xn nbias vdd vss xor
Xoutbuf xp xn run out_p out_n out_cmos nbias vdd vss outbuf

.ends core
