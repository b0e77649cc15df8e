DAMSEL datasheet
================

DAMSEL is a clock frequency doubler for a processor's clock tree on SKY130.
It takes a 125 to 200 MHz reference and gives a 250 to 400 MHz clock, both as
a differential current-mode (CML) output and as a CMOS copy. It runs from
1.62 to 1.98 V and from -40 to 100 C, and it needs no trim. Two DC feedback
loops, carried over from an InP ECL doubler, remove the two errors that make
spurs. The duty loop holds the limiter's duty at 50%, which removes the f_in
spur. The delay loop holds the CMOS output's duty at 50%, which sets the
delay at 90 degrees and removes the 4 f_in spur.

Design
------

A two-stage CML limiter squares the AC-coupled input. A chain of six
capacitively loaded CML cells (d1 to d6) follows it, and a tail-steered phase
interpolator blends taps 2 to 6 into the delayed copy B. A second copy of the
same interpolator, with every input on the limiter output, makes the direct
copy A with a matched delay and load. A stacked Gilbert-cell XOR combines A and
B, and the output buffer drives the CML output and converts it to CMOS.

The duty loop senses the outputs of the first chain cell, whose two levels stay
symmetric, and steers an offset current into the limiter's first-stage load
through ctl1. The delay loop senses out_cmos and moves the interpolator's
control voltage ctl2. Each loop is a five-transistor OTA that integrates on a
MIM capacitor behind two RC sensing poles.

::

    clk_in --||--[limiter]--+--[interp, dummy]------------------------ A --+
                  ^ ctl1    |                                              [xor]--[outbuf]--+-- out_cmos
                  |         +--[d1]--[d2]--[d3]--[d4]--[d5]--[d6]            |               +-- out_p, out_n
                  |             |     |     |     |     |     |              |               |
                  |             |     +-----+-----+-----+-----+--[interp]-- B               |
                  +-[duty_loop]-+                                 ^ ctl2                    |
                                                                  +------[delay_loop]-------+

The drawn core holds both interpolators, the XOR, the output buffer and the A,
B and output routes between them. The limiter, the chain, the loops and the
bias are schematic blocks with estimated wire loads.

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Description
   * - clk_in
     - input
     - Reference clock, 200 to 600 mV peak sine or square, 45 to 55% duty.
       AC-coupled on chip through 4 pF into a bias resistor of about
       5.3 kohm. The pin is high impedance and not terminated.
   * - ibias
     - input
     - 50 uA from a current source to vdd, sunk into a diode-connected
       nfet_01v8 (w = 4, l = 0.5). Every tail is a multiple of it.
   * - en
     - input
     - CMOS enable, active high.
   * - out_p, out_n
     - output
     - CML clock at 2 f_in, 550 ohm loads to vdd at 1 mA, into the next CML
       stage's input.
   * - out_cmos
     - output
     - CMOS clock at 2 f_in into the next buffer's input.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.

Operating conditions
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 10

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 100
     - C
   * - Input frequency f_in
     - 125
     -
     - 200
     - MHz
   * - Input amplitude, sine or square
     - 200
     - 400
     - 600
     - mV peak
   * - Input duty
     - 45
     - 50
     - 55
     - %
   * - Source impedance at clk_in
     -
     - 50
     -
     - ohm
   * - Edge time of a square input
     -
     - 200
     -
     - ps
   * - Bias current into ibias
     -
     - 50
     -
     - uA

