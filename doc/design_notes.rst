Design notes
============

Each design failure met while building DAMSEL is kept here with its cause and
fix, so that you can see why a block looks the way it does. Figures are from
the schematic unless they name the extracted core, which every top-level
bench has simulated since the core was drawn. Figures after a fix come from ``signoff sim`` runs of the
named bench on the commit that made the fix, or from the CI runs of commits
60e9a96 and 002ac4b where named. The block-level figures under Limiter, XOR
and output buffer, and Loops, ota and bias, and the waveform levels quoted
as causes below, come from hand runs of ngspice outside signoff, without its
hs/a compatibility mode, so treat them as design estimates.

Limiter
-------

Stage 1 duty at 53.5%
   With an nfet_01v8 input pair of w=10 biased at 0.6 vdd, the stage 1 tail
   node sat at 0.14 V for one half-cycle, so the two half-periods differed.
   The input pair is now nfet_01v8_lvt w=40 l=0.35 and its bias sits at
   0.7 vdd.

Lopsided trim range
   At ctl1 = ref1 - 0.3 V, with ref1 at vdd - 0.8 V, the trim pair's tail sat
   at 0.16 V and one direction of the range was short. An lvt trim pair of
   w=40 restores most of it. Full symmetry is not reachable with ref1 that
   low.

Edges lost at ss and 200 MHz
   A fully steered trim pair pushed stage 1's offset beyond the amplitude that
   stage 1 reaches in half a period (time constant 1.6 ns against 2.5 ns), so
   edges vanished at ref1 + 0.3 V. The trim tail is now split by a 1.15 kohm
   res_high_po between the two sources. The injected offset then scales with
   1/R, which gives more range at ff and -40 C and less at ss and 100 C, as
   the two band ends need.

Stage 1 too fast at ff and -40 C
   With 30 by 30 um MIM loads the first-stage time constant was 0.78 ns
   against the 0.85 ns floor. The MIMs are now 33 by 33 um, which gives
   0.93 ns.

Limiter bench lighter than the real loads
   The limiter bench loaded the outputs with six w=8, l=0.15 pairs and an
   RC sense network that the duty loop no longer uses, while the limiter
   drives d1 and the direct interpolator's five w=60, l=0.45 pairs and 30 fF
   of estimated route on each side. With the real loads (d1 as a chain
   cell, the interpolator's five pairs on its load pair with one tail on),
   the full trim of +0.3 V swallowed the output pulse at ss_cold, -40 C and
   200 MHz, and at -40 C a fully trimmed falling edge at tt moved by more
   than half the input period from the window that the bench had fixed on
   the input. The bench now searches each trimmed edge from half a period
   before its centre edge, and steps a trim that leaves no edge back by a
   quarter at a time (at ss_cold, -40 C and 200 MHz it used 0.225 V). The
   worst edge_range is 5.96% at ff_hot, 100 C, 125 MHz, against 5.56% with
   the old loads (``signoff sim`` of the limiter bench at every corner, on
   the schematic, with the changes since commit 880d374). The trim
   resistor fault still fails the row (1.93% at tt).

XOR and output buffer
---------------------

Upper quad not fully switched
   At w=20 the XOR's swing was 0.18 V with 30 mV lost at the high level. The
   quad is now w=60.

Converter dead at ss_cold
   Two nfet_01v8 level shifts in front of the CML-to-CMOS converter left its
   tail without headroom. The shifter and pair are now nfet_01v8_lvt with
   body on source.

Output swing 0.22 V
   The w=10 output pair did not switch fully on the XOR's 0.25 V. It is now
   w=30 with 550 ohm loads.

XOR tail at 0.11 to 0.17 V at ss_cold
   Two lvt gate-source drops, with a threshold near 0.6 V at ss and -40 C,
   left too little at B's crossing. The followers now run at 25 uA in weak
   inversion (w=80), the lower pair is w=260, and 1.2 pF MIMs bypass the
   followers, which gives 0.205 V. The slow follower recovery lowers the XOR
   swing at ff_hot to 0.18 V and adds part of the A to B skew.

Converter tail at 2 mV at ss_cold
   The converter was a pair loaded by a pfet mirror. Its output side can
   carry no more than the mirror gives, so while convn's gate is high, convp
   still carries half the tail current with its gate at the low level, and
   the tail follows the lower of the two shifted gates. Behind 0.1 mA lvt
   shifters the tail's least voltage read 2 mV at ss_cold and 0.105 V at tt
   (``signoff sim`` of the xor bench with the drawn-route loads, on the
   converter of commit 615a333, schematic). The converter is now a current
   comparator: each side's current is mirrored to convert, one side directly
   and the other through an nfet fold, so convert swings from rail to rail
   and the tail follows the higher gate, as the XOR's does. Each input is
   shifted down by 25 uA through 12 kohm, bypassed by 0.8 pF, and the pair is
   lvt (w = 60) in an isolated p-well with its body on the tail. The
   ``converter_tail_headroom`` row reads 0.287 V at ss_cold, 0.625 V at tt
   and 0.962 V at ff_hot (``signoff sim`` of the xor bench on commit 8c6d71c,
   schematic), and the core bench reads 0.300 V at ss_cold on the extracted
   core. The buffer draws 2.28 mA on the xor bench at tt against 2.07 mA
   before, and ``supply_current`` reads 15.61 mA (``signoff sim`` of the
   supply bench at tt on commit 8c6d71c).

Level shifts in front of the mirror-loaded pair
   Before the comparator, two shifts were tried in front of the old pair in
   hand runs (ngspice with hs/a, so estimates). A weak-inversion lvt follower
   as in the XOR (w = 240, l = 0.5, 25 uA) drops 0.51 V at ss_cold and only
   0.35 V at ff_hot, the wrong way round for this pair, and leaves no tail
   voltage at ss_cold. A 12 kohm IR shift gave 0.13 V at ss_cold, and at
   ff_hot convert's low level, which is the tail, sat at 0.91 V, above the
   first inverter's threshold, so the CMOS duty moved 6.9 points from the
   XOR's. Every shift that tracks a threshold grows where the tail needs it
   to shrink, which is why the pair's load was changed instead.

Lock short of the delay range at ss and 100 C
   With the comparator and the old first inverter (pfet_01v8 w = 12, nfet
   w = 3), out_cmos's duty on the xor bench rose from 55.39% to 58.24% at
   ss_cold against the same XOR (the converters of commits 615a333 and
   c263af5 on the xor bench with route loads), because the plain pfet is weakest there
   and the inverter's threshold fell. The delay loop then ran out of range at
   ss, 100 C and 200 MHz: ``f4_spur`` read 18.9 dBc (``signoff sim`` of the
   spur bench on commit c263af5, extracted core). The first inverter's pfet
   is now lvt (w = 16, l = 0.35) over an nfet of w = 2, which raises its
   threshold most at ss. ``f4_spur`` then read 50.6 dBc at ss, 100 C and
   200 MHz, and 50.4 dBc at ff, -40 C and 125 MHz, the far end of the delay
   range (commit 8c6d71c, extracted core). An lvt pfet of w = 12 over w = 3
   stopped halfway, at 24.5 dBc (commit 9374235).

CML output's 4 f_in spur
   The delay loop holds out_cmos's duty, and the converter's distortion set
   the CML output's duty apart from it. The CML pair was first driven from
   gated and square2, which feed the CMOS driver, and its duty followed:
   49.95% against out_cmos's 50.13% at ss, 100 C and 200 MHz. Its 4 f_in
   spur still read 21.1 dBc there and 27.1 dBc at ff, -40 C and 125 MHz
   (``signoff sim`` of the spur bench on commit 8c6d71c, extracted core),
   because the two gates are a NAND delay apart. On each falling edge both
   are low for that time, the tail starves, and the differential output
   rests near zero for about 200 ps, while on the rising edge both are high
   and the output moves at once. The spur comes from that difference in edge
   shape, not from the duty. Driving the pair from square1 and square2, one
   inverter apart, read 19.5 and 30.3 dBc (trial on commit 8c6d71c, not
   kept). Any two nodes of one CMOS path are a gate apart in this way, so the
   pair now takes out_cmos against a fixed reference (see the next two
   notes). ``cml_f4_spur`` then reads 30.6 dBc at ss, 100 C and 200 MHz,
   31.3 dBc at ff, -40 C and 200 MHz, and 34.1 to 47.9 dBc at the other ten
   points (``signoff sim`` of the spur bench with ``--samples 0`` at every
   corner, fin 125 and 200 MHz and -40 and 100 C, on commit 7447e59,
   extracted core).

CML pair driven from gated
   With gated on one side and a divided reference at 0.6 vdd, bypassed by
   0.8 pF, on the other (lvt pair, w = 20), ``cml_f4_spur`` read 19.8 dBc at
   ss, 100 C and 200 MHz and 26.6 dBc at ff, -40 C and 125 MHz (``signoff
   sim`` of the spur bench on the files of commit 56e497c with that change,
   extracted core, not kept). gated carries 67 fF of wiring in the core and
   its edges take about 300 ps at ss and 100 C, so the 0.1 vdd between the
   reference and the driver's threshold moved the CML edges by tens of ps
   and the CML duty read 52.1% against out_cmos's 50.1%. The pair now takes
   out_cmos itself, whose edges are more than twice as fast and whose
   crossings are what the delay loop holds.

Reference of the CML pair
   An lvt pair of w = 20 needs about 0.87 V of gate-source voltage at 1 mA
   at ss and -40 C (0.80 V at w = 40), so a reference at vdd / 2 leaves the
   tail source in triode whenever the reference side conducts. At 0.6 vdd
   the reference side's tail still sat at 0.15 V at ss and 100 C, and with
   out_cmos on the other side the CML duty read 0.7 points under out_cmos's
   with a 4 f_in spur near 27 dBc. At 5/9 of vdd the CML duty reads 0.1 to
   0.3 points over out_cmos's at every corner, and the spur near 30 dBc at
   ss. These two figures come from hand runs (ngspice with hs/a, so
   estimates) of the core bench's deck on the extracted core, with B's phase
   swept until out_cmos averaged vdd / 2. The reference side's tail stays
   short of saturation at ss, so that side swings less. The xor bench reads
   a settled swing of 0.416 V on out_p against 0.707 V on out_n at ss_cold,
   0.504 against 0.619 V at tt and 0.464 against 0.536 V at ff_hot
   (``signoff sim`` of the xor bench on commit 7447e59 with the swing
   measure added, schematic), so each side clears the 0.3 V that the next
   CML stage needs.

out_cmos loaded by the CML pair
   With the pair's gate on out_cmos, ``f4_spur`` reads 33.8 dBc at ff,
   -40 C and 125 MHz, against 50.4 dBc before (``signoff sim`` of the spur
   bench on commits 7447e59 and 8c6d71c, extracted core), and
   ``output_duty`` at ss_cold, 200 MHz and 55% input reads 0.624% against
   0.480% (settle bench, same commits), so the stretch row
   ``output_duty_05`` is missed there. Both rows that gate still pass. The
   pair's gate loads out_cmos heavily only while its device conducts, above
   about 5/9 of vdd, which likely loads out_cmos's two edges unequally, so
   the average that the delay loop senses moves off the crossing duty.
   ``supply_current`` also reads 15.71 mA against 15.61 mA (supply bench at
   tt, same commits), more than the divider's 10 uA. The pair now takes a
   copy of the CMOS driver on gated (the same w = 6 and 16 inverter), so
   out_cmos carries no pair gate. With it, ``output_duty`` at ss_cold,
   200 MHz and 55% reads 0.180%, ``f4_spur`` and ``cml_f4_spur`` read 39.7
   and 53.1 dBc at ff_hot, -40 C and 125 MHz and 49.7 and 32.9 dBc at
   ss_cold, 100 C and 200 MHz (``signoff sim`` of the settle and spur
   benches with the copy, extracted core).

Divider legs unconnected in the drawn core
   The reference divider was first drawn with legs of w = 0.35. Magic
   extracts that width as the kit's fixed-width res_high_po_0p35, and the
   layout script's contact column fits no contact in a leg that narrow, so
   LVS found every leg floating. The legs are now w = 0.5, l = 28 (19 kohm
   each), and every other leg is turned over so that each inner node of the
   divider joins two neighbouring leg ends without a trunk.

Output buffer wider than the XOR
   A 20 by 20 um MIM on the reference joined the bypass MIMs' row and made
   the output buffer 88.6 um wide, wider than the XOR, so it ran into the
   interpolators beside it and LVS found nbias shorted to vdd. The reference
   MIM is now 10 by 40 um in a row of its own, and the buffer is 65.4 um wide
   by 163.1 um. The core keeps its outline, since the interpolators reach
   91 um below the buffer.

xor bench optimistic about the CML spur
   Hand runs of the xor bench's deck (ngspice with hs/a, schematic output
   buffer, B's phase swept until out_cmos averaged vdd / 2) gave the gated
   and square2 drive a CML 4 f_in spur near 28 dBc at ss, 100 C and 200 MHz,
   against the 21.1 dBc of the spur bench on the extracted core.
   In the core, gated, square1 and square2 each carry 59 to 67 fF of
   wiring, and out_n couples 17 fF to out_cmos. Judge CML edge shape on the
   extracted core.

Converter noise from its level shift
   The converter's inputs were first shifted down by a 25 uA current source
   under 12 kohm. The jitter estimate then read 1774 fs for the converter at
   tt, most of it the two sources' current noise, which the 12 kohm turns
   into noise on the pair's gates (``signoff sim`` of the jitter bench at
   tt with that shift, extracted core). Each shift is now a divider of
   12 kohm over 53 kohm to vss, which shifts by 0.30 V at tt and 0.27 V at
   ss_cold and leaves the converter's tail 0.382 V at ss_cold (xor bench,
   schematic). The fold mirror's devices went from w = 4, l = 0.15 to
   w = 8, l = 0.5 against their flicker.

