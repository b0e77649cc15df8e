# DAMSEL

DAMSEL is a clock frequency doubler for a processor's clock tree on SKY130. It takes a 125 to 200 MHz reference and gives a 250 to 400 MHz clock, as a differential current-mode (CML) output and as a CMOS copy. It runs from 1.62 to 1.98 V and from -40 to 100 C.

A two-stage CML limiter squares the input. A chain of six capacitively loaded CML cells and a tail-steered phase interpolator over taps 2 to 6 make a delayed copy, and a second interpolator with all inputs on the limiter output makes the matched direct copy. A stacked Gilbert-cell XOR combines the two, and an output buffer drives the CML output and converts it to CMOS. Two DC feedback loops, carried over from an InP ECL doubler to 1.8 V CMOS, remove the errors that make spurs without any trim. The duty loop holds the limiter's duty at 50%, which removes the f_in spur. The delay loop holds the CMOS output's duty at 50%, which sets the delay at 90 degrees and removes the 4 f_in spur.

```
 clk_in --||--[limiter]--+--[interp, dummy]----------------------- A --+
               ^ ctl1    |                                            [xor]--[outbuf]--+-- out_cmos
               |         +--[d1]--[d2]--[d3]--[d4]--[d5]--[d6]          |               +-- out_p, out_n
               |             |     |     |     |     |     |            |               |
               |             |     +-----+-----+-----+-----+--[interp]- B               |
               +-[duty_loop]-+                                ^ ctl2                    |
                                                              +-----[delay_loop]--------+
```

The duty loop senses the output of the first chain cell (d1), whose two levels stay symmetric, rather than the limiter's own outputs (see the design notes).

## Results

