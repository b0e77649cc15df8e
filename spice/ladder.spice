* DAMSEL steering thresholds

.subckt ladder th1 th2 th3 th4 tap3 vdd vss

* Divide vdd into 27 equal units
* th1 at 11, tap3 at 12, th2 at 13, th3 at 15 and th4 at 17 units
* 49 uA string at tt, shared by both interpolators so that the dummy sees the same thresholds
xladder1 ladder1 vss vss sky130_fd_pr__res_high_po w=1 l=3
xladder2 ladder2 ladder1 vss sky130_fd_pr__res_high_po w=1 l=3
xladder3 ladder3 ladder2 vss sky130_fd_pr__res_high_po w=1 l=3
xladder4 ladder4 ladder3 vss sky130_fd_pr__res_high_po w=1 l=3
xladder5 ladder5 ladder4 vss sky130_fd_pr__res_high_po w=1 l=3
xladder6 ladder6 ladder5 vss sky130_fd_pr__res_high_po w=1 l=3
xladder7 ladder7 ladder6 vss sky130_fd_pr__res_high_po w=1 l=3
xladder8 ladder8 ladder7 vss sky130_fd_pr__res_high_po w=1 l=3
xladder9 ladder9 ladder8 vss sky130_fd_pr__res_high_po w=1 l=3
xladder10 ladder10 ladder9 vss sky130_fd_pr__res_high_po w=1 l=3
xladder11 th1 ladder10 vss sky130_fd_pr__res_high_po w=1 l=3
xladder12 tap3 th1 vss sky130_fd_pr__res_high_po w=1 l=3
xladder13 th2 tap3 vss sky130_fd_pr__res_high_po w=1 l=3
xladder14 ladder14 th2 vss sky130_fd_pr__res_high_po w=1 l=3
xladder15 th3 ladder14 vss sky130_fd_pr__res_high_po w=1 l=3
xladder16 ladder16 th3 vss sky130_fd_pr__res_high_po w=1 l=3
xladder17 th4 ladder16 vss sky130_fd_pr__res_high_po w=1 l=3
xladder18 ladder18 th4 vss sky130_fd_pr__res_high_po w=1 l=3
xladder19 ladder19 ladder18 vss sky130_fd_pr__res_high_po w=1 l=3
xladder20 ladder20 ladder19 vss sky130_fd_pr__res_high_po w=1 l=3
xladder21 ladder21 ladder20 vss sky130_fd_pr__res_high_po w=1 l=3
xladder22 ladder22 ladder21 vss sky130_fd_pr__res_high_po w=1 l=3
xladder23 ladder23 ladder22 vss sky130_fd_pr__res_high_po w=1 l=3
xladder24 ladder24 ladder23 vss sky130_fd_pr__res_high_po w=1 l=3
xladder25 ladder25 ladder24 vss sky130_fd_pr__res_high_po w=1 l=3
xladder26 ladder26 ladder25 vss sky130_fd_pr__res_high_po w=1 l=3
xladder27 vdd ladder26 vss sky130_fd_pr__res_high_po w=1 l=3

* Hold each threshold
* Each mV of threshold noise moves B by about 3.4 ps, so every threshold carries 4 pF, whose kT/C is 32 uV.
* No series resistor: the steering pairs kick the thresholds whenever ctl2 moves, and a slow filter
* returned that kick as a 0.5 us tail on ctl2, read as 20% overshoot after a period step.
xhold1 th1 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xhold2 th2 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xhold3 th3 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xhold4 th4 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.ends ladder