Loops, ota and bias
-------------------

Zero offset in the mismatch runs
   Device sizes written as brace expressions (``w={wi}``) gave every device
   the same mismatch draw, so the ota's offset read exactly zero. Every
   matched device now carries literal sizes.

Low balanced ota output
   A pfet_01v8 mirror needs 1.2 to 1.3 V of source-gate voltage at 10 uA,
   which left the balanced output at 0.33 V at ss_cold. An lvt mirror raises
   it to 0.61 V.

Extra phase lag in the ota
   A 16/8 mirror with long input devices added 20 degrees of lag at 3 MHz.
   A 12/6 mirror adds 14 degrees, at some cost in offset (an 8/4 mirror
   reached 2 mV at 3 sigma).

Sense network impedance
   The ota's 1.56 pF input capacitance makes a second pole with the sensing
   filter's resistance, and that pole dominated the phase. The networks are
   now a few kohm, which costs current (about 120 uA in the delay loop's
   networks at tt).

Slow trim reference
   A whole replica ota with tied inputs swung ref1 to 2.3 V and then 0.3 V at
   enable, and its 1 Mohm output took about 0.8 us to recover. ref1 now comes
   from half an ota (one input device and the lvt diode) whose gate sits on
   the dividers' common mode.

Preset switch off while disabled
   With the tails off, ctl1 and ref1 float near vdd, so the nfet preset switch
   had about 0.3 V of gate drive. A 92 kohm path, switched by preset, now
   holds ref1 near its working level while the doubler is disabled.

Delay reference kicked at turn-on
   With a 25 kohm and 10 pF reference divider, the ota's turn-on coupled into
   the reference, which took 250 ns to recover, and settling at ss_cold took
   850 ns. A 16 kohm divider with 0.9 pF fixed it.

Delay loop ripple
   The first sensing filter left 110 mV of 250 MHz at the ota input and
   1.37 mV on ctl2. A larger first capacitor and second resistor, within the
   phase budget, bring it to 1.03 mV at ff_hot.

