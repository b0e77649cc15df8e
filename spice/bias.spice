* DAMSEL bias

.subckt bias ibias en nbias run preset vdd vss

* Buffer enable
xpresetp preset en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives every preset switch
xpresetn preset en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives every preset switch
xrunp run preset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the preset inverter
xrunn run preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the preset inverter

* Pass bench current
xpassn nbias run ibias vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ibias within 0.31 V of nbias
xpassp nbias preset ibias vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the current where the nfet runs out of gate drive

* Set the reference
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of every tail, 50 uA

* Park bench current and clamp tails
* The bench current is sunk to vss while disabled so that ibias never floats toward vdd.
xdump ibias preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 uA at under 50 mV
xclamp nbias preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds every tail off

.ends bias
