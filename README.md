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

Every figure below comes from `.ci/run` on a clean clone of commit 4037f15 beside `../shared`, with an empty HOME, on this project's 8-core machine otherwise idle. It took 4930 s of wall time and 556.6 minutes of user CPU time (`time`), of which `signoff run signoff/damsel.toml` took 4645 s and `signoff run signoff/core.toml` 239 s. That is about three times the 180 CPU-minutes that CI should take, and on a 2-core machine it would overrun CI's 120 minutes; the 62 spur runs alone took 217 minutes of run time, start to end of each run. The core's verdict was `SIGNOFF PASS` and the doubler's `SIGNOFF OPEN`: lock passed, the three planted faults were caught (748 s), and spec is open only on the rows in `signoff/pending`, which are added_jitter and the divider mode's rows that are not built yet. Every top-level row simulates schematic blocks around the drawn core's C-only extraction with each transistor's fingers joined. signoff prints such a row as "met on the schematic", since the blocks outside the core are not drawn; the limiter and xor benches run those blocks' schematics alone. The jitter figure is an estimate from .noise at the edge crossings, because ngspice has no periodic noise analysis and its devices are silent in transient. The model rows compare the behavioural model with the extracted core on the same sample. Each figure is the worst over the corners, points and samples that its row runs. The datasheet, `doc/datasheet.rst`, gives each row's least, typical and greatest figure from the same run.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| doubles_tt | 2 cycles per input cycle | 2 on both outputs | tt, whole input range | extracted core | met |
| doubles_corners | 2 cycles per input cycle | 2 on both outputs | every corner | extracted core | met |
| fin_spur | at least 26 dBc, 8 mismatch samples | 32.8 dBc | ff_hot, 200 MHz, sample 2 | extracted core | met |
| f4_spur | at least 26 dBc | 42.9 dBc | ff_hot at -40 C, 200 MHz | extracted core | met |
| fin_spur_40 (stretch) | at least 40 dBc | 41.4 dBc | tt, 200 MHz | extracted core | met |
| added_jitter | at most 600 fs | 1235 fs at tt, 1288 fs at ss_cold (estimate from .noise) | ss_cold, CML output | extracted core, split on its schematic | missed, out of reach, pending |
| limiter_duty | at most 0.5% | 0.335% | ff_hot, 125 MHz, 45% input | extracted core | met |
| output_duty | at most 1% | 0.412% | ff_hot, 125 MHz, 55% input | extracted core | met |
| output_duty_05 (stretch) | at most 0.5% | 0.412% | ff_hot, 125 MHz, 55% input | extracted core | met |
| duty_loop_overshoot | at most 10% | 7.66% | ss_cold, 200 MHz | extracted core | met |
| delay_loop_overshoot | at most 10% | 1.84% | ff_hot, 200 MHz | extracted core | met |
| supply_current | at most 16 mA | 15.96 mA | tt | extracted core | met |
| model_fin_spur | within 3 dB, 2 samples at tt | 0.81 dB (model 38.02 dBc, transistors 37.20 dBc) | tt, sample 1 | model against extracted core | met |
| model_fin_level (own row) | at least 26 dBc | 36.3 dBc | tt, sample 2 | model | met |
| xor_tail_headroom | at least 0.2 V | 0.222 V on the XOR's schematic, 0.232 V on the extracted core | ss_cold | XOR schematic; extracted core in `signoff/core.toml` | met |
| converter_tail_headroom (own row) | at least 0.2 V | 0.382 V on the schematic, 0.348 V on the extracted core | ss_cold | xor bench's schematic; core bench | met |
| cml_f4_spur (own row) | at least 26 dBc | 30.7 dBc | ss_cold at 100 C, 200 MHz | extracted core | met |
| edge_range | at least 5% | 5.96% | ff_hot at 100 C, 125 MHz | limiter schematic | met |
| delay_low_end | at most 90 deg | 89.19 deg | ss_cold at 100 C, 200 MHz | extracted core | met |
| delay_high_end | at least 90 deg | 92.06 deg | ff_hot at -40 C, 125 MHz | extracted core | met |
| interpolator_monotonic | 0 reversals | 0 | every corner | extracted core | met |
| lock_slope (own row) | at least 0.7 | 0.74 | ss_cold | extracted core | met |
| enable_drop_limiter_duty (own row) | at most 0.5%, 1 us after en returns | 0.132% | ff_hot, en low for 0.3 us, 45% input | extracted core | met |
| enable_drop_output_duty (own row) | at most 1%, 1 us after en returns | 0.289% | ss_cold, en low for 0.1 us, 45% input | extracted core | met |
| enable_drop_doubles (own row) | 2 cycles per input cycle from 0.3 us after en returns | 2 on both outputs | every corner, en low for 0.1 and 0.3 us | extracted core | met |
| enable_drop_limiter_duty_tt (own row) | at most 0.5%, 1 us after en returns | 0.094% | tt, en low for 1 us, 55% input | extracted core | met |
| enable_drop_output_duty_tt (own row) | at most 1%, 1 us after en returns | 0.172% | tt, en low for 20 ns, 55% input | extracted core | met |
| enable_drop_doubles_tt (own row) | 2 cycles per input cycle from 0.3 us after en returns | 2 on both outputs | tt, en low for 20 ns and 1 us | extracted core | met |

