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

Figures are from the schematic with junction areas and estimated wire loads. No layout exists yet, so no figure is extracted. Each figure is the worst over the corners and points that the row runs, from the `signoff run signoff/damsel.toml` of the CI run on commit RESULTS_COMMIT.

RESULTS_TABLE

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

Both commands install their Python packages (numpy, pytest) first. `make signoff` runs every configuration in `signoff/` whole, which is what `.ci/run` does after the tests. `make startup` starts the delay loop from each end of ctl2 at the slowest and fastest cells and writes `build/records/startup.txt`.

## Benches

Every bench drives clk_in through 50 ohm with 200 ps edges, loads out_cmos with the kit's sky130_fd_sc_hd__clkbuf_4 and out_p, out_n with an nfet_01v8 pair (w=10, l=0.15) biased as the next CML stage, and runs those loads from a supply of their own. Figures are printed as `name = number`. The whole-circuit figures are measured from the deck's waveforms by the Python package `measure/`.

CPU_TABLE

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One block a file, hand-written SPICE subcircuits |
| benches/ | ngspice decks and the shared harness |
| measure/ | Waveform measurements and the jitter estimate |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | Tests of `measure/`, the start-up run and the planted faults |
| doc/ | Design review and design notes |
