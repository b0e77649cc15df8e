* DAMSEL ota

.subckt ota inp inn out nbias vdd vss

* Sink the tail current
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ about 17 uA from nbias, 15.6 to 18.1 uA over the corners

* Compare the inputs
xinp mirror inp tail vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 360 um2 for matching, near weak inversion
xinn out inn tail vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 360 um2 for matching, near weak inversion

* Mirror onto the output
* The lvt load keeps the balanced output near 0.6 V at ss and 1.62 V, which sets the top of the input window.
xdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ L sets most of the offset, area sets the mirror pole
xload out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ L sets most of the offset, area sets the mirror pole

.ends ota