Figures are from the schematic with junction areas and estimated wire loads. No layout exists yet, so no figure is extracted. Each figure is the worst over the corners and points that the row runs, from the `signoff run signoff/damsel.toml` of the CI run on commit 60e9a96 (`signoff run` took 3027 s on 8 cores; that run did not print the whole script's time, which `.ci/run` now prints). The jitter figure is an estimate from .noise at the edge crossings, because ngspice has no periodic noise analysis and its devices are silent in transient. The jitter figures come from `signoff sim` runs of the jitter bench at tt and ss_cold on commit 1964ad5, which biases each stage at its own crossing with both loops open (see the design notes), not from that CI run. Rows that miss stand in `signoff/pending` with their reason.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| doubles_tt | 2 cycles per input cycle | 2 on both outputs | tt, whole input range | met |
| doubles_corners | 2 cycles per input cycle | 2 on both outputs | every corner | met |
| fin_spur | at least 26 dBc, 8 mismatch samples | 28.4 dBc | ff_hot, 200 MHz, sample 6 | met |
| f4_spur | at least 26 dBc | 36.2 dBc | ff_hot at -40 C, 200 MHz | met |
| fin_spur_40 (stretch) | at least 40 dBc | 47.4 dBc | tt, 125 MHz | met |
| added_jitter | at most 600 fs | 2.16 ps at tt, 2.24 ps at ss_cold (estimate from .noise) | ss_cold, CMOS output | missed, pending |
| limiter_duty | at most 0.5% | 0.64% | ff_hot, 125 MHz, 45% input | missed, pending |
| output_duty | at most 1% | 0.46% | tt, 200 MHz, 45% input | met |
| output_duty_05 (stretch, for after extraction) | at most 0.5% | 0.46% (schematic) | tt, 200 MHz, 45% input | met on the schematic |
| duty_loop_overshoot | at most 10% | 6.5% | ss_cold, 200 MHz | met |
| delay_loop_overshoot | at most 10% | 16.0% | tt, 200 MHz | missed, pending |
| supply_current | at most 16 mA | 14.2 mA | tt | met |
| model_fin_spur | within 3 dB | not measured |  | pending, no model yet |
| xor_tail_headroom | at least 0.2 V | 0.217 V | ss_cold | met |
| edge_range | at least 5% | 5.16% | ff_hot at 100 C, 125 MHz | met |
| delay_low_end | at most 90 deg | 87.4 deg | ss_cold at 100 C, 200 MHz | met |
| delay_high_end | at least 90 deg | 92.7 deg | ff_hot at -40 C, 125 MHz | met |
| interpolator_monotonic | 0 reversals | 0 | every corner | met |
| lock_slope (own row) | at least 0.7 | 0.80 | ss_cold | met |

## Ports

| Port | Direction | Description |
|---|---|---|
| clk_in | input | Reference clock, 200 to 600 mV peak sine or square, 45 to 55% duty, through 50 ohm; AC-coupled on chip |
| ibias | input | 50 uA from the bench, sunk into a diode-connected nfet |
| en | input | CMOS enable, active high |
| out_p, out_n | output | CML clock at 2 f_in into the next CML stage |
| out_cmos | output | CMOS clock at 2 f_in into the next buffer |
| vdd, vss | supply | 1.62 to 1.98 V |

With en low every tail is off, both loops are preset (ctl1 to ref1, ctl2 to the tap 3 level), out_cmos is low and out_p = out_n = vdd.

## Running it

You need `signoff`, the project's sign-off tool, with ngspice 45 and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Run the whole doubler at typical and print its figures (doubling over the input range, then the spurs):

    make doubler

Run the tests of the measurement code:

    make test

Both commands install their Python packages (numpy, pytest) first. `make signoff` runs every configuration in `signoff/` whole, which is what `.ci/run` does after the tests. `make startup` starts the delay loop from each end of ctl2 at the slowest and fastest cells and writes `build/records/startup.txt`. `make jitter-check` compares the jitter estimate with transients that carry seeded noise at tt and writes `build/records/jitter_check.txt`.

## Start-up from the ends of ctl2

`make startup` holds ctl2 at one end of its range for the operating point, enables the doubler, and takes the output duty over the 8 cycles before 1 us. On commit 60e9a96 (schematic):

| Cells | Input | ctl2 start | Output duty error at 1 us |
|---|---|---|---|
| slowest: ss, 1.62 V, 100 C | 200 MHz | 0.36 vdd | 0.23% |
| slowest: ss, 1.62 V, 100 C | 200 MHz | 0.66 vdd | 8.3%, missed |
| fastest: ff, 1.98 V, -40 C | 125 MHz | 0.36 vdd | 0.18% |
| fastest: ff, 1.98 V, -40 C | 125 MHz | 0.66 vdd | 0.38% |

From the top of ctl2 at the slowest cells the delay starts beyond half the input period and ctl2 slews too slowly to lock within 1 us. The normal start from the tap 3 preset is held to 1% by the `output_duty` row.

## Benches

Every bench drives clk_in through 50 ohm with 200 ps edges, loads out_cmos with the kit's sky130_fd_sc_hd__clkbuf_4 and out_p, out_n with an nfet_01v8 pair (w=10, l=0.15) biased as the next CML stage, and runs those loads from a supply of their own. Figures are printed as `name = number`. The whole-circuit figures are measured from the deck's waveforms by the Python package `measure/`.

| Bench | What one run does | CPU time of one run |
|---|---|---|
| func | Whole doubler from enable, 0.3 us plus 20 input cycles, counts full-swing cycles on both outputs | 29 s |
| spur | Whole doubler from enable, 1 us plus 16 input cycles, DFT of both outputs at f_in, 2 f_in and 4 f_in | 143 s (ss_cold, 200 MHz, -40 C) |
| settle | Whole doubler from enable with a 45% or 55% square input, duty of the limiter and out_cmos over the last 8 cycles before 1 us | 124 s |
| duty_step | Whole doubler, 5-point input duty step at 0.8 us, overshoot of ctl1 | 200 s |
| delay_step | Whole doubler, 5% period step toward the band centre at 0.8 us, overshoot of ctl2 | 182 s |
| supply | Whole doubler at 200 MHz, mean vdd current over 16 cycles after 1 us | 141 s |
| jitter | Settled transient for the crossing slopes and loop voltages, a transient with ctl1, ctl2 and nbias held and moved in turn, then .noise of each stage's own devices at its own crossing with both loops open (see the design notes) | about 5 minutes of wall time at tt, with two ngspice processes for part of it |
| jitter_check | Settled transient, then transients with seeded noise on one chain cell, one interpolator tail and the converter output against the estimate's prediction; run by `make jitter-check`, not by a row | about 20 minutes of wall time |
| delay | Chain and both interpolators, 31 points of ctl2, delay, reversals and slope at lock | 77 s |
| limiter | Limiter with its loads at three trim settings, edge moves | 21 s |
| xor | XOR and output buffer with quadrature CML drivers, least tail voltage | 13 s |

The times are user CPU seconds of one `signoff sim` point at tt on one thread (ngspice, the post script and signoff's own work), measured on commit 724b11f on this project's 8-core machine, before the XOR's load matching and the chain cell's wider loads; the spur run was timed at ss_cold. The jitter and jitter_check times are wall times on the commit that brought the current jitter method. Rows that share a bench and a point share its run, so the locked rows make 62 spur runs, 20 func runs, 15 delay runs, 12 each of settle and limiter, 6 each of duty_step and delay_step, 3 xor runs, 2 jitter runs and 1 supply run.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One block a file, hand-written SPICE subcircuits |
| benches/ | ngspice decks and the shared harness |
| measure/ | Waveform measurements and the jitter estimate |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | Tests of `measure/`, the start-up run and the planted faults |
| doc/ | Design review and design notes |
