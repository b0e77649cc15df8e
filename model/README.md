# DAMSEL model

The model is a real-number SystemVerilog description of the whole doubler, stepped once per input cycle in the edge-time domain. In each cycle it computes the limiter's crossings of the input sine, the sense cell's edges, the direct and delayed paths' edges (A and B), the XOR's toggles and both outputs' edges. Both loops then update once. The spectrum of each output is taken from its edge times over the last `window` whole input cycles, as ideal rectangular levels.

| Block | Edges |
|---|---|
| limiter | The threshold u = limiter_threshold + limiter_threshold_slope (ctl1 - limiter_ctl1) gives a rise at T asin(u) / 2 pi and a fall at T / 2 - T asin(u) / 2 pi, each plus limiter_delay. u is held inside (-1, 1) and the record is flagged as clipped |
| sense cell | Limiter edges plus sense_rise or sense_fall. The duty loop senses this cell |
| direct and delayed paths | Limiter edges plus the path table's delays at ctl2, interpolated linearly and held flat outside the table |
| xor | X toggles at every A and B edge, each toggle delayed by the offset of the edge that makes it. The toggles are sorted by phase, so either input may lead |
| output buffer | X edges plus the delay that belongs to the input edge that made each toggle, cml_a_rise, cml_a_fall, cml_b_rise or cml_b_fall (cmos_a_rise to cmos_b_fall), since the XOR's toggles from each input edge differ in shape. With cml_inverts or cmos_inverts set, that output is low while X is high |
| loops | Two one-pole filters, started at the first cycle's duty, an ota current I = limit tanh(gain (s2 - target) / limit), and ctl += I T / C, clamped. The delay loop senses the CMOS output |

## Running it

You build the model with Verilator 5 by `make model`, which writes `build/model/damsel_model`. Run it on a parameter file, or on standard input with `-`:

    build/model/damsel_model params.txt
    build/model/damsel_model - < records.txt

A parameter file holds one or more records, each ending at a line `end`. The last record may omit `end`. Every line is `key = value` in SI units, with duty as a fraction, and `#` starts a comment. Every key below must be given exactly once in each record.

| Keys | Meaning |
|---|---|
| fin | Input frequency |
| cycles, window | Input cycles to run, and the whole cycles at the end over which the spectrum is taken. Both are whole positive numbers and window is less than cycles |
| limiter_threshold, limiter_threshold_slope, limiter_ctl1, limiter_delay | Threshold as a fraction of the input amplitude, its slope against ctl1, the ctl1 at which it holds, and the limiter's delay |
| sense_rise, sense_fall | Sense cell delays |
| path | ctl2, direct_rise, direct_fall, delayed_rise, delayed_fall. Give 2 to 16 lines with ctl2 strictly increasing |
| xor_a_rise, xor_a_fall, xor_b_rise, xor_b_fall | XOR delay after each input edge |
| cml_a_rise, cml_a_fall, cml_b_rise, cml_b_fall, cml_inverts, and the same for cmos | Output buffer delays after the X toggle that each input edge made, and whether each output inverts (0 or 1) |
| duty_gain, duty_target, duty_current_limit, duty_capacitance, duty_pole1, duty_pole2 | Duty loop. The gain is signed, in A per unit of duty |
| ctl1_start, ctl1_min, ctl1_max | ctl1 at the start and its clamps |
| delay_gain, delay_target, delay_current_limit, delay_capacitance, delay_pole1, delay_pole2 | Delay loop |
| ctl2_start, ctl2_min, ctl2_max | ctl2 at the start and its clamps |

fin, the current limits, the capacitances and the poles must be positive, and each start must lie within its clamps. On any fault in the file the runner prints one line on standard error with the file, the line and the key, and exits with status 1. Records before the fault have been printed by then.

## Results

Each record prints one line of `key=value` fields:

    record=1 fin_dbc=38.0147 cml_fin_dbc=38.0147 cmos_fin_dbc=38.0147 f4_dbc=70.0115 ctl1=0.906315789 ctl2=0.695 limiter_duty=0.5 sense_duty=0.5 cmos_duty=0.5 cml_duty=0.5 settled=1 clipped=0

| Field | Meaning |
|---|---|
| fin_dbc | The worse of cml_fin_dbc and cmos_fin_dbc |
| cml_fin_dbc, cmos_fin_dbc | 20 log10(c2 / c1) of that output, where ck is the Fourier coefficient at k f_in over the window |
| f4_dbc | 20 log10(c2 / c4) of the CMOS output |
| ctl1, ctl2 | Loop voltages at the end of the run |
| limiter_duty, sense_duty, cmos_duty, cml_duty | High fraction of each in the last cycle |
| settled | 1 when ctl1 and ctl2 moved less than 1 uV over the last tenth of the cycles and neither sits on a clamp |
| clipped | 1 when the limiter's threshold was ever held inside (-1, 1) |

A spur more than 240 dB below its carrier prints as `inf`, since the edge sums round near 290 dB, and an output without a carrier prints `-inf`. Python's `float` reads both. One record of 4000 cycles takes about 7 ms.