Bias diode flicker on every tail
   The bias diode, one nfet_01v8 of w = 4, l = 0.5 and the unit of every
   tail, put 245 nV/rtHz of flicker at 10 kHz on nbias, and every tail
   mirrored it. The nbias term of the jitter estimate read 514 fs of
   1457 fs at tt (``signoff sim`` of the jitter bench at tt on commit
   615a333, extracted core). A diode of 16 times the area (4 in series by 4
   in parallel) with 10 pF on nbias cut the term to 131 fs but left
   ``limiter_duty`` at 0.54 to 0.96% at tt, because the bench's 50 uA took
   longer to charge nbias after enable and the loops lost that time. A
   1.09 Mohm and 39 pF filter left nbias at 0.82 V 1.08 us after enable.
   Both trials ran on copies of commit 880d374 with the extracted core.

   The diode is the unit again, so every tail keeps its ratio, and an
   8 Mohm res_high_po between the diode and nbias makes a pole near 4 kHz
   with the tail gates. The resistor carries no DC current. A transmission
   gate shorts it while the doubler is disabled and until a 0.27 Mohm and
   1 pF timer trips an inverter after enable, so nbias starts from the diode
   as before. The clamp sits on the diode side and empties nbias through the
   closed gate, since on nbias its leakage at ff_hot would flow through the
   filter. Disabling closes the gate at once through run, and an nfet
   empties the timer while en is low, so every enable runs the whole
   hand-over.

   These figures come from ``signoff sim`` on commit f95619e, extracted
   core, and the block-level ones from hand runs of the bias block alone,
   loaded by 250 unit tails (about 1000 um of gate), on the same commit.

   .. list-table::
      :header-rows: 1
      :widths: 46 18 18 18

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - Hand-over after enable (hand run)
        - 0.14 us
        - 0.18 us
        - 0.12 us
      * - nbias within 10 mV of the diode after enable, before and after (hand run)
        - 51 / 59 ns
        - 49 / 67 ns
        - 54 / 61 ns
      * - nbias from the diode at 0.3 us, bias block alone (hand run)
        - +0.02 mV
        - -0.53 mV
        - +0.62 mV
      * - nbias from the diode at 0.3 us / 1.2 us in the doubler (enable bench with nbias saved)
        - -0.66 / -0.81 mV
        - -0.65 / -0.79 mV
        - -0.21 / -0.24 mV
      * - Tail current per mV of nbias (hand run)
        - 0.84%
        - 0.98%
        - 0.74%

   In the doubler nbias moves by a further 0.5 mV between 0.2 and 0.5 us,
   while ctl1 and ctl2 settle. Each loop shifts the drains of the tails that
   it steers, and their gate-drain capacitance carries that step onto nbias,
   which the filter now holds instead of the diode taking it back. The
   offset of 0.8 mV leaves every tail about 0.8% low, the same for all of
   them, and it decays over the filter's 40 us. Leakage through the filter
   offsets nbias by 27 uV at ff_hot (hand run).

   The rows that the start touches are given below, all on the extracted
   core. The figures before come from the release run of commit ba3fcad,
   whose circuit commit 615a333 keeps, except the supply and jitter
   figures, which come from ``signoff sim`` on commit 615a333.

   .. list-table::
      :header-rows: 1
      :widths: 40 28 16 16

      * - Row or figure
        - Corner and points
        - Before
        - After
      * - ``limiter_duty``, worst of 12 points
        - ff_hot, 125 MHz, 45%
        - 0.315%
        - 0.333%
      * - ``output_duty``, worst of 12 points
        - ss_cold, 200 MHz, 55%
        - 0.443%
        - 0.442%
      * - ``limiter_duty`` / ``output_duty``, worst at tt
        - tt, all four points
        - not taken
        - 0.163% / 0.367%
      * - ``duty_loop_overshoot``
        - ss_cold, 200 MHz
        - 9.35%
        - 9.05%
      * - ``doubles_corners``
        - ss_cold, 125 MHz, 200 mV
        - 2
        - 2
      * - ``supply_current``
        - tt
        - 15.219 mA
        - 15.170 mA
      * - Jitter estimate, nbias term / added jitter
        - tt
        - 514 / 1457 fs
        - 95 / 1376 fs

   The settle, func and jitter figures after the change come from
   ``signoff sim`` on commit f95619e, and the step and supply figures from
   commit 311fcae (see nbias moved by the restart, below). Of the 95 fs left
   at nbias, the filter resistor's own thermal noise makes 78 fs and the
   diode 38 fs, so a larger resistor or more capacitance on nbias would
   lower it further, at the cost of area or start-up time. The CML output's
   added jitter at tt falls from 1239 to 1139 fs.

Timer kept through a short disable
   The timer's capacitor first emptied only back through its 0.27 Mohm
   resistor, so after en had been low for less than about 0.3 us the timer
   still read started when en rose. The bypass then stayed open, or opened
   early, while nbias had been clamped to 0 V, and nbias came back only
   through the 8 Mohm filter, so the tails stayed starved for tens of us. An
   nfet on preset now empties the capacitor in a few ns, well before the
   clamp reaches nbias. The enable_drop rows cover it.

Slow bypass at ss_cold
   With nbias at 0.88 V under a 1.62 V supply, a transmission gate of w = 4
   lvt devices still had a few kohm, and nbias came within 1 mV of the diode
   0.16 us after enable, against 0.06 us without the filter (hand run on a
   copy of commit f95619e). Both devices are now wider (nfet w = 8, pfet
   w = 16), which gives 0.10 us.

Hand-over kick
   Opening the gate leaves its channel and overlap charge on nbias, and the
   filter then holds that error for its 40 us. A w = 10 nfet beside a w = 4
   pfet, switched by plain inverters, kicked nbias by -1.3 mV at ss_cold
   (hand run on a copy of commit f95619e). The two gates now ramp through
   0.1 Mohm and 0.2 pF, so most of the channel charge drains into the diode,
   and the pfet has twice the nfet's width, so the two overlap charges
   largely cancel. The table above gives what is left. The cancellation
   cannot be exact at every corner, because each gate's swing after its
   device turns off follows nbias and the thresholds.

nbias moved by the restart
   The restarted benches first left nbias to the operating point, which puts
   it exactly on the diode, 0.8 mV above where the settled doubler holds
   it, and the restart then kicked it up by another 0.4 mV that the filter
   kept. ``supply_current`` read 15.261 mA at tt against 15.219 mA before,
   and nbias sat 0.37 mV above the diode in its window (``signoff sim`` of
   the supply bench on commit f95619e, nbias saved). ``duty_loop_overshoot``
   read 8.92% at ss_cold and 200 MHz on the same commit. The restart now holds nbias at its
   mean over the last 40 ns of settling rather than at its last point,
   since nbias carries a few mV of ripple from the tail drains. The supply
   bench then read 15.170 mA, with nbias held 0.82 mV below the diode, and
   ``duty_loop_overshoot`` 9.05% (``signoff sim`` on commit 311fcae).

Delay loop ota in triode at ss_cold
   The delay loop's sense and reference first sat at vdd / 2, which is
   0.81 V at ss_cold. There the ota's tail had 132 mV across it against a
   saturation voltage of 143 mV and carried 13.6 uA. Both inputs now sit at
   5/8 of vdd, near the duty loop's 0.7 (vdd - 0.25 V). The sense node takes
   the output through two 14 kohm units in parallel, vdd through one and a
   half units and vss through two units in series, so its gain from the
   output average stays 1/2 and its source resistance stays 3.5 kohm. The
   reference divides vdd by one and a half units over two and a half. With
   the output average at vdd / 2, an operating point of the loop alone at
   ss_cold gives the tail 292 mV against 143 mV and 15.8 uA, and the tail
   gains about 1 uA at tt and 0.7 uA at ff_hot. Note that out_cmos now sinks
   more current from the sense network in its low state than it sources
   into it in its high state (about 180 against 110 uA at ff_hot, where it
   was 140 uA both ways), so the driver's two on-resistances no longer
   cancel in the sensed average. The output duty figures under Delay loop
   overshoot of 11% at ff_hot and 200 MHz include that.

Whole doubler
-------------

Limiter duty held at 48.9% instead of 50%
   The duty loop first sensed the limiter's own outputs. Their two levels
   shift with the trim (the differential plateaus were +0.633 and -0.605 V at
   tt and 200 MHz), so equal averages meant a crossing duty of 49.1%. The
   loop now senses the first chain cell, whose levels stay symmetric, and the
   limiter settles within 0.2% of 50%.

Output duty held at 51.5%
   The CMOS output driver (pfet w=4, nfet w=2) sagged 37 mV below vdd under
   the delay loop's 7 kohm sense resistor, and its rising edge took 81 ps
   against 48 ps falling. The sensed average then sat below the crossing duty.
   The driver is now pfet w=16 and nfet w=6, and the output settles at 50.4%.

Trim range short at ss and -40 C
   The ota's balanced output, and with it ref1, sits at 0.63 V at ss_cold,
   so the trim pair's tails went into triode when ctl1 fell below ref1. The
   limiter held 53.4% duty with a 55% input. The limiter bench had hidden
   this, because it set ref1 to vdd - 0.8 V; it now takes ref1 from the duty
   loop's own replica. Matched PMOS followers now lift ctl1 and ref1 before
   the trim pair, and the trim pair's degeneration and tails were made
   stronger (0.7 kohm, 2 x 0.4 mA) to keep the edge range above 5% at ff and
   100 C, 125 MHz.