The thinnest margins are supply_current (0.04 mA), delay_low_end (0.8 deg), edge_range (0.96 points), delay_high_end (2.1 deg) and xor_tail_headroom on the XOR's schematic (22 mV). The delay step at ff_hot and 200 MHz still creeps back by 11% of its change per us over its last 100 ns (`final_slope_pct_per_us`), through the interpolator's slow steering leg, which the delay loop's zero keeps from overshooting. The locked added_jitter row names its attempt records, one file for each of its four attempts under `doc/attempts/`, and stays open through `signoff/pending`.

## Drawn core

The core holds both interpolators, the XOR, the output buffer and the A, B and X routes between them in one cell, `core`. It is drawn by `layout/core.py` with klayout.db, which reads every device's model, w, l, m and nets from `spice/core.spice`, `spice/interp.spice`, `spice/xor.spice` and `spice/outbuf.spice`, so a resized or added device needs no change to the script. `make layout` writes `build/layout/core.gds`, and `make layout-image` renders the picture below with `layout/render.py`.

![The drawn core, rendered by layout/render.py](doc/core_layout.png)

Each block is a stack of rows, with the met3 trunks of its nets in channels at both sides and met4 buses between the blocks. Equal transistors on one source are interleaved around that source (ABBA where each has two fingers or more), and pairs that share both drains, such as the interpolator's tap pairs and the XOR's upper quad, are interleaved with each other. Every row and every p-well pocket ends in a dummy whose gate, drain and source sit on one net, so LVS drops it. Each load resistor is split into two parallel legs, interleaved ABBA between two shorted dummy legs. The XOR's followers and lower pair and the output buffer's level shifters sit in p-well pockets over deep n-well, each with its body tap on its source. Xdirect is the mirror image of Xdelayed, which is the same drawn cell, and the A and B routes mirror each other, with equal length and equal neighbours.

`make extract` draws the core, has `signoff extract` write Magic's C-only extraction to `build/extracted/core.spice`, and runs `layout/fingers.py` over it. Magic extracts every finger as a device of its own, 429 transistors against 147 in the schematic (LVS matches 193 devices, the others being resistors and capacitors), which doubled the cost of every closed-loop run (see the design notes). The script joins the fingers that share all four nets, width and length into one instance with m and the kit's mult parameter set to their count, so each finger keeps its width's model bin and the group keeps the mismatch of all its fingers, and it drops the 600 capacitors under 0.1 fF, which hold 28 of the 6409 fF. The joined netlist holds 191 transistor instances. `signoff/damsel.toml` simulates that joined netlist (`build/extracted/core.joined.spice`) in every top-level row; `signoff/core.toml` signs off the drawn core on Magic's own extraction.

These figures come from `signoff run signoff/core.toml` in the CI run of commit 4037f15 (`.ci/run` on a clean clone with an empty HOME; core took 239 s there). `xor_tail_v` and `converter_tail_v` are taken on the C-only extraction, with the limiter output and every tap driven through copies of the delay cell in quadrature at 200 MHz.

| Check | Result |
|---|---|
| DRC, KLayout and Magic | no violation |
| LVS, Magic and netgen | 193 devices and 24 ports match |
| Area | 93948 um² (241.0 x 389.8 um) |
| Wiring capacitance | 6409 fF |
| xor_tail_headroom (at least 0.2 V) | 0.531 V at tt, 0.232 V at ss_cold, 0.853 V at ff_hot |
| converter_tail_v (printed, no row in this configuration) | 0.612 V at tt, 0.348 V at ss_cold, 0.862 V at ff_hot |
| Planted fault (B pair crossed at the XOR) | caught by LVS |

## Behavioural model

`model/` holds a real-number SystemVerilog model of the whole doubler, run in Verilator (`make model` writes `build/model/damsel_model`; `model/README.md` gives its parameter file and result line). It steps once per input cycle in edge time. The limiter is a crossing of the input sine at a threshold that ctl1 moves; the first chain cell, which the duty loop senses, and the direct and delayed paths add a rising-edge and a falling-edge delay each, the paths from tables against ctl2; the XOR and both outputs add an offset for each input edge that makes a toggle; each loop is an integrator with its sense gain, two poles and the ota's current limit. The spurs come from each output's edge times over 16 whole input cycles. `tests/test_model.py` holds the model to the closed-form Fourier coefficients of known pulse trains within 0.1 dB.

The model bench (`model`, `measure/model.py`) takes every parameter from the transistors at the row's corner and sample, and compares the model with a spur run of the same sample:

