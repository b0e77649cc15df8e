* DAMSEL steering thresholds

.subckt ladder th1 th2 th3 th4 tap3 vdd vss

* Divide vdd into 27 equal units
* th1 at 11, tap3 at 12, th2 at 13, th3 at 15 and th4 at 17 units
* 20 uA string, shared by both interpolators so that the dummy sees the same thresholds
xladder1 ladder1 vss vss sky130_fd_pr__res_high_po w=1 l=9
xladder2 ladder2 ladder1 vss sky130_fd_pr__res_high_po w=1 l=9
xladder3 ladder3 ladder2 vss sky130_fd_pr__res_high_po w=1 l=9
xladder4 ladder4 ladder3 vss sky130_fd_pr__res_high_po w=1 l=9
xladder5 ladder5 ladder4 vss sky130_fd_pr__res_high_po w=1 l=9
xladder6 ladder6 ladder5 vss sky130_fd_pr__res_high_po w=1 l=9
xladder7 ladder7 ladder6 vss sky130_fd_pr__res_high_po w=1 l=9
xladder8 ladder8 ladder7 vss sky130_fd_pr__res_high_po w=1 l=9
xladder9 ladder9 ladder8 vss sky130_fd_pr__res_high_po w=1 l=9
xladder10 ladder10 ladder9 vss sky130_fd_pr__res_high_po w=1 l=9
xladder11 raw1 ladder10 vss sky130_fd_pr__res_high_po w=1 l=9
xladder12 tap3 raw1 vss sky130_fd_pr__res_high_po w=1 l=9
xladder13 raw2 tap3 vss sky130_fd_pr__res_high_po w=1 l=9
xladder14 ladder14 raw2 vss sky130_fd_pr__res_high_po w=1 l=9
xladder15 raw3 ladder14 vss sky130_fd_pr__res_high_po w=1 l=9
xladder16 ladder16 raw3 vss sky130_fd_pr__res_high_po w=1 l=9
xladder17 raw4 ladder16 vss sky130_fd_pr__res_high_po w=1 l=9
xladder18 ladder18 raw4 vss sky130_fd_pr__res_high_po w=1 l=9
xladder19 ladder19 ladder18 vss sky130_fd_pr__res_high_po w=1 l=9
xladder20 ladder20 ladder19 vss sky130_fd_pr__res_high_po w=1 l=9
xladder21 ladder21 ladder20 vss sky130_fd_pr__res_high_po w=1 l=9
xladder22 ladder22 ladder21 vss sky130_fd_pr__res_high_po w=1 l=9
xladder23 ladder23 ladder22 vss sky130_fd_pr__res_high_po w=1 l=9
xladder24 ladder24 ladder23 vss sky130_fd_pr__res_high_po w=1 l=9
xladder25 ladder25 ladder24 vss sky130_fd_pr__res_high_po w=1 l=9
xladder26 ladder26 ladder25 vss sky130_fd_pr__res_high_po w=1 l=9
xladder27 vdd ladder26 vss sky130_fd_pr__res_high_po w=1 l=9

* Filter each threshold
* The thresholds lie outside the delay loop, so a pole well below its unity-gain frequency costs no phase.
* Each mV of threshold noise moves B by about 3.4 ps, and the loop tracks what is left below 1 MHz.
* 100 kohm and 2 pF, pole near 0.8 MHz
xfilter1 raw1 th1 vss sky130_fd_pr__res_high_po w=1 l=270
xfilter2 raw2 th2 vss sky130_fd_pr__res_high_po w=1 l=270
xfilter3 raw3 th3 vss sky130_fd_pr__res_high_po w=1 l=270
xfilter4 raw4 th4 vss sky130_fd_pr__res_high_po w=1 l=270
xhold1 th1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xhold2 th2 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xhold3 th3 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xhold4 th4 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends ladder