Duty loop overshoot of 26 to 41%
   The loop was designed for a limiter gain of 25% of duty per volt, and the
   limiter gives up to 70% per volt at 200 MHz. The integrator is now 9 pF
   instead of 2.7 pF, and the first sensing pole moved from 7 to 15 MHz.
   Overshoot fell to 6.4% at ss_cold and 200 MHz.

Delay loop overshoot of 10.3% at 200 MHz
   The integrator is now 20 pF instead of 16 pF, and the overshoot at tt and
   200 MHz is 5%.

Lost output cycles counted at the window edge
   The cycle count first ran only inside the window, so a window that opened
   on a rising edge lost that cycle and read 1.95 cycles per input cycle.
   The count now follows the state from the start of the trace and takes the
   cycles that complete inside the window.

XOR skew of 130 to 150 ps
   B reaches the lower pair through the followers, their bypass MIMs and a
   w=260 pair, which loads the delayed interpolator far more than the upper
   quad loads the direct one. The XOR's own duty was 56.5% at tt and 200 MHz
   with ideal quadrature inputs, so the delay loop had to lock near 2d and ran
   out of range at ss and 100 C. A 0.6 pF MIM on each side of A now matches
   the loads, and the XOR's duty is 49.6 to 52.4% over the three corners.

f_in spur of 22 dBc on one mismatch sample
   The duty loop compares the averages of the two outputs of the first chain
   cell, and an average depends on that side's swing as well as on the duty.
   Its res_high_po loads (w=2, l=1.85) mismatch by about 2% at one sigma,
   which moves the held duty by a quarter of the swing mismatch. On sample 3
   the 14.5 mV difference in low levels held the cell at 49.2%, and the
   f_in spur fell to 22 dBc at every corner. The chain cell's loads are now
   w=10, l=14.1 for the same resistance, which leaves the delay within 2 ps,
   and the worst of eight samples at tt and 200 MHz is 30 dBc.

Plain ngspice runs disagree with the sign-off runs
   A deck that signoff had written gave 22 dBc under signoff and 44 dBc when
   run again by hand. signoff runs ngspice in its hs/a compatibility mode,
   which a bare ngspice run lacks, so a hand run needs `set ngbehavior=hsa`
   in a .spiceinit. Every figure in this project's documents comes from
   signoff runs.

Delay loop slow from the top of ctl2 at ss and 100 C
   Started with ctl2 at 0.66 vdd at ss, 1.62 V, 100 C and 200 MHz, the delay
   is about 5.8d (3.2 ns), beyond half the input period, and the output duty
   was still 8.3 points from 50% at 1 us (``make startup`` on commit 60e9a96).
   ctl2 has to slew about 0.45 V on a 20 pF integrator from an ota of under
   20 uA. The other three start-up cases settle within 0.4%, and the normal
   start from the tap 3 preset is covered by ``output_duty``. This case is
   still open.

Delay loop overshoot of 16% at tt and 200 MHz
   After the chain cell's loads were widened, the CI run of commit 60e9a96
   read 16.0% at tt and 200 MHz (6.3% at ff_hot, 5.2% at ss_cold). The trace
   showed no ringing. ctl2 was still rising by about 2 mV in 100 ns when the
   bench stepped the period at 0.8 us, rose by 22 mV after the step, and then
   fell back by 3 mV over 500 ns, which the measurement read as overshoot on
   a 19 mV change. The step benches now restart from the settled loops and
   step once both have settled (see the README). That first attempt alone
   still read 20.9% at tt (``signoff sim`` of the restarted bench on commit
   fce46a2), because the slow tail had a cause of its own, described next.

Slow tail on ctl2 from the threshold filters
   The shared threshold ladder first fed each threshold through 100 kohm
   into 2 pF, a 0.2 us filter. The steering pairs couple every move of ctl2
   into the thresholds through their gate capacitance, and the filter gave
   that kick back over about 0.5 us, so ctl2 overshot by 3 mV and crept back
   after each period step. With a 1 kohm filter the same bench read 5.9%.
   The ladder now runs at 60 uA, so each threshold sees about 7 kohm, and
   holds each threshold on 4 pF with no series resistor. Its kT/C is 32 uV,
   about 0.1 ps at B, and the kick dies in about 30 ns. ``delay_step`` at tt
   and 200 MHz then read 5.4% (commit f0186bf).

