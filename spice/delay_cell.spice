* DAMSEL delay cell

.subckt delay_cell inp inn outp outn nbias vdd vss

* Load each side
* 0.5 V swing at 1 mA, wide for matching: the duty loop senses the first cell
xloadp vdd outp vss sky130_fd_pr__res_high_po w=10 l=14.1
xloadn vdd outn vss sky130_fd_pr__res_high_po w=10 l=14.1
* MIM near 60% of the node, trimmed so that the delay window keeps margin at both ends on the extracted core
xmimp outp vss sky130_fd_pr__cap_mim_m3_1 w=18.2 l=18.2
xmimn outn vss sky130_fd_pr__cap_mim_m3_1 w=18.2 l=18.2
* Gate capacitance makes up the rest of the node.
* Its oxide corner runs against the resistor corner, which narrows the delay spread.
xmosp vss outp vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmosn vss outn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Switch the tail
* 27 um2 for about 1 mV of offset (sigma), full switching well inside the input swing
xpairp outn inp tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.45 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpairn outp inn tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.45 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 1 mA from nbias
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends delay_cell