1. It starts `benches/spur.sp`, unchanged, on the sample, in the background.
2. It runs the whole netlist with ctl1 and ctl2 held by the bench, so that every block's devices carry that sample's mismatch values (ngspice draws them in netlist order, and the held sources draw none), and takes each block's edges at its own input and output nets. 13 points over ctl2 give the path table. Pairs of points 5 mV of ctl1 and 10 mV of ctl2 apart are then moved toward lock, and the last pair gives the limiter's slope, the delays, both outputs' offsets and the loops' gains and targets. Each point starts from its own operating point, and each ota's current is read in an operating point with that point's sensed averages held on t1p, t1n and out_cmos (see the design notes). Each ota's current limit is read in two more operating points, with its inputs held 100 mV apart each way around their level at lock and ctl1 and ctl2 at the lock pair's values, and each integrator's capacitance is read from the kit's model at the run's corner (the delay loop's as the sum of the two capacitors on either side of its stabilising zero, which the model leaves out). The sense filters' poles (10.9 and 10.4 ns in the duty loop, 2.8 and 3.5 ns in the delay loop, from the loop netlists at tt) and the rails that clamp ctl1 and ctl2 (vss and vdd) stay fixed in `measure/model.py`; they shape the model's settling only, not its settled spur.
3. It runs the model on those parameters and prints `fin_spur_error_db`, the model's and the transistors' f_in spur on each output and the worse of the two, both 4 f_in spurs, and the model's and the transistors' settled ctl1 and ctl2. The model never reads the spur run.

The `model_fin_spur` row runs at tt on two samples. The model bench was also run by `signoff sim` at ss_cold and ff_hot on two samples each, on commit 168397a, whose model bench is the same as ba3fcad's:

| Corner and sample | Run | Model f_in spur (CML, CMOS) | Transistors' f_in spur (CML, CMOS) | fin_spur_error_db |
|---|---|---|---|---|
| tt, 1 | release run of commit ba3fcad | 39.82 dBc (39.82, 45.86) | 40.50 dBc (40.50, 51.96) | 0.68 |
| tt, 2 | release run of commit ba3fcad | 39.65 dBc (39.65, 44.47) | 41.03 dBc (41.03, 45.95) | 1.38 |
| ss_cold, 1 | `signoff sim`, commit 168397a | 37.77 dBc (37.77, 40.11) | 38.63 dBc (38.63, 40.42) | 0.86 |
| ss_cold, 2 | `signoff sim`, commit 168397a | 36.40 dBc (36.40, 39.77) | 38.15 dBc (38.15, 42.29) | 1.76 |
| ff_hot, 1 | `signoff sim`, commit 168397a | 40.44 dBc (40.44, 51.08) | 41.53 dBc (41.53, 54.86) | 1.09 |
| ff_hot, 2 | `signoff sim`, commit 168397a | 43.71 dBc (43.71, 49.83) | 43.98 dBc (43.98, 48.17) | 0.27 |

The row's figure compares the worse output of each. The CMOS output's spur lies 45 to 55 dBc down in several samples, where an alternation well under 1 ps sets it, and there the model can be several dB off (6.1 dB at tt, sample 1) without touching the row.

One model bench run took 222 to 236 s of wall time at ss_cold and ff_hot (`signoff sim` on commit 168397a, two runs at once), set by the spur run; the block runs take about 3.5 minutes beside it.

`make sweep` runs the `model_blocks` bench (the block runs alone) on 8 transistor samples at each corner, takes the mean and sigma of every offset over them (the loops' targets, each rise and fall pair's mean and difference, each output's and the XOR's offset for each input edge, and each path's mean and difference at each of the 13 ctl2 points), draws 1000 model samples with each offset drawn on its own from its sigma (seed 7), and runs the model on each at 16 frequencies from 125 to 200 MHz. On the files of commit ba3fcad (extracted core):

| Corner | Worst f_in spur | 0.135% point, least over the band | Median at 125 and 200 MHz | Runs below 26 dBc | Worst 4 f_in spur |
|---|---|---|---|---|---|
| tt | 29.75 dBc at 200 MHz | 30.21 dBc at 180 MHz | 40.83, 37.87 dBc | 0 of 16000 | 32.30 dBc |
| ss_cold | 25.52 dBc at 185 MHz | 25.90 dBc at 190 MHz | 37.44, 34.37 dBc | 17 of 16000, all at 160 MHz and above | 30.76 dBc |
| ff_hot | 29.03 dBc at 200 MHz | 29.53 dBc at 200 MHz | 40.77, 37.13 dBc | 0 of 16000 | 31.41 dBc |

Every model run settled. One model sample (one frequency, 4000 input cycles) took 6.8 to 7.3 ms, with the three corners' model processes running at once; one spur run on the transistors takes 130 to 310 s (see Benches), 20000 to 40000 times as long. Because each offset is drawn on its own, the sweep ignores their correlations: its median at 200 MHz lies 0.9 dB (tt) to 3.4 dB (ss_cold) below the median of the fin_spur row's eight transistor samples in the release run of commit ba3fcad, so it spreads wider than those samples. The tail that it finds at ss_cold above 160 MHz is not reached by the row's eight samples, whose worst at ss_cold was 33.4 dBc.

## Planted faults

Each planted fault is a patch under `tests/faults/` that signoff applies to a copy of the project, and each must turn a passing row into a failing one.

| Fault | Patch | Row that must fail |
|---|---|---|
| The limiter's trim degeneration resistor drawn ten times too long | `trim_resistor.patch` | edge_range |
| One leg of the duty loop's n-side divider typed 668.6 um for 686.6 um (`duty_divider_transistors`) | `duty_divider.patch` | limiter_duty |
| The same slip, on the model's own row (`duty_divider_model`) | `duty_divider.patch` | model_fin_level (own row, the model's f_in spur at least 26 dBc at tt) |
| The XOR's B pair crossed in the drawn core (`signoff/core.toml`) | `crossed_b_route.patch` | LVS |