Delay loop overshoot of 11% at ff_hot and 200 MHz
   On the extracted core, ``delay_step`` read 11.1% at ff_hot and 200 MHz,
   with ctl2 still falling by 0.3 mV in 50 ns when the bench stepped: the
   restart kicks ctl2 by about 5 mV from the core's inner nodes, which the
   restart leaves to the operating point, and 0.4 us of lead-in did not let
   that kick die there. The bench now leads in for 0.8 us, which brought the
   drift before the step from 3.7% to 0.8% of the step's change, but the
   overshoot stayed at 11.2%, so it is the loop's own. tt reads 7.4% and
   ss_cold 1.3% (``signoff sim`` of the delay_step bench on commit 8fba418
   with the longer lead-in). Three attempts are recorded for this row: the
   integrator from 16 to 20 pF (above), the step taken after both loops have
   settled (the README's restart), and the threshold filters taken out
   (below). A larger integrator would slow the start from enable, which the
   ``output_duty`` row holds at 1 us.

   The fourth attempt found the cause in the plant. At ff_hot and 200 MHz
   ctl2 locks next to th1, and pair 2 of the ladder passes on only a few
   percent of what pair 1 hands it. The leg for tap 4 then carries well
   under 1 uA through the pass2 mirror, fold2, the source of pair 3 and the
   stay3 mirror into bump4. A hand run of the ladder and the delayed
   interpolator alone at ff_hot put bump4 at 0.57 V against 0.81 and 0.84 V
   on bumps 2 and 3, and tap 4's tail at 51 uA against 534 and 614 uA.
   After a 5 mV step of ctl2, each of those five nodes added 12 to 36 ns to
   the response at bump4, 109 ns to 63% in all, and the extraction adds 35
   to 75 fF of wiring to each. With that wiring added, the weighted tap
   moved by 58% of its final change within 20 ns, 83% within 100 ns and
   98% within 200 ns. Tap 4 carries that much of the slope because it sits
   2d from tap 2. The loop drives ctl2 past lock while the
   leg catches up and then creeps back, so the response shows one overshoot
   and no ringing: at the end of the ff_hot run at 200 MHz, ctl2 still fell
   at 5.9% of the step's change per us.

   The loop now has a stabilising zero, whose proportional path sets ctl2 on
   the fast part of the plant's answer before the late part arrives. The
   integrator is 15 pF behind a 3.3 kohm res_high_po, and 5 pF from ctl2 to
   vss holds the ripple, which keeps 20 pF at low frequencies and puts the
   zero near 3.2 MHz. Trials on the way, each a ``signoff sim`` run on the
   extracted core with the sense network of the previous heading:

   * 2.5 kohm in front of the whole 20 pF, with 5 pF on ctl2, read 0.07% at
     ff_hot and 200 MHz and 0.27% output duty error at ss_cold, 55% and
     200 MHz, but left 3.1 mV of ripple (peak to peak) on ctl2 against
     0.9 mV before. Each ripple figure is the peak to peak of the step
     bench's ctl2 over 20 input cycles, with its trend taken out.
   * 10 pF on ctl2 instead of 5 pF, with the same 2.5 kohm and 20 pF, held
     the overshoot at 0.07% and the ripple at 1.75 mV, but the output duty
     error at ff_hot and 125 MHz reached 1.00% (45% input) and 1.02% (55%)
     at 1 us. The enable bench showed why: ctl2 has to climb from the tap 3
     preset at 0.88 V to 1.09 V there, the ota slewed 30 pF at about
     0.5 V/us, and ctl2 was still 13 mV short at 1 us. The integrator and
     the ripple capacitor now add up to the old 20 pF.
   * With the loop as it now stands, a first sensing capacitor of 2.4 pF
     instead of 0.8 pF cut the ripple
     only from 4.6 to 3.3 mV at ff_hot and 125 MHz, because most of the
     ripple on ctl2 does not come through the sensing filter. It was not
     kept.

   These trials ran on working copies of commit e6f73d6. Two cures at the
   source were tried in hand runs of the same ladder, and neither was kept.
   Mirrors of half the width (pfet w = 16, nfet w = 8, l = 2) brought 99%
   of the response in at 133 ns instead of 181 ns without the wiring, at
   the cost of 1.4 times the flicker noise of each mirror in the split.
   Twice the steering current (50 uA, with bump diodes twice as wide on
   half the resistance) brought it in at 115 ns instead of 217 ns with the
   wiring, but at ss_cold with ctl2 at 0.3 vdd it leaves steer1 at 89 mV,
   puts the first steering tail into triode (89 mV against a saturation
   voltage of 139 mV) and drops tap 2's tail from 811 to 717 uA, at the end
   of the range where ``delay_low_end`` keeps 1 deg of margin. Either needs
   the delay bench's rows again at every corner.

   The figures below come from ``signoff sim`` on the extracted core. The
   runs before the change are on the circuit of commit 615a333, and
   ``final_slope_pct_per_us`` of those runs was read by the measurement of
   commit e6f73d6 from the same waveforms. The runs after the change are on
   commit e2c477c. ``final_slope_pct_per_us`` is ctl2's slope over the last
   100 ns in percent of the step's change per us, positive while ctl2 still
   moves toward its final value.

   .. list-table::
      :header-rows: 1
      :widths: 16 12 14 14 14 14

      * - Corner
        - f_in (MHz)
        - Overshoot before (%)
        - Final slope before (%/us)
        - Overshoot after (%)
        - Final slope after (%/us)
      * - tt
        - 125
        - 2.80
        - -7.5
        - 0.12
        - -2.1
      * - tt
        - 200
        - 7.35
        - -15.4
        - 4.15
        - -6.5
      * - ss_cold
        - 125
        - 1.30
        - -5.5
        - 0.07
        - 1.7
      * - ss_cold
        - 200
        - 0.06
        - -0.5
        - 0.07
        - 1.6
      * - ff_hot
        - 125
        - 0.19
        - 5.0
        - 0.24
        - 4.8
      * - ff_hot
        - 200
        - 11.22
        - -5.9
        - 1.13
        - -1.9

   On commit e2c477c the output duty error 1 us after enable (``settle``)
   reads 0.06 to 0.08% at tt, 0.08 to 0.20% at ss_cold and 0.03 to 0.42%
   at ff_hot, worst at ff_hot, 125 MHz and 55% input, where the loop is
   slowest. The release run of commit ba3fcad read 0.44% at worst, at
   ss_cold, 200 MHz and 55% input, which now reads 0.20%. The ripple on
   ctl2 in the step runs after the change is 2.0 to 4.8 mV peak to peak,
   against 0.6 to 1.5 mV before, largest at 125 MHz. On the same commit the
   4 f_in spur (``spur`` with no mismatch sample, at both band ends and both
   temperature ends) reads 34.6 dBc at worst at ss_cold (100 C and
   200 MHz), 0.6 dB below the release run's figure there, 42.1 dBc at worst
   at ff_hot (100 C and 125 MHz) and 46.4 dBc at worst at tt (-40 C and
   200 MHz). ``duty_loop_overshoot`` at ss_cold reads 9.35% at 200 MHz, as
   in the release run, and 0.44% at 125 MHz. ``fin_spur_40`` at tt reads
   40.25 dBc at 200 MHz and 41.46 dBc at 125 MHz, and the supply current at
   tt reads 15.19 mA. The row is met at every corner and both band ends.

   The zero's resistor and the ota's noise now reach ctl2 through 3.3 kohm
   above the zero's frequency. The jitter bench at tt on commit e2c477c
   reads 98 fs for ctl2, 180 fs for the delayed interpolator's weight
   devices and 1464 fs in all, with the delay loop at 1.11 MHz and
   90 degrees of phase margin. The same bench read 70 fs, 214 fs, 1457 fs,
   1.00 MHz and 80 degrees on commit 7a9d8d1 (see Jitter estimate).

Jitter bench ran .noise on a disabled doubler
   The harness's enable source was a PWL that starts at 0 V, and .noise takes
   its operating point at that value, so every tail was off and the estimate
   read 456 fs at tt. The enable source now has a DC value of its own, which
   the jitter bench sets high. The estimate is now 2.27 ps at tt and 10.5 ps
   at ss_cold. Each chain cell adds about 0.4 ps and the limiter 2 ps at tt,
   against a plan that kept 280 fs for the whole chain and interpolator. The
   limiter and delayed-interpolator terms also hold the loops' ota and sense
   noise, and at the balanced point both loops run at far more than their
   working gain, so that part is overstated. This row is still open.

Jitter estimate at the wrong operating points
   The bench closed both loops at DC for its single operating point. There
   the delay loop rails ctl2 and hands the whole tail to tap 6, and the
   settled trim offsets the limiter so that every later stage sits
   saturated. With every stage balanced at once, the delayed interpolator
   also hid the weight noise that matters at B's real crossing, chain cells
   were counted by tap weight, and the loops' ota and sense noise went into
   the stages at a loop gain far above the working one. The estimate now
   opens both loops, biases each stage at its own crossing and adds the
   loops through their working transfer, as described under Jitter estimate
   below.

Pair offsets of 3.8 mV
   The signal pairs from d1 to the XOR were w = 20, l = 0.15. The kit's
   mismatch model gives such a pair 3.8 mV of offset (sigma), and each mV
   moves an edge by about 1.3 ps at the chain's 0.75 V/ns, so eight samples
   at tt and 200 MHz spread from 30.1 to 53.8 dBc. The chain and interpolator
   pairs are now w = 60, l = 0.45, about 1.0 mV, and the chain cell's MOS load
   is shorter (w = 20, l = 1) to hold d near 450 ps. The XOR's lvt devices,
   which the kit gives 1.6 times the nfet_01v8 mismatch, are now 60 to
   80 um2 each. The same eight samples then read 29.3 to 42.7 dBc at tt,
   with sample 6 worst (``signoff sim`` of the spur bench on commit 62abc7a).

Mismatch outside the pairs
   A probe of the eight samples, which saved the limiter, the taps, A, B and
   the XOR output, showed three more sources of alternation as large as a
   pair's. The interpolator's 330 ohm loads (w = 4, 11 um2) mismatched by
   0.9% (sigma), which offsets A and B by 3 mV. The XOR followers' 25 uA
   sources (w = 2, l = 0.5) mismatched by 6%, which moves a weak-inversion
   follower by 2 mV. The duty loop's sense dividers added 0.78 mV (sigma) at
   the ota. The loads are now 130 um2, the sources w = 8, l = 2, and the
   dividers four times their area. On sample 6 the sensed error is still
   1.6 mV of ota offset plus 1.7 mV of divider ratio, which holds the first
   chain cell 0.44% from 50%, and d2 and d3 add 0.2% each. The 3 sigma f_in
   spur over 30 samples is in the mismatch record.

Each pair's share of the alternation
   A pair's offset moves the crossings at its input, the rising edge one way
   and the falling edge the other, so it changes its path's duty by
   2 sigma / (slope T). A's or B's duty error d gives the same f_in spur as
   a pulse alternation of d, and errors of A and B add in quadrature (an
   ideal XOR of two square waves, computed numerically). The duty loop holds
   d1's output at 50%, so the limiter's pairs drop out and d1's offset moves
   the limiter's duty, and with it A, by its whole amount. A chain cell
   reaches B with its chain weight, an interpolator pair with its tap's
   share of current, and each pair of the XOR's upper quad moves one of A's
   edges. Offsets are the kit's nfet_01v8 and nfet_01v8_lvt threshold
   mismatch (3.356 and 5.456 mV um over the root of the area, with the
   kit's size factors, times the root of 2 for a pair). Slopes are the
   differential slopes at each pair's input from the jitter bench's settled
   transient at tt and 200 MHz on the extracted core (commit 7a9d8d1), and
   the tap shares are that run's (56%, 43% and 1.6% on taps 2 to 4).

   .. list-table::
      :header-rows: 1
      :widths: 38 10 12 12 12 16

      * - Pair
        - Offset sigma (mV)
        - Slope at its input (V/ns)
        - Sensitivity (ps/mV)
        - Weight
        - Alternation sigma (% of T)
      * - d1 (held by the duty loop, moves A)
        - 1.00
        - 0.655
        - 1.53
        - 1
        - 0.061
      * - d2
        - 1.00
        - 0.764
        - 1.31
        - 1
        - 0.053
      * - d3
        - 1.00
        - 0.752
        - 1.33
        - 0.44
        - 0.024
      * - d4 to d6
        - 1.00
        - 0.76 to 0.82
        - 1.22 to 1.32
        - 0.016 and less
        - 0.001
      * - Direct interpolator, taps 2, 3 and 4
        - 1.00
        - 0.655
        - 1.53
        - 0.56, 0.43, 0.016
        - 0.034, 0.026, 0.001
      * - Delayed interpolator, taps 2, 3 and 4
        - 1.00
        - 0.752, 0.759, 0.800
        - 1.33, 1.32, 1.25
        - 0.56, 0.43, 0.016
        - 0.030, 0.023, 0.001
      * - XOR upper quad, each of its two pairs (one A edge each)
        - 1.00
        - 0.861
        - 1.16
        - 1
        - 0.023 each
      * - XOR lower pair (B through the 0.8 of its coupling)
        - 0.77
        - 0.513
        - 1.95
        - 1
        - 0.060
      * - Duty loop ota input pair (moves A and B)
        - 0.24
        - not a crossing
        - 0.133% of duty per mV
        - 1.41
        - 0.046
      * - Sum of the pairs (root of the sum of squares)
        - all
        - all
        - all
        - all
        - 0.131

   The ota's row takes its duty per mV from sample 6 of the earlier probe
   (3.3 mV of sensed error held d1 0.44% from 50%). The 30 samples of the
   mismatch record at tt give 0.260% of T (schematic, commit 7a9d8d1), so
   the pairs make about a quarter of the variance. The rest lies outside
   the pairs, where the probe described above found it: the interpolator's
   and the chain cell's loads, the XOR followers' current sources, the duty
   loop's sense dividers and the ota's pfet mirror. This table is an
   analysis from the kit's mismatch parameters and one settled transient,
   not a run of each offset.

Limiter second stage not switching at ss and -40 C
   At 200 MHz the first stage reaches only 0.23 V a side at ss_cold, which
   the w = 20, l = 0.15 second stage did not switch fully, so the limiter's
   output was near-sinusoidal and its two levels shifted with the trim.
   The second stage is now w = 60. ``limiter_duty`` at ff_hot, 125 MHz and
   45% input then read 0.37% (was 0.64%).

Sensing the duty at the limiter
   Sensing the limiter's own outputs was tried again with the fully switched
   second stage, so that A and B would carry the same duty. It held 0.02% at
   ss_cold, 200 MHz and 55%, but 0.84% at ff_hot, 125 MHz and 45%, where
   the trim shifts the limiter's levels, and did not shorten the delay
   loop's tail. The loop senses the first chain cell again.

Trim range compressed by the faster followers
   The ctl1 and ref1 followers were raised to 100 uA for lower noise. At
   w = 20, l = 1 they ran in strong inversion, so their source-gate drop
   followed the resistor current as ctl1 moved and the trim reached
   ``edge_range`` 4.1% at ff_hot, 100 C and 125 MHz. In weak inversion
   (w = 100, l = 0.5) they read 6.4%, but at ss_cold, -40 C and 200 MHz a
   full trim then pushed stage 1 past its 0.23 V swing and the edges
   vanished. The trim tails are now 2 x 0.35 mA on 0.9 kohm, which keeps the
   offset below the swing there and gives 5.5% at ff_hot, 100 C and
   125 MHz (limiter bench on commit 62abc7a).

XOR B path 110 ps slower than A
   With A and B in exact quadrature, the XOR's output pulse ran about 110 ps
   longer than the A to B spacing. A lower-pair switch has to recharge
   crossp and crossn through a quad pair whose current falls to zero. The
   lower pair is now w = 150 and 0.15 mA bleeds keep both quad pairs on,
   which cut the excess to about 75 ps. The 0.6 pF capacitors that slowed A
   to match are gone, so A's edges stay sharp. The loop takes up the
   remaining skew, and ``f4_spur`` is met at ss_cold, 100 C, 200 MHz and
   ff_hot, -40 C, 125 MHz on the extracted core.

XOR swing 0.215 V at ff and 100 C
   At 167 ohm the XOR swung 0.215 V at ff_hot, since the low resistors and
   the hot quad's softer switching both cut it. The loads are now 225 ohm:
   0.25 V at ff_hot, 0.33 V at tt and 0.38 V at ss_cold (xor bench).

Extracted core four times slower
   The first extraction of the resized core held 582 devices and 1533
   capacitors against about 165 devices in the schematic, and the doubling
   bench at tt took 227 s against 57 s. Most devices were fingers of the
   interpolator's 64 um pfet mirrors and 100 um steering pairs. The steering
   current is now 25 uA with mirrors of half the width, which leaves 474
   devices, and every bench runs on KLU, which took the same run from 220 s
   to 151 s.

Latch-up distance in the XOR row
   Magic flagged LU.2 when the XOR followers' sources were drawn 16 um wide
   and 4 um long. They are now w = 8, l = 2, which still holds their
   mismatch near 1%.

CI over its two hours on the extracted core
   The CI run of commit c826b34 was stopped at its 7200 s limit inside
   ``signoff run signoff/damsel.toml``. Magic extracts every finger of a
   drawn transistor as a device of its own, so the core simulated as 416
   transistors against 190 in its schematic, with 1509 capacitors. A 45 ns
   piece of the settle bench's deck at tt (written by ``signoff sim``, run by
   hand in ngspice with ``rusage``) took 8.6 s of transient analysis on that
   netlist against 2.2 s with the schematic core, at the same 1022 time
   points; the capacitors alone took 1.7 s of it. A longer settling step was
   not an option, since it moves where the loops settle (see the README).
   ``layout/fingers.py`` now joins the fingers that share all four nets,
   width and length into one instance with m and the kit's mult parameter
   equal to their count, so ngspice evaluates each drawn transistor once
   while each finger keeps its own width bin and the group keeps the
   mismatch of all its fingers, and it drops the 577 capacitors under 0.1 fF,
   which held 27 of 5804 fF. The same piece then took 4.1 s, and the whole
   settle run at tt and 200 MHz 98 s. ``delay_low_end`` at ss_cold, 100 C
   and 200 MHz read 89.02 deg on the joined netlist against 89.0 deg before
   (``signoff sim`` of the delay bench on commit 8fba418). CI on a clean clone
   of commit 9ae5394 then took 4616 s, 4215 s of it in
   ``signoff run signoff/damsel.toml``. Its run folders, looked at every ten
   minutes, appeared bench by bench (func, spur, jitter beside settle, the
   step benches, then the block benches), so the jitter bench's 13 minutes
   seem to have overlapped only the settle runs.

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter bench estimates the added jitter from .noise at each
stage's edge crossing. You run it with ``signoff sim signoff/damsel.toml jitter
--corner tt``. On the extracted core it took 13 minutes of wall time at tt
(commit 7a9d8d1, beside other runs), with two ngspice processes at once for
part of that.

Settled state
   The bench runs the doubler from enable with both loops closed for 1 us
   plus 16 cycles of a 400 mV sine at 200 MHz. Over the last 16 cycles it
   takes the mean of ctl1, ctl2, nbias, ref1 and the four thresholds, the
   slope at every stage output's crossing, the level of each tap at B's rising
   crossings, and the level of each XOR input while the other one crosses.

Each stage at its own crossing
   Both loops are then open. ctl1, ctl2 and nbias are held at their settled
   means by ideal sources, and ref1 and the thresholds through a noiseless
   1 milliohm resistor. For each stage an ideal DC current, which adds neither
   noise nor load, is injected at the stage's input. A CML stage with
   resistive loads is held with its input at the level that the input has
   when the output crosses in the settled transient, with the sign of a
   rising output. By then the input has mostly switched (stage 1's gate at
   about 0.31 V of its 0.37 V, d1's input at about 0.26 V of 0.61 V at tt),
   so the pair's noise counts less than at balance and the tail's noise,
   common mode at balance, reaches the output. The XOR's moving input is held
   likewise, at its level when the output crosses after its edge. The
   converter and the CMOS gates have high-impedance outputs that a DC
   operating point with a switched input would rail, so each of them is held
   at its DC balance instead, with its output at vdd / 2. The driver and the
   load stay real. The delayed
   interpolator has every tap held at its level at B's crossing, and the tap
   with current that is nearest mid-swing is then trimmed until B is zero,
   because B settles ahead of the transient's crossing once its taps are
   held. The XOR is biased twice, with A crossing while B is held and the
   other way round. The output buffer's CMOS path is split into the
   converter, both inverters, the NAND and the driver, each at its own
   switching point, since no one operating point holds all five at their
   thresholds.

   Each run counts only its own stage's devices and divides their noise by
   the slope at the same node. A shared block counts only where it loads the
   run's output (the duty loop's sense dividers at d1, the delay loop's sense
   resistor at out_cmos). ref1 and the thresholds are let go only in the run
   of the stage that they feed (the limiter and the delayed interpolator).
   Noise that enters upstream therefore never reaches a later run through
   the DC gain of the stages in between. The core's parts are taken from the
   schematic netlists under spice/. Once the core is extracted, the bench
   still splits it on the schematic and scales each part by the ratio of the
   whole core's noise in the extracted netlist to that in the schematic, and
   it prints that ratio for every core run. The extraction names the output
   buffer's inner nets flat (``xoutbuf_convert`` for ``xoutbuf.convert``),
   so the whole-core runs name them that way, and a net that the extraction
   lacks fails the bench rather than dropping its run.

The limiter's two stages
   The limiter counts as two stages, each at its own output. Stage 1 is
   slowed by its 2.2 pF load capacitors, which the trim needs, so it stays
   linear through its crossing, while stage 2 switches fully on it. Taken
   at the limiter's output, stage 1's noise reaches the output through
   stage 2's small-signal gain at its balanced point, but the edge there is
   only as steep as stage 2's switching allows, so the estimate divided
   stage 1's noise by a slope that stage 2 had cut short: the limiter read
   1261 fs at tt on the extracted core (commit 8fba418). Stage 1's devices,
   Rgate, the input coupling, the bias divider, the trim pair and ref1 are
   now taken at stage 1's output over the slope there, with stage 1 at its
   crossing by a current at the gate, and stage 2's pair, tail and loads at
   the limiter's output over the slope there, with stage 2 at its crossing
   by a current at stage 1's output. ``make jitter-check`` puts seeded noise
   into stage 1's output and compares the crossings at both outputs with
   the prediction that each way of counting gives (see Transient check).

   Stage 1 has switched by the time its loaded output crosses, so noise at
   its input does not reach the edge through the pair's gain at balance,
   which overstated Rgate's term about threefold. The input network (Rgate,
   the coupling capacitor and the bias divider on mid) is counted as a slow
   node instead. Its noise is taken at the gate against mid, and the edges'
   move per volt of that offset is measured in the held transient, by a
   1 uA current into the gate and out of mid for 200 ns, compared with a
   window just before that step. That sensitivity read 5.0 ps per mV RMS
   over the output edges at tt, with the edges of one direction moving
   unequally. Stage 1's run counts its pair, tails, loads, trim pair and ref1.

