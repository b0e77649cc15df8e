* DAMSEL bias

.subckt bias ibias en nbias run preset vdd vss

* Buffer enable
xpresetp preset en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives every preset switch
xpresetn preset en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives every preset switch
xrunp run preset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the preset inverter
xrunn run preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the preset inverter

* Pass bench current
xpassn reference run ibias vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ibias within 0.31 V of the diode
xpassp reference preset ibias vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the current where the nfet runs out of gate drive

* Set the reference
xdiode reference reference vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of every tail, 50 uA

* Filter the diode's flicker
* The resistor carries no DC current, so nbias sits exactly on the diode. Its pole with the tail gates
* lies near 4 kHz, below the 10 kHz where the jitter band starts.
xfilter reference nbias vss sky130_fd_pr__res_high_po w=0.35 l=8200 $ 8 Mohm into about 5 pF of tail gates

* Time the hand-over from enable
xdelayr run delayed vss sky130_fd_pr__res_high_po w=0.35 l=270 $ 0.27 Mohm, hand-over 0.12 to 0.18 us after enable
xdelayc delayed vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
* Empty the timer while disabled, so that every enable runs the whole hand-over. Through the
* resistor alone a short disable would leave started high and skip the bypass.
xrestart delayed preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 1 pF in a few ns, well before the clamp reaches nbias
xwaitingp waiting delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, slow input
xwaitingn waiting delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, slow input
xstartedp started waiting vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartedn started waiting vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Bypass the filter while disabled and starting
* Disabling closes the bypass at once through run, so the clamp empties nbias without waiting on the timer.
xbypassp1 bypass run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypassp2 bypass started vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypassn1 bypass run stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypassn2 stack started vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfilteringp filtering bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfilteringn filtering bypass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Slow the switch gates
* A slow turn-off lets the channel charge drain into the diode, which would otherwise kick nbias
* through the filter and hold the error for its 40 us time constant.
xslown bypass switchn vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 0.1 Mohm
xslowcn switchn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 20 ns with the resistor
xslowp filtering switchp vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 0.1 Mohm
xslowcp switchp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 20 ns with the resistor
xshortn reference switchn nbias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for gate drive at 1.62 V
xshortp reference switchp nbias vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for gate drive at 1.62 V, twice the nfet so that their charges cancel

* Park bench current and clamp tails
* The bench current is sunk to vss while disabled so that ibias never floats toward vdd.
xdump ibias preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 uA at under 50 mV
* The clamp holds nbias through the closed bypass. On nbias itself its leakage would flow through the
* filter and offset every tail at ff_hot.
xclamp reference preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds every tail off

.ends bias
