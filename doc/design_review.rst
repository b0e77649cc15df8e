Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
by reading and hand calculation only. Each finding below was worked as a
concrete failing case. The fix is now part of the architecture, and the last
column names the row, bench or run that covers it. A second review of the plan
added the cases numbered R2. A review of the first circuit, by reading its
netlists and by ``signoff sim`` runs of its own benches, added the cases
numbered R3. A review of the circuit with its drawn core, by a clean-clone
CI run, by reading the netlists, benches and measurement code, and by
``signoff sim`` runs on copies of the project, added the cases numbered R4.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - No.
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - serious
     - An interpolator that blends only taps 2 and 6 crosses on the slow tail
       of the first edge. Its slope at lock falls to 0.1 to 0.4 of a chain
       cell's, so mismatch, jitter and the delay loop's gain all get worse.
     - Five input pairs on taps 2 to 6, with steering thresholds on ctl2 so
       that only adjacent taps share the tail.
     - ``lock_slope`` (own row, at least 0.7) and ``interpolator_monotonic``
       from the delay bench at every corner; ``fin_spur``, ``added_jitter``,
       ``delay_loop_overshoot``, ``output_duty``
   * - DR-2
     - serious
     - With the followers' gates taken at vdd instead of vdd - Vsw/2, and with
       body effect, the XOR tail gets 0.05 to 0.1 V at ss_cold.
     - Budget at the crossing, followers and lower pair in isolated p-wells
       with body tied to source, about 0.3 V swing at B.
     - ``xor_tail_headroom``: least tail voltage over a whole cycle, every
       corner
   * - DR-3
     - serious
     - res_high_po's positive temperature coefficient puts the slowest cell at
       ss and 100 C and the fastest at ff and -40 C, outside the CI corners,
       where the old window failed.
     - Window 342 to 600 ps with 50 ps of skew margin at each end, d centred
       near 460 ps, MIM about 60% of the node capacitance.
     - ``delay_low_end``, ``delay_high_end``, ``edge_range`` and ``f4_spur``
       at -40 and 100 C of every corner
   * - DR-4
     - serious
     - From a tap-2 preset at ff_hot and 125 MHz the delay loop slews for 1.0
       to 1.7 us and misses ``output_duty`` at 1 us.
     - Five-input interpolator, loop poles placed from the highest
       unity-gain frequency, delay preset at tap 3.
     - ``output_duty`` at every corner; ``make startup`` starts the loop from
       each end of ctl2 at the slowest and fastest cells
   * - DR-5
     - minor
     - The duty loop's budget left out the level-shift divider mismatch and
       the ota's finite gain over corners.
     - Limiter swing at least 0.5 V, matched dividers, ota offset 1.5 mV,
       trim reference from a replica of the ota's balanced output.
     - ``limiter_duty`` at every corner; ``fin_spur`` with mismatch
   * - DR-6
     - minor
     - The limiter's 0.8 ns first-stage time constant falls to 0.62 ns at
       ff_hot, short of the edge range at 125 MHz.
     - Time constant at least 0.85 ns at ff and -40 C.
     - ``edge_range`` at both temperature ends of every corner
   * - DR-7
     - minor
     - A 5% period step up from 125 MHz can leave the lock range at ff_hot.
     - The period step goes toward the band centre.
     - ``delay_loop_overshoot``
   * - DR-8
     - minor
     - The jitter budget had no entry for the loops' own noise.
     - 150 fs allocated, and the jitter bench adds the noise at ctl1 and
       ctl2 through each loop's working transfer and the measured edge moves
       per volt.
     - ``added_jitter`` at tt and ss_cold
   * - DR-9
     - minor
     - The f_in spur budget used 2 delta for the duty term.
     - Budget with -20 log10(pi (1.41 delta + w)).
     - Tests of the spur measurement on pulse trains of known alternation in
       both signs and on a clock of known duty error through an XOR
   * - DR-10
     - minor
     - The 4 f_in budget assumed a 5 mV ota offset against a 2 mV target.
     - One ota target, 1.5 mV.
     - ``f4_spur``, ``output_duty``
   * - DR-11
     - minor
     - The delay window kept nothing for the XOR's A to B skew or the
       converter's duty distortion.
     - 50 ps kept at each end of the window.
     - ``delay_low_end``, ``delay_high_end``, ``f4_spur``
   * - DR-12
     - minor
     - The current budget left out the sense dividers, and a next-stage load
       on the measured supply would add 0.5 to 1 mA.
     - Dividers counted; every bench runs its next-stage loads from a supply
       of their own.
     - ``supply_current``
   * - DR-13
     - minor
     - About 107 closed-loop runs at an unmeasured 2 minutes each overrun the
       CI budget.
     - Separate step benches, one closed-loop run timed at ss_cold before the
       benches were fixed, faults on rows with few runs.
     - CPU time of each bench and CI wall time in the README
   * - R2-1
     - serious
     - The routing between the interpolators, the XOR and the output buffer
       lies outside every LVS and extraction if each drawn cell is checked
       alone. Swapped B wires would turn the XOR into an XNOR and make the
       delay loop's feedback positive, with every cell still passing.
     - The drawn core is one cell holding both interpolators, the XOR, the
       output buffer and their routing, checked by DRC, LVS and extraction
       as a whole, and its extracted netlist is used in the top-level rows.
     - ``signoff run signoff/core.toml`` (DRC, LVS, extraction and
       ``xor_tail_headroom`` on the core alone), every top-level row on the
       extracted core, and the planted layout fault that crosses the B pair
       at the XOR, which LVS catches
   * - R2-2
     - serious
     - The model carries the limiter offset, one delay curve and the loop
       gains, but no pulse-width alternation w, which sets the f_in spur once
       the duty loop has removed delta. A sample with w at 0.4% gives 35 dBc
       on transistors and 47 dBc in the model.
     - Block runs supply separate rising- and falling-edge delays for both
       paths and the duty loop's offset, with each block device carrying the
       mismatch values of the whole-circuit sample.
     - The model bench (``model_fin_spur``): the whole netlist with ctl1 and
       ctl2 held gives both paths' rising- and falling-edge delays and each
       loop's target on the spur run's own sample; the model stayed within
       1.38 dB of the transistors at tt in the release run of commit
       ba3fcad (extracted core), and ``tests/test_model.py`` holds a known
       alternation to its closed-form spur within 0.1 dB
   * - R3-1
     - serious
     - The jitter bench took .noise at an operating point with both loops
       closed at DC, where ctl2 rails and the trim saturates every stage after
       the limiter, and it hid the interpolator's weight noise by balancing
       every tap. It read 2.3 ps at tt and 10.5 ps at ss_cold.
     - Loops opened with ctl1 and ctl2 at their settled values, each stage at
       its own crossing, the delayed interpolator at the state of B's
       crossing, chain cells counted in full up to the active taps, loop noise
       through its working transfer, band stated, a stage that matches no
       device fails. The limiter counts as two stages, each at its own
       output, since stage 2's switching cuts short the slope at the
       limiter's output.
     - ``added_jitter`` at tt and ss_cold; ``make jitter-check`` against a
       transient with seeded noise on the limiter's stage 1, a chain cell,
       an interpolator tail and the converter
   * - R3-2
     - serious
     - Wideband noise reached the signal through control paths: ref1 and the
       ctl1 follower unfiltered into the trim pair, the interpolator's ladder
       taps, steering pairs and bump mirrors multiplied 80 times into the
       tails. Chain pairs were 80% flicker.
     - One shared threshold ladder filtered at 0.8 MHz, steering current 50 uA
       with 0.15 V of mirror degeneration, ref1 filtered at 0.8 MHz, ctl1 and
       ref1 followers at 100 uA in weak inversion, 4 pF coupling capacitor,
       signal pairs of 27 um2.
     - ``added_jitter``; ``duty_loop_overshoot`` and
       ``delay_loop_overshoot`` for the phase margin
   * - R3-3
     - serious
     - Eight samples at tt and 200 MHz spread from 30.1 to 53.8 dBc, about
       0.7% of T sigma of alternation, so 3 sigma sat near 23 dBc.
     - Signal pairs from d1 to the XOR sized for about 1 mV sigma, the
       interpolator's loads and the duty loop's dividers enlarged, the XOR
       followers' sources lengthened, sharper edges into the XOR.
     - ``fin_spur``; ``make mismatch`` (30 samples of another seed)
   * - R3-4
     - minor
     - The delay step bench stepped at 0.8 us while ctl2 still drifted, and
       read the drift as 16% overshoot.
     - The step benches restart from the settled loop voltages and step once
       the loops have settled; delay_step waits 0.8 us after the restart,
       until the restart's kick on ctl2 has died at ff_hot.
     - ``delay_loop_overshoot`` (still 11.2% at ff_hot and 200 MHz, open),
       ``duty_loop_overshoot``
   * - R3-5
     - minor
     - ``limiter_duty`` read 0.64% at ff_hot, 125 MHz, 45% input, because the
       limiter's second stage did not switch fully and d1 added its own
       distortion to the duty that the loop holds.
     - The limiter's second stage is three times wider, so both output levels
       stay flat at every corner.
     - ``limiter_duty``
   * - R3-6
     - minor
     - At ff_hot the XOR output swung 0.21 V and was nearly a sine at 400 MHz.
     - 225 ohm loads for 0.25 V at ff and 100 C, quad and lower pair resized,
       0.15 mA bleeds on the quad's sources, no load capacitor on A.
     - ``xor_tail_headroom``; ``added_jitter``; ``fin_spur``; ``f4_spur``
   * - R3-7
     - minor
     - CI took 39 to 43 minutes before extraction, and the extracted core
       slows every closed-loop run.
     - Closed-loop runs no longer than the loops need, restarts from the
       settled loop voltages, no row-less bench in ``signoff run``. The first
       CI run on the extracted core ran past its 7200 s limit, so the
       simulations now read the extraction with each transistor's fingers
       joined into one instance (``layout/fingers.py``), which halves the
       cost of each time step.
     - CI wall time in the README
   * - R3-8
     - minor
     - The delay rows ran on the schematic interpolators, so the extracted tap
       routes and the XOR's input loads never reached them.
     - The delay bench drives the core, which carries its layout, with A and
       B labelled in the top cell.
     - ``delay_low_end``, ``delay_high_end``, ``interpolator_monotonic``,
       ``lock_slope``
   * - R4-1
     - serious
     - ``delay_loop_overshoot`` read 11.2% at ff_hot and 200 MHz. The
       ladder's leg for tap 4 sits deep in subthreshold behind four mirror
       nodes, so 38 to 41% of the duty change after a ctl2 step arrives 200
       to 400 ns late, which a phase margin taken on a DC plant cannot see.
       A 5 kohm zero with 3 pF on ctl2 slowed the start at ss_cold.
     - A stabilising zero: the integrator is 15 pF behind 3.3 kohm of
       res_high_po, with 5 pF from ctl2 to vss, 20 pF in all, so the slew
       from the tap 3 preset is unchanged. The step bench prints ctl2's
       slope over the step's last 100 ns (``final_slope_pct_per_us``). The
       ladder's slow leg is still there; halving its mirrors or doubling
       the steering current was tried by hand only (see the design notes).
     - ``delay_loop_overshoot``, ``output_duty`` and ``output_duty_05`` at
       every corner and both band ends
   * - R4-2
     - serious
     - The output buffer's converter had 37 mV across its tail at ss_cold
       on the xor bench and carried 0.27 of its 0.8 mA. Its mirror load
       made the tail follow the lower of its two gates, so no level shift
       could cure it.
     - A current comparator: each side's current is mirrored to the output,
       one directly and one through a fold, so the tail follows the higher
       gate as the XOR's does. Its inputs are shifted by 12 kohm at 25 uA
       with MIM bypass, and the pair is lvt w = 60 in an isolated p-well.
     - The project's own ``converter_tail_headroom`` row on the xor bench
       (at least 0.2 V at every corner); the core bench prints
       ``converter_tail_v`` on the extracted core
   * - R4-3
     - serious
     - The delay loop's ota had both inputs at vdd / 2, where its tail was
       in triode at ss_cold (11 mV short, 13.6 uA).
     - Sense and reference at 5/8 vdd on one 14 kohm unit, with the sense
       gain from the output average kept at 1/2.
     - ``delay_loop_overshoot`` and ``f4_spur`` at ss_cold; the model bench
       prints each ota's measured current limit
   * - R4-4
     - serious
     - The bias diode's flicker reached every tail through nbias (514 fs at
       tt). A larger diode with 10 pF on nbias broke ``limiter_duty`` at
       1 us.
     - The diode stays the tails' unit, and an 8 Mohm res_high_po filters it
       into the tail gates (a pole near 4 kHz). A transmission gate shorts
       the filter while disabled and for 0.12 to 0.18 us after enable, timed
       by an RC from run; the restarted benches hold nbias at its settled
       mean.
     - ``added_jitter`` (the nbias term); ``limiter_duty`` and
       ``output_duty`` at 1 us at every corner
   * - R4-5
     - serious
     - The jitter estimate biased stage 1 at balance, where the gain turns
       gate noise into 9 ps/mV, while a gate offset moved the edges by about
       3.3 ps/mV; tail noise is common mode at balance but not at the real
       crossing; the whole-core check skipped the runs whose nets the flat
       extraction names otherwise.
     - Every CML stage with resistive loads is held with its input at the
       level that it has when the output crosses; the input network of
       stage 1 is a slow node, its noise taken through the edges' measured
       move per volt of gate offset; the whole-core runs name the
       extraction's flat nets, and a missing net fails the bench. The
       transient check gained seeded noise into stage 1's tail and gate.
     - ``added_jitter`` at tt and ss_cold; ``make jitter-check``
   * - R4-6
     - serious
     - ``added_jitter`` cannot reach 600 fs at 16 mA: every stage is CML at
       a fixed swing and delay, so its jitter falls only as 1/sqrt(I).
     - The locked row carries out_of_reach and stays pending with its best
       figure; the design notes keep the scaling table of each block's term
       against its current.
     - ``added_jitter`` at tt and ss_cold
   * - R4-7
     - minor
     - The model bench fixed each ota's current limit at 20 uA and each
       integrator at its nominal value; the divider fault's effect on the
       model rested on a run by hand.
     - Each ota's current limit is read in operating points with its
       inputs 100 mV apart and each integrator from the kit's model at the
       corner; the poles and rails that stay fixed are named in the README.
       The project's own row ``model_fin_level`` holds the model's f_in spur
       to 26 dBc at tt, and a second ``[[fault]]`` entry with the divider
       patch must fail it.
     - ``model_fin_spur``, ``model_fin_level`` and the fault
       ``duty_divider_model``
   * - R4-8
     - minor
     - The limiter and xor benches carried no wire load; the CML output's
       4 f_in spur read 26.7 dBc at tt, since the delay loop holds only
       out_cmos's duty; ``doc/electrical.rst`` named a machine path; several
       sizing comments disagreed with the kit.
     - The xor bench carries the extraction's capacitance on A, B and X,
       and the limiter bench d1, the direct interpolator's pairs and 30 fF
       on each output. The CML pair is driven from a copy of the CMOS driver
       against a reference at 5/9 vdd, so the CML duty follows out_cmos's.
       The generators name the run from the root of its clone, and a test
       fails on a machine path. The comments now give the kit's figures.
     - ``edge_range``, ``xor_tail_headroom``, the project's own
       ``cml_f4_spur`` row, ``tests/test_electrical.py`` and
       ``tests/test_curves.py``
   * - R5-1
     - serious
     - After en dropped for 20 ns to 0.3 us, the bias timer still read
       started, the filter bypass was skipped and nbias stayed low.
     - An nfet on preset empties the timer.
     - ``enable_drop`` rows at every corner