Chain and interpolator
   The bench measures each tap's share of the interpolator's current from B
   with every tap switched. Jitter adds up along the chain, so each cell
   counts with the share of current on the taps at or after it. Every cell up
   to the first tap with current counts in full and the later ones by the
   share that is left.

Loops and slow nodes
   Each loop's filter transfer to ctl1 or ctl2 comes from an .ac run with the
   loop opened at its sense input, and its plant gain from a transient with
   both loops held, in which ctl1, ctl2 and nbias are moved in turn, and then
   the limiter's input offset. The same
   run gives every output edge's move per volt of each of these nodes. The
   limiter's noise and ref1's are weighted by the duty loop's sensitivity, and
   the thresholds' and the interpolator's weight devices' (every device that
   does not touch B) by the delay loop's. The noise at ctl1, ctl2 and nbias
   moves the edges directly, and each loop then answers what it senses of
   that move through its complementary sensitivity. What is left of each
   edge's move at each frequency weights that node's noise.

Band and total
   The band is 10 kHz to 20 GHz, flicker noise included. Half the output
   edges come through each path, so the figure is the RMS over all edges, the
   quadrature mean of the two paths plus the three slow-node terms. The bench
   takes the worse of the CMOS and the CML output. Every term is printed as
   ``jitter_<run>_fs``, with ``_<block>`` added for a shared block, and the
   slow-node terms as ``jitter_node_<node>_fs``. Progress lines name the three
   largest devices of each run.