The divider fault reaches a figure of the model: the model bench reads the duty loop's target from the divider that it changes. With the patch on the files of commit 168397a, `signoff sim` of the settle bench at tt (45% input, 200 MHz) read a limiter duty error of 1.31% against the 0.5% limit, and the model bench at tt read:

| Sample | Duty target, model's parameter | Model f_in spur | Transistors' f_in spur | fin_spur_error_db |
|---|---|---|---|---|
| 1, with the fault | 48.60% | 22.92 dBc | 22.75 dBc | 0.18 |
| 2, with the fault | 48.70% | 22.59 dBc | 22.26 dBc | 0.33 |
| 1, without the fault | 49.92% | 39.82 dBc | 40.50 dBc | 0.68 |
| 2, without the fault | 50.03% | 39.65 dBc | 41.03 dBc | 1.38 |

The rows without the fault come from the model bench of the release run of commit ba3fcad.
The model follows the fault within 0.4 dB, and the transistors' f_in spur falls below the fin_spur row's 26 dBc as well. The faults check shows the model's own figure falling in CI: the `duty_divider_model` entry runs the model bench with the patch and must fail `model_fin_level`, and in the CI run named under Results the model's f_in spur with the patch read 24.97 and 20.60 dBc on samples 1 and 2 (the transistors' 25.03 and 21.12 dBc), against 38.02 and 36.32 dBc without it. The same run caught the other two: edge_range fell to 1.64% and limiter_duty rose to 1.84%.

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

Hold en low for at least 1 us after vdd has settled within its range and ibias flows, and raise it only with clk_in running. Raised sooner, en leaves the duty far from 50% 1 us later and the supply current above 16 mA 1.5 us later, because the loops' presets follow ref1 and the ladder's tap 3, which settle with the supply (see Power-up below). With en tied to vdd through the supply ramp the loops are never preset and the bias filter's bypass is mistimed, and with en raised before the clock the output duty is still far from 50% 1 us after the clock starts at ss, 1.62 V and 100 C.

## Running it

You need `signoff`, the project's sign-off tool, with ngspice 45, Magic, netgen, Verilator 5, KLayout's Python module in `$PYTHON_EXE` and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Run the whole doubler at typical and print its figures (doubling over the input range, then the spurs):

    make doubler

Run the tests of the measurement code, the model, the finger joining and the datasheet's generators:

    make test

Both commands install their Python packages (numpy, pytest, matplotlib) first; `make doubler` draws and extracts the core first, and `make test` builds the model with Verilator (`make model`). Until the divider mode is built, the doubling run's divided rows give no value, so `make doubler` prints them as not measured, runs the spurs, and then fails. `make signoff` runs every configuration in `signoff/` whole, which is what `.ci/run` does after the tests and `make extract`.

Six longer runs stay out of CI and write their records, failures too, under `build/records/`:

| Command | What it runs | Record |
|---|---|---|
| `make startup` | The delay loop from each end of ctl2 at the slowest and fastest cells | `startup.txt` |
| `make crossings` | The limiter, delay and xor benches and the doubling bench once at each corner crossing | `crossings.txt` |
| `make mismatch` | The spur bench at tt and ss_cold, 200 MHz, over 30 mismatch samples of seed 1 on the schematic, and the 3 sigma f_in spur | `mismatch.txt` |
| `make power-up` | The whole doubler from a 20 ns supply ramp with en held low, at every corner, with each input at the stated hold and shorter holds where they miss | `power_up.txt` |
| `make jitter-check` | The jitter estimate against transients that carry seeded noise, at tt | `jitter_check.txt` |
| `make sweep` | The model's block runs on 8 samples at each corner, then the model over 16 frequencies and 1000 mismatch samples at each corner | `sweep.txt`, and `build/sweep/CORNER.csv` |

`make datasheet RUN_NAME="..."` redraws the datasheet's curves and table from a whole `signoff run` of `signoff/damsel.toml`, the sweep and one run of the enable bench (see the datasheet, `doc/datasheet.rst`).

`signoff run` skips a bench that no row uses, so the `startup`, `power_up`, `jitter_check`, `model_blocks` and `enable` benches run only under their make targets. The crossings are slow and cold (ss_cold at 1.62 V and -40 C), fast and hot at low supply (ff_hot at 1.62 V and 100 C), and passives against transistors: ss at 1.62 V and -40 C with low resistors and capacitors, and ff at 1.98 V and 100 C with high ones. The last two are corners of `tests/crossings.toml`, which includes `signoff/damsel.toml`, so `signoff run` of the locked configuration never sees them. Each crossing pins the supply and temperature, so a row that sweeps temperature runs once there.

`make mismatch` draws with `signoff sim --seed 1`, which gives samples 10001 onwards, while CI's rows use samples 1 to 8. Run `make mismatch SAMPLES=2` to try the target quickly, and `JOBS=N` sets the runs at once for each corner (4). The spectrum gives the size of each sample's f_in spur but not its sign, so the record turns each figure into the pulse alternation that would give it on ideal edges, takes the RMS of that alternation over the samples as its sigma with the mean taken as zero, and states the spur at 3 sigma. It also lists the mean and sigma of the figures in dB.

## Start-up from the ends of ctl2

`make startup` holds ctl2 at one end of its range for the operating point, enables the doubler, and takes the output duty over the 8 cycles before 1 us. On commit 7a9d8d1, with the extracted core (fingers joined):

| Cells | Input | ctl2 start | Output duty error at 1 us |
|---|---|---|---|
| slowest: ss, 1.62 V, 100 C | 200 MHz | 0.36 vdd | 0.83% |
| slowest: ss, 1.62 V, 100 C | 200 MHz | 0.66 vdd | 12.7%, missed |
| fastest: ff, 1.98 V, -40 C | 125 MHz | 0.36 vdd | 0.05% |
| fastest: ff, 1.98 V, -40 C | 125 MHz | 0.66 vdd | 0.29% |

From the top of ctl2 at the slowest cells the delay starts beyond half the input period and ctl2 slews too slowly to lock within 1 us. The normal start from the tap 3 preset is held to 1% by the `output_duty` row.

## Power-up

`make power-up` ramps vdd from 0 V to the corner's value in 20 ns with clk_in (400 mV through 50 ohm) running from the start and en low, raises en a hold time after the ramp, and takes the limiter's, out_cmos's and the CML output's duty error over the 8 cycles before 1 us after en rises, and at tt with the 200 MHz sine, the supply row's input, the mean supply current over the 16 cycles before 1.5 us after it. It judges the duty rows' limits (0.5% and 1%) and the supply row's 16 mA, and fails when a run at the stated hold misses. On commit 95bfbff, with the extracted core (fingers joined):

| Corner | Input | en low after the ramp | ctl1 and ctl2 as en rises | Limiter duty error | out_cmos duty error | CML duty error | Supply current | Verdict |
|---|---|---|---|---|---|---|---|---|
| tt | 200 MHz sine | 1 us | 0.871 and 0.760 V | 0.040% | 0.223% | 0.131% | 15.79 mA | holds |
| tt | 125 MHz sine | 1 us | 0.871 and 0.760 V | 0.088% | 0.141% | 0.260% | - | holds |
| tt | 200 MHz, 45% square | 1 us | 0.871 and 0.760 V | 0.107% | 0.126% | 0.096% | - | holds |
| tt | 200 MHz, 55% square | 1 us | 0.871 and 0.760 V | 0.059% | 0.086% | 0.034% | - | holds |
| tt | 125 MHz, 45% square | 1 us | 0.871 and 0.760 V | 0.187% | 0.143% | 0.258% | - | holds |
| tt | 125 MHz, 55% square | 1 us | 0.871 and 0.760 V | 0.054% | 0.123% | 0.190% | - | holds |
| tt | 125 MHz, 45% square | 0.5 us | 0.817 and 0.623 V | 0.516% | 0.318% | 0.260% | - | missed: limiter duty error above 0.5% |
| tt | 200 MHz sine | 20 ns | 0.235 and 0.076 V | 0.981% | 1.372% | 1.492% | 16.23 mA | missed: limiter duty error above 0.5%, out_cmos duty error above 1%, supply above 16 mA |
| ss_cold | 200 MHz sine | 1 us | 0.624 and 0.656 V | 0.002% | 0.270% | 0.602% | - | holds |
| ss_cold | 125 MHz sine | 1 us | 0.624 and 0.656 V | 0.051% | 0.220% | 0.002% | - | holds |
| ss_cold | 200 MHz, 45% square | 1 us | 0.624 and 0.656 V | 0.056% | 0.316% | 0.450% | - | holds |
| ss_cold | 200 MHz, 55% square | 1 us | 0.624 and 0.656 V | 0.049% | 0.276% | 0.504% | - | holds |
| ss_cold | 125 MHz, 45% square | 1 us | 0.624 and 0.656 V | 0.119% | 0.226% | 0.009% | - | holds |
| ss_cold | 125 MHz, 55% square | 1 us | 0.624 and 0.656 V | 0.055% | 0.231% | 0.019% | - | holds |
| ss_cold | 125 MHz, 45% square | 0.5 us | 0.580 and 0.509 V | 0.418% | 0.699% | 0.472% | - | holds |
| ss_cold | 200 MHz sine | 20 ns | 0.146 and 0.051 V | 0.888% | 12.127% | 11.628% | - | missed: limiter duty error above 0.5%, out_cmos duty error above 1% |
| ff_hot | 200 MHz sine | 1 us | 1.106 and 0.861 V | 0.059% | 0.039% | 0.266% | - | holds |
| ff_hot | 125 MHz sine | 1 us | 1.106 and 0.861 V | 0.152% | 0.465% | 0.448% | - | holds |
| ff_hot | 200 MHz, 45% square | 1 us | 1.106 and 0.861 V | 0.206% | 0.066% | 0.325% | - | holds |
| ff_hot | 200 MHz, 55% square | 1 us | 1.106 and 0.861 V | 0.114% | 0.036% | 0.340% | - | holds |
| ff_hot | 125 MHz, 45% square | 1 us | 1.106 and 0.861 V | 0.414% | 0.426% | 0.421% | - | holds |
| ff_hot | 125 MHz, 55% square | 1 us | 1.106 and 0.861 V | 0.110% | 0.465% | 0.498% | - | holds |
| ff_hot | 125 MHz, 45% square | 0.5 us | 1.054 and 0.755 V | 0.732% | 0.706% | 0.826% | - | missed: limiter duty error above 0.5% |
| ff_hot | 200 MHz sine | 20 ns | 0.344 and 0.116 V | 0.988% | 0.555% | 0.692% | - | missed: limiter duty error above 0.5% |

The target runs holds of 20 ns, 0.5 us and 1 us. Single `signoff sim` runs of the same bench and post-processing, made before commit 95bfbff with the 200 MHz sine, gave at 0.2 us a limiter duty error of 0.64% and 16.09 mA at tt, an out_cmos duty error of 8.37% at ss_cold and a limiter duty error of 0.58% at ff_hot; at tt, 0.3 us gave 16.02 mA and 0.4 us 15.99 mA with both duties held. 0.5 us misses the limiter's limit at 125 MHz with the 45% square at tt and ff_hot, so 1 us is the least hold found, and the datasheet states it.

While en is low, ctl1 follows ref1 and ctl2 follows the ladder's tap 3, and both references come up with the supply: at ss_cold ctl2 stood at 0.051, 0.509 and 0.656 V as en rose after 20 ns, 0.5 us and 1 us. Raised too soon, en starts the loops from low presets, and they slew while the doubler runs. In the 20 ns run at ss_cold, ctl2 was at 0.377 V 0.5 us after enable, 0.633 V at 1 us and 0.622 V at 1.5 us (waveforms of the runs above).

## Mismatch

`make mismatch` on commit 7a9d8d1 (schematic; its record notes uncommitted changes, which were to `signoff/pending` only), 30 samples of seed 1 at 200 MHz:

| Corner | Worst sample | Mean and sigma of the figures | Alternation sigma | 3 sigma f_in spur (target 32 dBc on the schematic) |
|---|---|---|---|---|
| tt | 35.38 dBc | 43.92 dBc, 4.68 dB | 0.260% of T | 32.20 dBc |
| ss_cold | 35.23 dBc | 43.22 dBc, 4.16 dB | 0.271% of T | 31.87 dBc, 0.13 dB short |

Every sample of both corners is above the row's 26 dBc. The 4 f_in spur over the same samples read 33.2 dBc at worst at tt and 30.7 dBc at ss_cold.

## Corner crossings

`make crossings` runs the limiter, delay and xor benches and the doubling bench once at each crossing of the corners that the specification's ranges allow. The delay and doubling benches run the extracted core (fingers joined); the limiter and xor benches run those blocks' schematics. On commit 7a9d8d1:

| Crossing | edge_range | xor_tail_headroom | delay_low_end | delay_high_end | Reversals | lock_slope | Output cycles per input cycle |
|---|---|---|---|---|---|---|---|
| Limit | at least 5% | at least 0.2 V | at most 90 deg | at least 90 deg | 0 | at least 0.7 | 2 |
| Slow and cold: ss, 1.62 V, -40 C | 8.42% | 0.217 V | 75.8 deg | 132.3 deg | 0 | 0.74 | 2 |
| Fast and hot at low supply: ff, 1.62 V, 100 C | 5.51% | 0.545 V | 65.4 deg | 103.5 deg | 0 | 0.78 | 2 |
| ss with low resistors and capacitors, 1.62 V, -40 C | 5.68% | 0.270 V | 54.2 deg | 92.2 deg | 0 | 0.74 | 2 |
| ff with high resistors and capacitors, 1.98 V, 100 C | 8.17% | 0.838 V | 86.9 deg | 146.6 deg | 0 | 0.94 | 2 |

Each figure is the worst over the band edges (and over 200 and 600 mV sine for the doubling). Every row is met at every crossing. The doubling miss that an earlier circuit had at ss with low resistors and capacitors (1.95 cycles on out_p, out_n at 125 MHz and 200 mV, commit c8bae51) is gone. The thinnest margins are delay_high_end at ss with low resistors and capacitors (2.2 deg) and edge_range at ff, 1.62 V and 100 C (0.5 points).

## Benches

Every bench drives clk_in through 50 ohm with 200 ps edges, loads out_cmos with the kit's sky130_fd_sc_hd__clkbuf_4 and out_p, out_n with an nfet_01v8 pair (w=10, l=0.15) biased as the next CML stage, and runs those loads from a supply of their own. Figures are printed as `name = number`. The whole-circuit figures are measured from the deck's waveforms by the Python package `measure/`.

| Bench | What one run does | Wall time of one run |
|---|---|---|
| func | Whole doubler from enable, 0.3 us plus 20 input cycles, counts full-swing cycles on both outputs | 65 to 280 s |
| spur | Settles from enable and restarts, then a DFT of both outputs over 16 whole input cycles at f_in, 2 f_in and 4 f_in | 130 to 310 s |
| settle | Whole doubler from enable with a 45% or 55% square input, duty of the limiter and out_cmos over the last 8 cycles before 1 us | 166 to 333 s |
| duty_step | Settles from enable and restarts, then a 5-point input duty step, overshoot of ctl1 over the next 0.8 us | 338 to 429 s |
| delay_step | Settles from enable and restarts, leads in for 0.8 us, then a 5% period step toward the band centre, overshoot of ctl2 over the next 0.8 us | 297 to 353 s |
| supply | Settles from enable at 200 MHz and restarts, then the mean vdd current over 16 cycles | 142 s |
| jitter | Settled transient for the crossing slopes and loop voltages, a transient with ctl1, ctl2 and nbias held and moved in turn, then .noise of each stage's own devices at its own crossing with both loops open (see the design notes) | 13 minutes at tt, with two ngspice processes for part of it |
| jitter_check | Settled transient, then transients with seeded noise on the limiter's stage 1, one chain cell, one interpolator tail and the converter output against the estimate's prediction, on the core's schematic; run by `make jitter-check`, not by a row | 18 minutes at tt |
| delay | Chain, both interpolators and the XOR through the core, 31 points of ctl2, delay, reversals and slope at lock | 122 to 314 s |
| limiter | Limiter with its loads at three trim settings, edge moves | 21 s |
| xor | XOR and output buffer with quadrature CML drivers, least tail voltage | 13 s |
| core | Extracted core with quadrature CML drivers and its real loads, least XOR tail voltage (in `signoff/core.toml`) | 193 s |
| model | The spur run beside the open-loop block runs on the same sample, then the model on their parameters (see Behavioural model) | 222 to 236 s |
| model_blocks | The model bench's block runs alone, for `make sweep` | about 4 to 5.5 minutes, eight at once |
| enable_drop | Settles from enable and restarts, leads in for 0.1 us, drops en for 20 ns to 1 us, then the duty of the limiter and out_cmos over the 8 cycles before 1 us after en returns, full-swing cycles on both outputs from 0.3 to 1 us after it, and nbias against its level before the drop | 335 to 392 s |
| power_up | Whole doubler from 0 V: vdd ramped in 20 ns with clk_in running and en low, en raised after a hold, ctl1 and ctl2 as en rises, the duty of the limiter, out_cmos and the CML output over the 8 cycles before 1 us after en rises, and the mean vdd current over the 16 cycles before 1.5 us after it; run by `make power-up`, not by a row | about 6.6 minutes: 157.6 user CPU-minutes for the 24 runs of `make power-up` on commit 95bfbff, 20.9 minutes wall with eight at once |
| enable | Whole doubler from enable to 1.2 us, ctl1, ctl2 and both duties for the datasheet's curve; run by `make datasheet`, not by a row | 203 s at tt |

The times from func to delay are wall times of single `signoff sim` runs of commits 8fba418 and 7a9d8d1 on the extracted core with its fingers joined, each beside about seven other ngspice processes on this project's 8-core machine, so read them as the cost of a run inside a full `signoff run`; the ranges cover the corners and points that were run. The limiter, xor and core times are user CPU seconds of one point at tt on commit 724b11f, before the core was joined. The model bench's times are wall times of `signoff sim` at ss_cold and ff_hot on commit 168397a, two runs at once, and the model_blocks times those of `make sweep` with eight runs at once; the enable bench's is one `signoff sim` run at tt on commit 1e71466, and the enable_drop bench's come from the CI run of commit 4037f15, each run beside seven other ngspice processes. Rows that share a bench and a point share its run, so the locked rows make 62 spur runs, 20 func runs, 15 delay runs, 12 each of settle and limiter, 6 each of duty_step, delay_step and model, 3 xor runs, 2 jitter runs and 1 supply run, and the project's own enable_drop rows make 8 enable_drop runs. The decks keep only the nodes and the cycles that are measured.

### Restart from the settled loops

The spur, step, supply and enable_drop benches settle the doubler from enable for 1 us, then restart it from where settling left it and lead in before they measure: 0.4 us for spur, duty_step and supply, 0.8 us for delay_step, and 0.1 us before en drops in enable_drop. Settling runs with a 100 ps step limit, half the cost of the benches' own 50 ps, and the lead-in runs at 50 ps. The restart holds 41 nodes at their settled values for the operating point: both integrators and the node behind the delay loop's zero, both sensing filters and the duty loop's replica, the input coupling, the limiter, the chain taps, the outputs and nbias, which is held at its mean over the last 40 ns of settling because its filter would keep any error for about 40 us (see `benches/restart.inc`). signoff keeps a run's mismatch sample across ngspice's reset, so settling and measuring see the same sample.

The four thresholds restart at their operating-point values, which are their settled values, since each is a divider of vdd that enable does not switch. The core's inner nodes are left to the operating point, since the extracted core names them otherwise, and they kick ctl2 by a few mV at the restart. At ff_hot and 200 MHz that kick was still dying 0.4 us later, with ctl2 falling by 3.7% of the step's change over the 100 ns before the step, so delay_step waits 0.8 us, after which the drift read 0.8% (commit 7a9d8d1). The step benches print that drift as `pre_step_drift_pct`.

The limit on the settling step was chosen by its effect on where settling ends. Against a 50 ps limit, a 200 ps limit moved ctl2 at the end of settling by 22 mV at tt, more than the lead-in can take back, so it was not used. A 100 ps limit moved it by 3.7 mV. At the end of the lead-in ctl2 lay within 0.3 mV of its settled value at tt, and at ff_hot it came back from 9 mV away within 150 ns.

Each restarted bench was compared with a continuous run of its old deck with the window or the step moved late enough for ctl2 to settle, at 200 MHz, from `signoff sim` runs of the decks of commit fce46a2, on the schematic core:

| Figure | Corner | Continuous run | Restarted run | Old bench, 1 us from enable |
|---|---|---|---|---|
| spur, CML and CMOS f_in spur | tt | 48.53 and 60.52 dBc (window ending at 2.09 us) | 48.55 and 60.78 dBc | 48.66 and 46.07 dBc |
| spur, 4 f_in spur | tt | 39.96 dBc | 40.16 dBc | 48.48 dBc |
| spur, CML and CMOS f_in spur | ss_cold | 48.57 and 62.81 dBc | 48.60 and 56.07 dBc | |
| spur, 4 f_in spur | ss_cold | 36.88 dBc | 37.60 dBc | |
| duty_step, overshoot | tt | 0.84% (step at 2 us) | 0.84% | 0.85% |
| duty_step, overshoot | ss_cold | 6.51% | 6.51% | |
| delay_step, overshoot | tt | 20.2% (step at 3 us) | 20.9% | 6.7% |
| delay_step, overshoot | ss_cold | 9.0% | 5.2% | |

The f_in and 4 f_in figures that the rows read agree within 0.7 dB. The CMOS f_in spur lies 56 to 63 dBc down, where small changes in the settled state move it by several dB, and in the restarted runs it never set fin_dbc. The duty loop's overshoot agrees exactly. The delay loop's overshoot at tt agrees within 0.7 points. At ss_cold the settled ctl2 wanders by about 0.25 mV over a few hundred ns, which is 2% of the step's 11.5 mV change in each of the two windows that the overshoot compares, and a restart with a 1.2 us lead-in read 6.9%. Treat a delay loop overshoot at ss_cold as good to about 3 points.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One block a file, hand-written SPICE subcircuits |
| benches/ | ngspice decks and the shared harness |
| measure/ | Waveform measurements, the jitter estimate, the model bench and the model sweep |
| model/ | The real-number SystemVerilog model of the doubler and its Verilator runner |
| signoff/ | The configurations, the locked limits and the pending list |
| layout/ | The core's layout script, its picture, and the finger joining of its extraction |
| tests/ | Tests of `measure/`, the model, `layout/fingers.py` and the datasheet's generators, the start-up, power-up, crossing and mismatch runs, and the planted faults |
| doc/ | The datasheet with its table and curve generators and curves, the design review and the design notes |