The rows of the specification run at three corners. The rows that the
temperature ends affect (f4_spur, edge_range and the delay's range) also run
at -40 and 100 C within each corner.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 30

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 100 C
     - low

Using DAMSEL
------------

Supply
   Run vdd and vss from one supply within 1.62 to 1.98 V. Every figure here
   was simulated with an ideal supply, and the next stages' loads in the
   benches run from a supply of their own and are not counted.
   This datasheet gives no supply rejection figure.

Bias
   Feed 50 uA into ibias. The pin passes it to the bias diode, whose mirrors
   set every tail. The supply current, the swings and the delays all scale
   with it. The diode reaches the tails through an 8 Mohm filter with a pole
   near 4 kHz (a design value), which keeps the diode's flicker off every
   tail. A switch shorts the filter while en is low and for 0.12 to 0.18 us
   after every rise of en, however long en was low before it (hand runs of
   the bias block at the three corners, so estimates), so the tails start at
   once. Noise on ibias below that pole still reaches
   every tail. While en is low, ibias is shorted to vss and carries the 50 uA at
   under 50 mV. Your source must therefore work down to about 0 V.

Enable
   With en low every tail is off, ctl1 is preset to the trim reference (zero
   trim) and ctl2 to the tap 3 level (12/27 of vdd). out_cmos is then low and
   out_p = out_n = vdd.

   Hold en low for at least 1 us after vdd has settled within its range and
   ibias flows, and raise it only with clk_in running. Raised sooner, en
   leaves the duty far from 50% 1 us later and the supply current above
   16 mA 1.5 us later, because the loops' presets follow ref1 and the
   ladder's tap 3, which settle with the supply. In the runs of make
   power-up (commit 95bfbff, extracted core), vdd rose from 0 V in 20 ns
   with clk_in running. With en raised 20 ns after the ramp, ctl1 and ctl2
   started from 0.146 and 0.051 V at ss, 1.62 V and -40 C, against 0.624
   and 0.656 V with en raised 1 us after it, and the out_cmos duty error
   1 us after enable was 12.1%; at tt the supply current 1.5 us after
   enable was 16.23 mA. With en raised 0.5 us after the ramp, the limiter's
   duty error 1 us after enable was 0.73% at ff, 1.98 V and 100 C with a
   45% square at 125 MHz. With en raised 1 us after the ramp, every corner
   held the duty rows' limits 1 us after enable with a sine and with 45% and
   55% squares at 125 and 200 MHz (worst: limiter 0.41% and out_cmos 0.47%,
   at ff, 1.98 V and 100 C and 125 MHz), and the supply current at tt
   1.5 us after enable was 15.79 mA.

   With en tied to vdd through the supply ramp the loops are not preset and
   the bias filter's bypass is mistimed, which fails the duty rows and can
   starve the tails or raise the supply current far above 16 mA for tens of
   microseconds. Raised before the clock, en leaves the output duty far from
   50% 1 us after the clock starts at ss, 1.62 V and 100 C.

   Both outputs give two full-swing cycles for every input cycle from 0.3 us
   after enable at the three corners of the corner table above, which the
   doubling rows check over 20 input cycles. At ss, 1.62 V and 100 C with a
   200 mV sine at 200 MHz, some input cycles still give one output cycle
   0.3 us after enable. Wait 1 us before you rely on the duty and the spurs.
   The rows on the limiter's duty and the output duty are taken 1 us after
   enable, at every corner, with 45% and 55% input duty. In the enable
   bench's run at tt (curve below) the loops settle well within that time.

   You can drop en at any time. Each drop presets both loops again and
   restarts the bias block's timer, so the next rise of en starts the doubler
   as its first enable did. The project's enable_drop rows check this on the
   doubler with its extracted core. Their bench drops en after lock for 0.1
   and 0.3 us at every corner (45% input duty) and for 20 ns and 1 us at tt
   (55%), and the rows hold the duty rows' limits 1 us after en returns and
   two output cycles for every input cycle from 0.3 us after it.

Input
   Drive clk_in from a 50 ohm source. The pin is AC-coupled with a 20 ns time
   constant and has no termination. Any termination belongs to your
   driver's line. The doubling rows run 200 and 600 mV sines at every
   corner, and the spur, duty and jitter rows run 400 mV.

Outputs
   Load out_cmos with the next buffer's input. Every bench loads it with one
   sky130_fd_sc_hd__clkbuf_4, and the delay loop senses this pin through
   7 kohm, so the output duty that the loop holds is the duty at the pin with
   that load. Drive a CML input from out_p and out_n, biased as the next
   stage. Every bench loads them with an nfet_01v8 pair (w = 10, l = 0.15)
   with a 1 mA tail and its own loads. The CML pair is driven from a copy of
   the CMOS driver against a reference at 5/9 of vdd, so the CML output
   follows the duty that the delay loop holds at out_cmos. The 4 f_in row
   is judged at out_cmos, and the project's own ``cml_f4_spur`` row holds the
   CML output to the same 26 dBc at the same points. The spectrum below
   comes from the release run of commit ba3fcad, whose CML output was
   driven from the XOR and carried a 4 f_in line only 26.7 dBc down.

Electrical characteristics
--------------------------

The table below is written by ``doc/electrical.py`` from the signoff run that
it names. Each row gives the limit, the least and greatest figure over every
corner, point and mismatch sample that the row runs, and the typical figure
at tt. The Netlist column says what each bench simulated. "extracted core"
means schematic blocks around the drawn core's C-only extraction, with each
transistor's fingers joined into one instance. "schematic" means the block's
own schematic alone, which is how the limiter and XOR benches run. The model
row compares the behavioural model with the extracted core. signoff itself
prints every row of this configuration as met or missed "on the schematic",
because the blocks outside the core are not drawn. The jitter figure is an
estimate from .noise at the edge crossings, since ngspice has no periodic
noise analysis and its devices are silent in transient.

.. include:: electrical.rst

Curves
------

``make datasheet RUN_NAME="..."`` draws these curves with ``doc/curves.py``
from the signoff run's output folder, the model's sweep and a run of the
enable bench, and rewrites the table above. The curves below were drawn from
the release run of commit ba3fcad, before the delay loop's zero, the filtered
bias and the rebuilt output buffer, and have not been redrawn since, while the
table above comes from the CI run of commit 4037f15.

.. include:: curves.rst

Area and supply current
-----------------------

.. figure:: core_layout.png
   :width: 60%

   The drawn core, rendered from ``build/layout/core.gds`` by
   ``layout/render.py`` (``make layout-image``). The delayed interpolator
   stands on the right and its mirror image, the direct interpolator, on the
   left, with the XOR between them at the top and the output buffer below it.

The drawn core takes 93948 um² (241.0 by 389.8 um), with 6409 fF of wiring
capacitance, from ``signoff run signoff/core.toml`` in the CI run of commit
4037f15, where it had no DRC error in KLayout or Magic and its 193 devices
and 24 ports matched in LVS. The limiter, the chain, the loops and the bias
are not drawn yet, and the area of the whole doubler is not known.

DAMSEL draws 15.96 mA from vdd at tt, 1.8 V and 27 C with a 200 MHz input and
both loops settled (supply bench, CI run of commit 4037f15, extracted core),
against the limit of 16 mA. The next stages' loads are not counted.

Changes from the InP doubler
----------------------------

DAMSEL takes its architecture from "A High-Spurious-Harmonic-Rejection
32-53 GHz and 50-106 GHz Frequency Doublers using Digital Logic and DC
Negative Feedback". Section III, Doubler Design, explains the two spurs and
the two loops. A limiter offset makes the square wave's duty leave 50%, which
the XOR turns into f_in and 3 f_in spurs. A delay away from 90 degrees makes
a DC term and 4 f_in at the XOR output. DAMSEL keeps that idea and
rebuilds every block for 1.8 V MOS current-mode logic. The table lists what
changed, and the paragraphs below give the reasons.

.. list-table::
   :header-rows: 1
   :widths: 16 34 34

   * - Aspect
     - InP doubler
     - DAMSEL
   * - Devices and supply
     - ECL gates in a 130 nm InP HBT process (Section II), -3.3 V supply,
       284 mA for the 32-53 GHz doubler (Section IV)
     - CML in SKY130 with nfet_01v8 and nfet_01v8_lvt, 1.62 to 1.98 V
   * - Passives
     - 50 ohm/square thin-film resistors and 0.3 fF/um² MIM capacitors
       (Section II)
     - res_high_po loads and cap_mim_m3_1
   * - Offset injection
     - Current through R_L3, the limiter's 50 ohm input termination
       (Section III)
     - A trim pair steering current into the first stage's load. The input
       is AC-coupled and not terminated.
   * - Delay
     - A phase interpolator under one control voltage (Section III, Fig. 3b)
     - A chain of six CML cells and a five-input interpolator over taps 2 to
       6, with a matched dummy interpolator on the direct path
   * - Integrators
     - Op-amp feedback loops (Section III)
     - Five-transistor OTAs on 9 pF (duty) and 20 pF (delay, with a
       stabilising zero) MIM integrators behind two res_high_po RC sensing
       poles
   * - Duty loop sense point
     - The DC levels of the limiter's two outputs (Section III)
     - The outputs of the first chain cell, d1
   * - Delay loop sense point
     - The XOR's DC output (Section III)
     - The CMOS output, out_cmos, after the output buffer

Devices and loads
   A MOS pair needs a larger input swing than a bipolar pair to switch
   fully, and at the same area its offset is far larger. DAMSEL's chain and
   interpolator pairs are therefore 60 by 0.45 um, for about 1 mV of offset
   (sigma), because every mV moves an edge by more than a picosecond and the
   f_in spur budget is shared among about ten such stages. The loads are
   res_high_po, which spreads by about 14% over the corners and rises with
   temperature. The slowest chain cell is therefore at ss and 100 C and the
   fastest at ff and -40 C.
   A MIM capacitor makes about 60% of each chain node's capacitance, which
   narrows that spread, and the rows on the delay's range run at both
   temperature ends of every corner. The chain cells' loads are drawn large
   (w = 10, l = 14.1) because the duty loop compares the averages of the
   first cell's two outputs, and a load mismatch there offsets the held duty.

Level shifts and headroom
   At 1.62 V a stacked Gilbert cell has little room for the gate-source drops
   of its lower stage. B reaches the XOR's lower pair through nfet_01v8_lvt
   source followers in isolated p-wells over deep n-well, each body tied to
   its source so that body effect adds nothing. They run in weak inversion at
   25 uA for a low gate-source drop, and 2.4 pF MIM capacitors carry the edges
   past them. The lower pair and the upper quad are lvt devices too. In the CI
   run of commit 4037f15 the XOR's tail kept 0.222 V on the XOR's schematic
   and 0.232 V on the extracted core at ss_cold, against the limit of 0.2 V.
   The output buffer's converter compares the two sides' currents, each
   mirrored to its output, so its tail follows the higher of its gates as
   the XOR's does, behind a fixed 12 kohm shift with MIM bypass. The duty
   loop's sense dividers shift the chain
   cell's levels into the OTA's input window, and matched PMOS followers lift
   ctl1 and its reference before the trim pair, whose tails would otherwise
   starve at ss_cold.

Offset injection at the first stage's load
   Because DAMSEL's input is AC-coupled and high impedance, it has no
   termination resistor to carry a correction current. The trim pair instead
   steers about 0.33 mA, at 0.3 V between ctl1 and its reference, into the
   first stage's 640 ohm loads. Each load carries a 2.2 pF MIM capacitor,
   which sets the stage's time constant near 1.2 ns at tt and 0.9 ns at ff
   and -40 C (design values, against a floor of 0.85 ns). The stage then
   stays linear through its crossing, and an offset moves each edge in time
   by the offset over the slope. The trim pair is degenerated by a
   res_high_po resistor. The offset then scales with 1/R, which gives more
   range at ff and -40 C, where the stage is fastest, and less at ss and
   100 C. In the CI run of commit 4037f15 an edge could move by at least
   5.96% of the period each way (limiter schematic with d1 and the direct
   interpolator's pairs as its load, ff_hot at 100 C,
   125 MHz), against the required 5%.

Delay from a chain and a five-input interpolator
   At 125 to 200 MHz a quarter period is 1.25 to 2.0 ns, several times a CML
   gate's delay. The delay therefore comes from a chain of six cells of
   about 440 ps each (441 ps at tt in the delay bench of the release run of commit
   ba3fcad, schematic cells). The interpolator works from 2d to 6d above
   the dummy and has one input pair for each of taps 2 to 6. A ladder of four steering
   pairs at 11, 13, 15 and 17 of 27 units of vdd hands the tail current from
   one tap to the next as ctl2 rises, so only adjacent taps, d apart, share
   it. Blending taps 2 and 6 alone would cross on the slow tail of the first
   edge, where mismatch and noise move the edge most. With five inputs the
   output's slope at lock stayed at 0.74 of a chain cell's or more, and the
   delay had no reversal through any hand-over at any corner (CI run of
   commit 4037f15, extracted core). The direct path passes through a second drawn
   copy of the interpolator, mirrored, so that A and B see the same delay and
   load.

Integrators
   Each loop's OTA has a single high-impedance node, which with its MIM
   capacitor forms the integrator, and its offset is budgeted at 1.5 mV
   (3 sigma). The duty loop's trim reference comes from half a replica of its
   OTA, so zero correction sits where the OTA is balanced. The duty
   integrator is 9 pF because the limiter gives up to 70% of duty per volt of
   ctl1 at 200 MHz. The delay integrator is 15 pF behind 3.3 kohm with 5 pF
   on ctl2, 20 pF in all. The zero near 3.2 MHz keeps the loop from
   overshooting while the interpolator's ladder hands part of each change
   over late, through its leg with the least current, and it leaves 2 to
   5 mV of ripple on ctl2 (read from the delay_step bench's ctl2 waveforms
   of ``signoff sim`` runs on commit e2c477c, extracted core).

Sense points
   Because the limiter's own output levels shift with the trim, equal
   averages there do not mean a 50% crossing duty. The duty loop senses the
   first chain cell instead, whose levels stay symmetric. The design notes
   record both attempts to sense the limiter itself, under Whole doubler
   ("Limiter duty held at 48.9% instead of 50%" and "Sensing the duty at the
   limiter"). The delay loop senses out_cmos through a network of equal
   14 kohm res_high_po units against a divider of vdd, both at 5/8 of vdd
   at lock, where the OTA's tail stays in saturation at 1.62 V and -40 C.
   The CMOS output swings from rail to rail, so its average is its duty
   times vdd, and the converter's own duty distortion lies inside the loop.

Results against the InP doubler
   The InP doubler measured more than 30 dBc of f_in and 3 f_in rejection
   and more than 18 dBc of 4 f_in rejection within its delay tuning range
   (Section IV). DAMSEL's figures are simulations, not measurements. In the
   CI run of commit 4037f15 the worst f_in spur was 32.8 dBc over eight
   mismatch samples at every corner and the worst 4 f_in spur 42.9 dBc, both
   on the extracted core. The InP paper found that its loops add no
   significant phase noise. In DAMSEL's jitter estimate (same run, extracted
   core) the loops' own terms at ctl1 and ctl2 are 423 and 85 fs at tt,
   below the limiter's first stage (689 fs) but among the larger terms.

Behavioural model
-----------------

A real-number SystemVerilog model of the whole doubler, run in Verilator,
carries the runs that the transistors cannot afford: the f_in spur over the
whole band and over a large mismatch population. It steps once per input
cycle in edge time. The limiter is a crossing of the input sine at a
threshold that ctl1 moves. The first chain cell, where the duty loop senses,
and the direct and delayed paths add a rising-edge and a falling-edge delay
each, the paths from tables against ctl2. The XOR and both outputs add an
offset for each input edge that makes a toggle. Each loop is an integrator
with its sense gain, two poles and a current limit. ``model/README.md`` lists
its parameters.

The model bench takes every parameter from the transistors at the same corner
and on the same mismatch sample as the spur run that it is compared with. It
holds ctl1 and ctl2 from the bench on the whole netlist, so every block keeps
the sample's own mismatch, and it reads each block's edges at its own input
and output nets. The model never reads the spur run itself. An output's pulses
can differ in height as well as in timing (the CML output's did while the
XOR drove it), so the model's output delays are equivalent edges that give a
rectangular wave the waveform's own ratio of f_in to 2 f_in content. In the
CI run of commit 4037f15 the model's f_in spur lay 0.29 and 0.81 dB from
the transistors' on the model row's two samples at tt (extracted core), and
``signoff sim`` of the same bench on commit 168397a, on an earlier circuit,
found it within 1.76 dB on two samples each at ss_cold and ff_hot.

``make sweep`` runs the block runs on eight transistor samples at each corner
and draws 1000 model samples from each offset's sigma, independently, at 16
frequencies from 125 to 200 MHz. In that sweep (files of commit ba3fcad,
extracted core) the worst f_in spur was 29.75 dBc at tt, 25.52 dBc at ss_cold
and 29.03 dBc at ff_hot, and 17 of the 16000 ss_cold runs, all at 160 MHz and
above, fell below 26 dBc. The 0.135% point stayed at or above 25.90 dBc. Each offset is drawn on its own, so the sweep ignores the correlations
between them. Its median at 200 MHz lies 0.9 dB (tt) to 3.4 dB (ss_cold)
below the median of the fin_spur row's eight transistor samples in the
release run of commit ba3fcad, so the sweep spreads wider than those samples. One model sample
takes about 7 ms, against 130 to 310 s for one spur run on the transistors.

What stays unmet
----------------

One row of the specification is missed and stands in the project's pending
list. The locked specification marks it out of reach.

.. list-table::
   :header-rows: 1
   :widths: 18 10 30 40

   * - Row
     - Limit
     - Best figure
     - State
   * - added_jitter
     - at most 600 fs
     - 1234 fs at tt and 1288 fs at ss_cold (``signoff sim`` of the jitter
       bench on commit 38cf414, extracted core, estimate from .noise)
     - Out of reach at 16 mA with this topology. Every stage is CML at a
       fixed swing and delay, so its jitter falls only as 1/sqrt(I). The
       largest terms at tt are the limiter's first stage (689 fs), the
       direct interpolator (624 fs), the limiter's second stage (523 fs)
       and the delayed interpolator's weights (500 fs). The design notes
       give each block's current for 600 fs.

The model's sweep also finds a tail that the eight transistor samples of the
fin_spur row do not reach: at ss_cold, 17 of its 16000 runs lie below 26 dBc.