Figures
   These come from ``signoff sim`` runs of the jitter bench at tt and ss_cold
   on the circuit of commit 38cf414, on the extracted core with the core's
   parts split on its schematic, with each stage held as the sections above
   describe. Taps 2, 3 and 4 carry 37%, 58% and 5% of the interpolator's
   current at tt and 73%, 27% and 0.2% at ss_cold, so d3 counts with a weight
   of 0.63 at tt and 0.28 at ss_cold. A path's figure is the quadrature sum
   of its stages, with the chain cells weighted. The figures of commit
   7a9d8d1, before the corrections and the circuit changes of this section's
   fourth attempt, stand beside them.

   .. list-table::
      :header-rows: 1
      :widths: 40 14 14 14

      * - Term
        - tt (fs)
        - ss_cold (fs)
        - tt, commit 7a9d8d1 (fs)
      * - Limiter stage 1, own devices, in the duty loop
        - 689
        - 777
        - 747 (with Rgate)
      * - ref1 (duty loop's replica) at stage 1, in the duty loop
        - 164
        - 130
        - 163
      * - Limiter input network (Rgate, coupling, bias divider) through the
          measured edge sensitivity
        - 192
        - 253
        - counted in stage 1
      * - Limiter stage 2, own devices, in the duty loop
        - 523
        - 518
        - 501
      * - Chain cells d1 to d6, each before its weight
        - 234 to 290
        - 250 to 312
        - 281 to 306
      * - Direct interpolator
        - 624
        - 683
        - 246
      * - Delayed interpolator, devices on B
        - 235
        - 407
        - 326
      * - Delayed interpolator, weight devices, in the delay loop
        - 500
        - 166
        - 214
      * - Thresholds at the delayed interpolator, in the delay loop
        - 82
        - 17
        - 31
      * - XOR, A crossing / B crossing
        - 168 / 257
        - 227 / 250
        - 231 / 380
      * - Output buffer, CML stage
        - 76
        - 66
        - 209
      * - Output buffer, converter / inverters / NAND / driver / copy
        - 84 / 44, 6 / 4 / 14 / 12
        - 79 / 35, 10 / 1 / 15 / 11
        - 742 / 173, 155 / 139 / 79 / none
      * - ctl1, ctl2, nbias and the gate offset through both loops
        - 423, 85, 143, 192
        - 428, 132, 119, 253
        - 287, 70, 514, none
      * - Direct and delayed path at out_cmos
        - 1096, 1161
        - 1189, 1156
        - 1257, 1401
      * - Added jitter, worst output
        - 1234
        - 1288
        - 1457

   The loops read 1.32 MHz at 69 degrees (duty) and 0.90 MHz at 90 degrees
   (delay) at tt, and 1.62 MHz at 63 degrees and 2.75 MHz at 87 degrees at
   ss_cold. Held at the real crossing, each CML stage's tail is now its
   largest device (stage 1's tail 491 fs and each chain cell's about
   220 fs at tt in the first run with the real crossings, on commit
   863903c), and the direct interpolator's term is mostly its steering
   source and bump mirrors (327, 169 and 168 fs), whose current noise its
   tails carry once its pairs have switched. The edges move by 4.2 ps per mV
   of gate offset (RMS over the output edges) at tt and 6.5 at ss_cold.

   The output buffer's single-ended stages are taken back to their inputs
   (see Each stage at its own crossing): the converter's DC gain at balance
   is 20 and its referred slope 30.9 V/ns against 1.9 V/ns at its output, and
   each inverter's gain is 9 to 12. The transient check finds that this
   undercounts current noise put into the converter's output by 4.4 times
   (see Transient check). Taken over the output's own slope, 16 times less
   steep than the referred one, the same noise would be overcounted by about
   3.7 times, so neither way holds for the converter's output node, which
   slews between its rails. With the buffer's
   single-ended terms scaled up by the check's 4.4, the total at tt would be
   about 1300 fs.

   The row has had four circuit attempts. The first, on the control paths
   (filtered ref1, 100 uA lift followers, the ladder at 60 uA, 25 uA
   steering, degenerated bump mirrors, pairs sized for a quarter of their
   thermal noise in flicker), read 2059 fs at tt on the schematic (commit
   f0186bf). The second quietened the output buffer's CMOS path (converter
   at 0.8 mA, larger inverters and NAND) and the limiter's input pair
   (w = 80, l = 0.7), and read 1723 fs at tt on the schematic (commit
   91b6ad1) and 1719 fs on the extracted core (commit 8fba418). Counting the
   limiter as two stages then gave 1457 fs. The third, tried on a copy of
   commit 7a9d8d1 and not kept, doubled Ccouple and halved Rgate (kT/C at
   the gate down by the square root of 2) and drew stage 2's pair at
   w = 120, l = 0.3 (four times the area, against flicker). It read 1452 fs
   at tt: Rgate's term fell from 358 to 329 fs and stage 2's pair from 343 to
   321 fs each, but the larger gates slowed stage 1's output and raised its
   pair's terms from 310 to 325 fs, and ``edge_range`` rose from 5.5% to 6.0%
   at ff_hot, 100 C and 125 MHz for the same reason. The fourth filtered the
   bias diode (nbias 514 to 143 fs), rebuilt the converter with the
   headroom that it lacked, and corrected the estimate as described above:
   1234 fs at tt and 1288 fs at ss_cold on commit 38cf414.

Scaling to 600 fs
   Each CML stage runs at a swing and delay that the specification fixes, so
   its capacitance must grow with its current, and its jitter falls only as
   1/sqrt(I). The table takes each block's share of the added jitter at tt
   on commit 38cf414 (a block in one path counts half its variance, a chain
   cell with its weight) against its current. The slow nodes (ctl1, ctl2,
   nbias and the gate offset) do not scale with the signal current and
   already make 493 fs of the 600 fs. Scaling every block below by the same
   factor then needs 10.9 times its current, 159 mA in all. Even with the
   slow nodes silent, the factor would be 3.5, 52 mA, against the 16 mA
   that the whole doubler may draw.

   .. list-table::
      :header-rows: 1
      :widths: 40 14 16 22

      * - Block
        - Current at tt (mA)
        - Share of added jitter (fs)
        - Current for 600 fs in all (mA)
      * - Limiter stage 1, with its trim pair
        - 1.4
        - 708
        - 15.3
      * - Limiter stage 2
        - 1.0
        - 523
        - 10.9
      * - Chain, d1 to d6
        - 6.0
        - 306
        - 65.5
      * - Direct interpolator
        - 1.0
        - 442
        - 10.9
      * - Delayed interpolator
        - 1.0
        - 395
        - 10.9
      * - XOR
        - 1.85
        - 217
        - 20.2
      * - Output buffer, CMOS path
        - 2.3
        - 96
        - 25.1
      * - Slow nodes (ctl1, ctl2, nbias, gate offset)
        - not scaled
        - 493
        - not scaled

Transient check
   ``make jitter-check`` tests the method against transients that carry
   seeded noise, since ``trrandom`` repeats under a fixed seed. Each source
   is a voltage-controlled current driven by Gaussian samples held for 50 ps.
   In .noise the same source is driven by a resistor whose thermal noise
   matches the samples at low frequency, and the prediction keeps the
   sinc squared shape of the held samples. The bench scales each source for
   a 3 ps prediction at its own stage, holds ctl1, ctl2 and nbias, and
   compares the crossings of each noisy run with those of a clean run over
   60 input cycles. It fails when any ratio leaves 0.6 to 1.6. On the
   extracted core the check first stopped at its settled run, which asked
   for the schematic's hierarchical core net names that the flat extraction
   does not have; where the core is extracted, the check now runs the core's
   schematic, on which the estimate splits the core. Seeded noise into
   stage 1's tail and into its gate (a current between gate and mid) checks
   the real crossings and the gate's edge sensitivity. The gate source is
   predicted through the open-loop sensitivity, since every transient of the
   check holds both loops open. The run at tt on the circuit of commit
   38cf414 (``signoff sim`` of the jitter_check bench, about 10 minutes of
   wall time) gave these figures, and with 120 crossings each RMS carries
   about 6.5% of statistical error.

   .. list-table::
      :header-rows: 1
      :widths: 34 22 12 12 10

      * - Source
        - Measured at
        - Expected (fs)
        - Measured (fs)
        - Ratio
      * - Current noise into the limiter's stage 1 output
        - stage 1 output
        - 3000
        - 2945
        - 0.98
      * - Current noise into the limiter's stage 1 output
        - limiter output
        - 3000
        - 2995
        - 1.00
      * - Current noise into the limiter's stage 1 output
        - every out_cmos edge
        - 3000
        - 3056
        - 1.02
      * - Current noise into stage 1's tail
        - stage 1 output
        - 3000
        - 2330
        - 0.78
      * - Current noise into stage 1's tail
        - every out_cmos edge
        - 3000
        - 2452
        - 0.82
      * - Current between stage 1's gate and mid
        - every out_cmos edge
        - 3000
        - 2934
        - 0.98
      * - Current noise into d3's output
        - t3
        - 3000
        - 2670
        - 0.89
      * - Current noise into d3's output
        - B, with d3's weight of 0.637
        - 1912
        - 1972
        - 1.03
      * - Current noise into d3's output
        - out_cmos edges from B
        - 1912
        - 2001
        - 1.05
      * - Current noise into tail 2 of the delayed interpolator
        - B
        - 3000
        - 2843
        - 0.95
      * - Current noise into tail 2 of the delayed interpolator
        - out_cmos edges from B
        - 3000
        - 2870
        - 0.96
      * - Current noise into the converter's output
        - every out_cmos edge
        - 3000
        - 13100
        - 4.37, a listed miss

   Every source that enters a CML stage agrees within 22%. The converter's
   source misses, so ``make jitter-check`` exits with an error: its stage is
   taken back to its input through its DC gain (see Figures), which holds for
   noise at its input but not for current into its slewing output. This miss
   stays in the check. The same source taken at the limiter's output, with
   stage 2 at its crossing, predicts 3730 fs, 1.24 times what the limiter's
   output measured, which is what counting the limiter as one stage
   overstated.

Behavioural model
-----------------

The model bench (``measure/model.py``) runs the whole netlist with ctl1 and
ctl2 held by the bench, so that every block carries the spur run's own
mismatch draws, and takes each block's edges from its own input and output
nets. The figures below come from ``signoff sim`` of the model bench at each
corner on two samples, on commit 168397a and the edits after it, on the
extracted core.

XOR toggles matched to the wrong output edge
   The CMOS output lags the XOR by about 600 ps, more than the XOR's low
   interval at some ctl2 points, so the first output edge after a toggle
   belonged to the toggle before. Each output's edges are now matched by
   direction, and of the two polarities the one with the shorter delays is
   kept.

Path delays off by 200 ps after a ctl2 step
   The first path table stepped ctl2 in one transient, 4 ns per point. A step
   of ctl2 kicks the steering thresholds through the pairs' gates, and the
   kick dies in about 0.1 us, so the delayed path read 1555 ps where a
   settled point read 1758 ps. Each point now starts from its own operating
   point.

Lock search thrown by a saturated ota
   Far from lock the ota's current saturates near 14 uA, and a secant through
   two saturated currents put ctl2 at -87 V. The search now aims at the duty
   where the ota's current was last known to be zero, using the duty's own
   slope, and takes the current's zero only where neither point saturates.

Duty target 0.12% high from the ota's recovery
   With the transient currents, the model's falling edges lay 5 to 6 ps late
   against the closed-loop run at tt. The ota's current was still recovering
   from the operating point after 0.15 us, by a few tenths of a uA, which is
   about 0.1% of duty at the duty loop's gain of 79 uA per unit of duty. The
   sense paths are linear averagers, so the bench now holds each point's
   sensed averages on t1p, t1n and out_cmos in an operating point and reads
   each ota's settled current there. The model's error at tt fell from 1.7
   and 14.6 dB to 0.5 and 1.0 dB.

CML spur 1 to 6 dB above its crossings
   In every spur run of the CI run of commit 9ae5394, the CML output's f_in
   spur taken from its waveform was 1 to 6 dB worse than the spur of a
   rectangular wave through its own crossings, while the CMOS output agreed
   within 2 dB. The CML pulses made by A's rising and falling edges differ in
   height, not only in timing. The model's output delays are now equivalent
   edges: the A-made and B-made edges are moved apart until a rectangular wave
   has the waveform's own ratio of f_in to 2 f_in content, which moved the CML
   edges by about 2 ps and the CMOS edges by under 1 ps at tt.

Model 3.3 dB from the transistors on one sample
   With the CML pair on a copy of the CMOS driver and the converter's shift
   still on current sources (commit cbe92b1), the model bench at tt read
   3.29 dB on sample 1 (model 45.55 dBc, transistors 42.26 dBc) and 1.53 dB
   on sample 2, so ``model_fin_spur`` missed (``signoff sim`` of the model
   bench, extracted core). On every sample of these runs the model's duty
   loop settled 4 to 5 mV of ctl1 below the transistors' (0.912 against
   0.916 V on sample 1), and the model bench on the delay loop's zero alone
   (commit e2c477c) showed the same (0.899 against 0.903 V). At
   spurs near 42 to 45 dBc a fraction of a ps of alternation moves the
   figure by several dB, so the row's margin is thin there. The cause of the
   offset was not found. After the converter's shift became a divider, the
   same bench read 0.94 and 1.51 dB (commit 38cf414), and the CI run of
   commit 345588c read the same.
