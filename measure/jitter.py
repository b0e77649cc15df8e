"""Added jitter estimate from .noise at the edge crossings"""

import os
import re
import sys

import numpy as np

from measure import ngspice, waveform
from measure.waveform import MeasureError

# Band, input and run lengths
BAND = (1e4, 2e10)
PER_DECADE = 20
FIN = 200e6
AMPLITUDE = 0.4
ENABLE = 5e-9
SETTLE = 1e-6
CYCLES = 16
HELD_START = 80e-9
HELD_DWELL = 60e-9
HELD_CYCLES = 4
SATURATE = 1.5e-3
SHORT = 1e-3
OPEN = 1e12

# Net names under the harness
LIMITER1 = ("xdut.xlimiter.first_p", "xdut.xlimiter.first_n")
LIMITER = ("xdut.limp", "xdut.limn")
TAPS = {k: (f"xdut.t{k}p", f"xdut.t{k}n") for k in range(1, 7)}
A = ("xdut.xcore.ap", "xdut.xcore.an")
B = ("xdut.xcore.bp", "xdut.xcore.bn")
X = ("xdut.xcore.xp", "xdut.xcore.xn")
CML = ("out_p", "out_n")
OUTBUF = "xdut.xcore.xoutbuf."
# The output buffer's CMOS gates: each gate's net and the gate that drives it
# The CML pair takes a copy of the driver, so both outputs share the path up to gated.
GATES = {"convert": "convert", "square1": "square1", "square2": "square2", "gated": "gated", "driver": "out_cmos",
         "copy": "copy"}
GATE_DRIVES = {"convert": "x", "square1": "convert", "square2": "square1", "gated": "square2", "driver": "gated",
               "copy": "gated"}
CTL1 = "xdut.ctl1"
CTL2 = "xdut.ctl2"


def gate_net(gate):
    net = GATES[gate]
    return (net if net == "out_cmos" else OUTBUF + net, None)


# Slow nodes that move every edge: net and step for the edge moves
SLOW = {"ctl1": (CTL1, 0.01), "ctl2": (CTL2, 0.01), "nbias": ("xdut.nbias", 0.002)}

# The limiter's input, whose slow noise moves every edge through a measured offset-to-edge sensitivity
# Stage 1 has switched by the time its loaded output crosses, so its gain at balance overstates this noise.
# A current into the gate and out of mid moves the input's offset without moving mid, and Rgate with the
# coupling capacitor sets its time constant, so its step dwells longer than a held node's.
GATE = ("xdut.xlimiter.gate", "xdut.xlimiter.mid")
GATE_CURRENT = 1e-6
GATE_DWELL = 200e-9
MOVED = list(SLOW) + ["gate"]

# Control nodes that feed one stage: net, the run that lets them go, the block whose noise they carry
FEEDS = {"ref1": ("xdut.ref1", "limiter1", "duty_loop")}
FEEDS.update({f"th{k}": (f"xdut.th{k}", "delayed", "ladder") for k in range(1, 5)})

# Injection points, each a current into its first net and out of its second
INJECT = {"input": GATE, "first": LIMITER1, "lim": LIMITER, "a": A, "b": B, "x": X}
INJECT.update({f"t{k}": TAPS[k] for k in range(1, 7)})
INJECT.update({gate: gate_net(gate) for gate in GATES if gate != "driver"})
PROBE_STEP = {"input": 1e-7}
REACH = {"input": 2e-4}

# Runs: name, output, injection that sets its crossing; a run owns the group of its name
# The limiter is two stages, each at its own output: stage 1 (limiter1) is slowed by its load capacitors
# and stays linear through its crossing, while stage 2 switches fully, so stage 1's noise taken at the
# limiter's output would be divided by a slope that stage 2's switching has cut short.
RUNS = [("limiter1", LIMITER1, "input"), ("limiter2", LIMITER, "first"), ("d1", TAPS[1], "lim")]
RUNS += [(f"d{k}", TAPS[k], f"t{k - 1}") for k in range(2, 7)]
RUNS += [("direct", A, "lim"), ("delayed", B, None), ("xor_a", X, "a"), ("xor_b", X, "b"), ("outbuf_cml", CML, "copy")]
RUNS += [(f"outbuf_{gate}", gate_net(gate), GATE_DRIVES[gate]) for gate in GATES]
OWNERS = {"xor_a": ["xor"], "xor_b": ["xor"], "delayed": ["delayed", "delayed_weights"]}
DIRECT_PATH = ["limiter1", "limiter2", "direct", "xor_a"]
DELAYED_PATH = ["limiter1", "limiter2", "d1", "d2", "d3", "d4", "d5", "d6", "delayed", "xor_b"]
OUTPUTS = {"cml": [f"outbuf_{gate}" for gate in ("convert", "square1", "square2", "gated", "copy")] + ["outbuf_cml"],
           "cmos": [f"outbuf_{gate}" for gate in ("convert", "square1", "square2", "gated", "driver")]}

# Runs held with their input at its level at the output's crossing in the settled transient
# At that moment the input pair has mostly switched, so pair noise counts less than at balance and the
# tail's noise, common mode at balance, reaches the output. These stages have resistive loads, so the noise
# at a DC operating point stands for the crossing. The converter's and the CMOS gates' outputs are high
# impedance and would rail at a switched input, so they stay at their DC balance. So does the CML output
# stage, whose single-ended drive swings rail to rail and crosses its reference as the output crosses.
REAL = ["limiter1", "limiter2"] + [f"d{k}" for k in range(1, 7)] + ["direct", "xor_a", "xor_b"]

# Single-ended stages whose noise is taken back to their input
# Their outputs slew from rail to rail far more slowly than their DC gain times the input's slope, so
# noise at the output over the output's slope overstates it: a larger load on the converter's output
# raised its term in step with the lower slope. Each is divided instead by its DC gain at balance times
# the slope of its input where that input crosses, as for a comparator.
REFERRED = [f"outbuf_{gate}" for gate in GATES]
DRIVER_RUNS = {gate: f"outbuf_{gate}" for gate in GATES}
DRIVER_RUNS.update({"x": "x"})
CORE_RUNS = [name for name, _, _ in RUNS if name in ("direct", "delayed", "xor_a", "xor_b") or name.startswith("outbuf")]

# Device groups by instance path under xdut; the limiter's two stages and the core's parts come from
# their schematics
LIMITER_STAGE2 = ("outp", "outn", "tail3")
GROUPS = {
    "d1": ("xd1.", "xload1."),
    "d2": ("xd2.",),
    "d3": ("xd3.",),
    "d4": ("xd4.",),
    "d5": ("xd5.",),
    "d6": ("xd6.", "xload6."),
    "bias": ("xbias.",),
    "ladder": ("xladder.",),
    "duty_loop": ("xduty.",),
    "delay_loop": ("xdelay.",),
    "direct": ("xcore.xdirect.",),
    "xor": ("xcore.xxor.",),
}
SHARED = ("bias", "ladder", "duty_loop", "delay_loop")


def owners(run):
    return OWNERS.get(run, [run])


def expression(pair):
    plus, minus = pair
    return f"v({plus})-v({minus})" if minus else f"v({plus})"


def difference(wave, pair):
    plus, minus = pair
    return wave[plus] - wave[minus] if minus else wave[plus]


def trapezoid(value, time):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)))


# Crossings of the settled transient

def crossing_slopes(time, value, level, start, stop):
    """Times and signed slopes of every crossing of level between start and stop."""
    above = value > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    rise = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    moment = time[index] + (level - value[index]) / rise
    keep = (moment >= start) & (moment <= stop)
    return moment[keep], rise[keep]


def edge_slope(slopes):
    """Slope whose inverse is the RMS of the inverse slopes, the one that turns noise into RMS jitter."""
    slopes = np.abs(np.asarray(slopes, dtype=float))
    if slopes.size < 2:
        raise MeasureError("fewer than two crossings to take a slope from")
    if np.any(slopes == 0) or not np.all(np.isfinite(slopes)):
        raise MeasureError("a crossing has no slope")
    return float(1 / np.sqrt(np.mean(slopes ** -2.0)))


def driven_by_first(moments, first, second):
    """For each crossing, whether the latest crossing before it came from first rather than second."""
    result = []
    for moment in moments:
        before_first = first[first <= moment]
        before_second = second[second <= moment]
        if before_first.size == 0 or before_second.size == 0:
            raise MeasureError("a crossing has no driving edge before it")
        result.append(before_first[-1] > before_second[-1])
    return np.array(result, dtype=bool)


def run_level(output, vdd):
    return vdd / 2 if output[1] is None else 0.0


def level_at_crossings(time, output, drive, level, start, stop, keep=None):
    """Mean of drive at the output's crossings of level, with the sign that it has at a rising crossing.

    Where keep picks an XOR's crossings by the input that drove them, the output's direction depends on
    the other input, so the sign is the one that the driving input has while it rises.
    """
    moments, slopes = crossing_slopes(time, output, level, start, stop)
    if keep is not None:
        moments = moments[keep]
        slopes = np.interp(moments, time, np.gradient(drive, time))
    if moments.size < 2:
        raise MeasureError("fewer than two crossings to read a stage's input at")
    return float(np.mean(np.interp(moments, time, drive) * np.sign(slopes)))


def settled_state(time, wave, vdd, start, stop):
    """Slow node levels, slopes and the states at each crossing over [start, stop] of the settled transient."""
    inside = (time >= start) & (time <= stop)
    held = {**{name: net for name, (net, _) in SLOW.items()}, **{name: net for name, (net, _, _) in FEEDS.items()}}
    state = {"levels": {name: float(np.mean(wave[net][inside])) for name, net in held.items()}}
    slopes = {}
    for name, output, _ in RUNS:
        if name not in ("xor_a", "xor_b"):
            slopes[name] = edge_slope(crossing_slopes(time, difference(wave, output), run_level(output, vdd),
                                                      start, stop)[1])

    # split the xor's crossings by the input that drove them
    a_times, _ = crossing_slopes(time, difference(wave, A), 0.0, time[0], stop)
    b_times, _ = crossing_slopes(time, difference(wave, B), 0.0, time[0], stop)
    x_times, x_slopes = crossing_slopes(time, difference(wave, X), 0.0, start, stop)
    by_a = driven_by_first(x_times, a_times, b_times)
    slopes["xor_a"] = edge_slope(x_slopes[by_a])
    slopes["xor_b"] = edge_slope(x_slopes[~by_a])
    slopes["x"] = edge_slope(x_slopes)
    state["slopes"] = slopes

    # each stage's input where its output crosses
    inputs = {}
    for name, output, drive in RUNS:
        if name in REAL and name not in ("xor_a", "xor_b"):
            inputs[name] = level_at_crossings(time, difference(wave, output), difference(wave, INJECT[drive]),
                                              run_level(output, vdd), start, stop)
    inputs["xor_a"] = level_at_crossings(time, difference(wave, X), difference(wave, A), 0.0, start, stop, by_a)
    inputs["xor_b"] = level_at_crossings(time, difference(wave, X), difference(wave, B), 0.0, start, stop, ~by_a)
    state["inputs"] = inputs

    # hold levels at the rising crossings of A and B
    a_rise = waveform.crossings(time, difference(wave, A), 0.0, 1)
    b_rise = waveform.crossings(time, difference(wave, B), 0.0, 1)
    a_rise = a_rise[(a_rise >= start) & (a_rise <= stop)]
    b_rise = b_rise[(b_rise >= start) & (b_rise <= stop)]
    if a_rise.size < 2 or b_rise.size < 2:
        raise MeasureError("A or B rises fewer than twice in the window")
    state["b_at_a"] = float(np.mean(np.interp(a_rise, time, difference(wave, B))))
    state["a_at_b"] = float(np.mean(np.interp(b_rise, time, difference(wave, A))))
    state["taps_at_b"] = {k: float(np.mean(np.interp(b_rise, time, difference(wave, TAPS[k])))) for k in range(2, 7)}

    # sense levels and output duty
    for name in ("xdut.t1p", "xdut.t1n", "out_cmos"):
        state[name] = trapezoid(wave[name][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    state["duty"] = waveform.duty(time, wave["out_cmos"], vdd / 2, start, stop)
    return state


# Edge moves with the slow nodes held

def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g}")
    grid = np.union1d(time[inside], [start, stop])
    return trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def edge_shifts(reference, moved, period):
    """Mean move of each class of edges in moved from the reference edges of the same direction and phase.

    A class is one direction and one phase within the period, so the result holds one value for each
    output edge of an input cycle, rising classes first.
    """
    result = []
    for direction in (1, -1):
        edges = np.asarray(reference[direction], dtype=float)
        if edges.size == 0 or len(moved[direction]) == 0:
            raise MeasureError("a window has no output edges")
        # count phase from just before the first edge, so that no class straddles the period boundary
        origin = edges[0] - period / 16
        base = np.sort((edges - origin) % period)
        cut = np.nonzero(np.diff(base) > period / 8)[0] + 1
        phases = [float(np.mean(group)) for group in np.split(base, cut)]
        if len(phases) > 1 and (phases[0] + period - phases[-1]) <= period / 8:
            raise MeasureError("output edges of one direction sit too close across the period boundary")
        shifts = [[] for _ in phases]
        for moment in moved[direction]:
            offset = ((moment - origin) % period - np.array(phases) + period / 2) % period - period / 2
            nearest = int(np.argmin(np.abs(offset)))
            if abs(offset[nearest]) > period / 8:
                raise MeasureError("an output edge moved by more than an eighth of the period")
            shifts[nearest].append(offset[nearest])
        if any(not values for values in shifts):
            raise MeasureError("a class of output edges is missing from a window")
        result += [float(np.mean(values)) for values in shifts]
    return np.array(result)


def output_edges(time, value, level, start, stop):
    edges = {}
    for direction in (1, -1):
        found = waveform.crossings(time, value, level, direction)
        edges[direction] = found[(found >= start) & (found <= stop)]
    return edges


def held_schedule(period):
    """Moment each slow node and the gate step up and back, and the windows that end 1 ns before each move.

    The held nodes are compared with a base window before the first move. The gate rests for a dwell after
    them and is compared with a window of its own just before it steps, which keeps any drift over the
    held nodes' steps out of its reading.
    """
    steps = {}
    start = HELD_START
    for name in MOVED:
        if name == "gate":
            start += HELD_DWELL
            steps[name] = (start, start + GATE_DWELL)
        else:
            steps[name] = (start, start + HELD_DWELL)
        start = steps[name][1]
    ends = {"base": HELD_START, "gate_rest": steps["gate"][0]}
    ends.update({name: stop for name, (_, stop) in steps.items()})
    windows = {name: (end - 1e-9 - HELD_CYCLES * period, end - 1e-9) for name, end in ends.items()}
    return steps, windows


def held_reference(name):
    return "gate_rest" if name == "gate" else "base"


def held_response(time, wave, vdd, period):
    """Per-volt move of each output edge class and of the sensed levels of both loops, for each slow node and the gate.

    A held node moves by its own step; the gate's move is read as the change of its offset from mid over
    whole cycles.
    """
    _, windows = held_schedule(period)
    edges = {name: output_edges(time, wave["out_cmos"], vdd / 2, *window) for name, window in windows.items()}
    sense = difference(wave, TAPS[1])
    offset = difference(wave, GATE)
    result = {"sensitivity": {}, "sensed": {},
              "duty": waveform.duty(time, wave["out_cmos"], vdd / 2, *windows["base"])}
    for name in MOVED:
        window, reference = windows[name], windows[held_reference(name)]
        if name == "gate":
            step = window_mean(time, offset, *window) - window_mean(time, offset, *reference)
            if abs(step) < 1e-4:
                raise MeasureError(f"the gate's offset moved by {step * 1e3:.3g} mV only")
            result["gate_step"] = step
        else:
            step = SLOW[name][1]
        result["sensitivity"][name] = edge_shifts(edges[held_reference(name)], edges[name], period) / step
        result["sensed"][name] = tuple((window_mean(time, value, *window) - window_mean(time, value, *reference)) / step
                                       for value in (sense, wave["out_cmos"]))
    result["gain1"] = result["sensed"]["ctl1"][0]
    result["gain2"] = result["sensed"]["ctl2"][1]
    return result


def closed_loop_moves(held, complement):
    """Edge class moves per volt of each slow node once both loops have answered, at each frequency.

    A slow node moves the edges directly and the sensed level of each loop; the duty loop then moves
    ctl1 by K_n1 / K_1 times its complementary sensitivity, and the delay loop ctl2 likewise.
    """
    moves = {}
    for name in held["sensitivity"]:
        direct = held["sensitivity"][name][None, :]
        duty = held["sensed"][name][0] / held["gain1"] * complement["duty"][:, None]
        delay = held["sensed"][name][1] / held["gain2"] * complement["delay"][:, None]
        moves[name] = direct - duty * held["sensitivity"]["ctl1"][None, :] - delay * held["sensitivity"]["ctl2"][None, :]
    return moves


# Noise spectra

def integrate(frequency, density, low=BAND[0], high=BAND[1]):
    """Integral of a power spectral density over [low, high], exact for a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise MeasureError("a spectrum needs matching frequency and density arrays")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a spectrum must rise in frequency and hold finite, non-negative densities")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    f0, f1, s0, s1 = frequency[:-1], frequency[1:], density[:-1], density[1:]
    start, stop = np.maximum(f0, low), np.minimum(f1, high)
    used = stop > start
    f0, f1, s0, s1, start, stop = (part[used] for part in (f0, f1, s0, s1, start, stop))

    # power law between points, straight line where a density is zero
    power = (s0 > 0) & (s1 > 0)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        rise = np.log(np.where(power, s1, 1.0) / np.where(power, s0, 1.0)) / np.log(f1 / f0) + 1
        flat = np.abs(rise) < 1e-9
        law = np.where(flat, s0 * f0 * np.log(stop / start),
                       s0 * f0 * ((stop / f0) ** rise - (start / f0) ** rise) / np.where(flat, 1, rise))
    line = 0.5 * (s0 + (s1 - s0) * (start - f0) / (f1 - f0) + s0 + (s1 - s0) * (stop - f0) / (f1 - f0)) * (stop - start)
    total = np.sum(np.where(power, law, line))
    if not np.isfinite(total):
        raise MeasureError("a spectrum does not integrate to a finite value")
    return float(total)


def device_spectra(names, data):
    """Frequency, {device path: density in V^2/Hz} and the output density from a noise spectrum plot."""
    if not names or names[0] != "frequency":
        raise MeasureError("noise spectrum does not start with frequency")
    columns = {name: data[:, index].real for index, name in enumerate(names)}
    if "onoise_spectrum" not in columns:
        raise MeasureError("noise spectrum has no onoise_spectrum")
    sources = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    source_set = set(sources)

    # keep each device's total, drop its components
    totals = {}
    for name in sources:
        parts = re.split(r"([._])", name)
        prefixes = ["".join(parts[:end]) for end in range(1, len(parts) - 1, 2)]
        if any(prefix in source_set for prefix in prefixes):
            continue
        match = re.match(r"onoise[._](?:[a-z]\.)?(.+)$", name)
        if not match:
            raise MeasureError(f"unparsed noise source {name}")
        totals[match.group(1)] = columns[name] ** 2
    if not totals:
        raise MeasureError("noise spectrum holds no device")
    output = columns["onoise_spectrum"] ** 2
    summed = np.sum(list(totals.values()), axis=0)
    if not np.allclose(summed, output, rtol=0.01, atol=1e-3 * output.max()):
        raise MeasureError("device noise does not add up to the output noise")
    return columns["frequency"], totals, output


def group_density(totals, prefixes, scope="xdut."):
    """Summed density and count of the devices under scope whose paths start with one of prefixes."""
    chosen = [path for path in totals if any(path.startswith(scope + prefix) for prefix in prefixes)]
    if not chosen:
        return None, 0
    return np.sum([totals[path] for path in chosen], axis=0), len(chosen)


def check_claimed(totals, groups, scope="xdut."):
    """Fail on a device under scope that no group claims, on one claimed twice, or on a group that claims nothing."""
    for path in totals:
        if path.startswith(scope):
            claims = [group for group, members in groups.items()
                      if any(path.startswith(scope + prefix) for prefix in members)]
            if len(claims) != 1:
                raise MeasureError(f"device {path} belongs to {len(claims)} jitter groups")
    for group, members in groups.items():
        if group_density(totals, members, scope)[1] == 0:
            raise MeasureError(f"no device matches group {group} ({', '.join(members)})")


# Loops

def resample(frequency, value, target):
    """Values on a new frequency grid, interpolated in log frequency."""
    if target[0] < frequency[0] * (1 - 1e-9) or target[-1] > frequency[-1] * (1 + 1e-9):
        raise MeasureError("the loop transfer does not cover the noise band")
    return np.interp(np.log(target), np.log(frequency), value)


def loop_gain(transfer, gain):
    """Loop gain L for 1 / (1 + L) from the filter's transfer to ctl and the plant's DC gain back to the sense."""
    loop = -gain * np.asarray(transfer)
    if not -135 < np.degrees(np.angle(loop[0])) < 45:
        raise MeasureError("the loop measures as positive feedback at the lowest frequency")
    return loop


def crossover(frequency, loop):
    """Unity-gain frequency and phase margin in degrees."""
    magnitude = np.abs(loop)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] < 1 or below.size == 0:
        raise MeasureError("the loop gain never crosses unity in the band")
    index = below[0]
    fraction = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    unity = float(np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1])))
    phase = np.unwrap(np.angle(loop))
    margin = 180 + np.degrees(np.interp(np.log(unity), np.log(frequency), phase))
    return unity, float(margin)


# Interpolator shares and chain weights

def tap_shares(levels):
    """Current share of taps 2 to 6 from B with every tap high, then with taps k and later low, k = 2..6."""
    high, *flipped = levels
    if len(flipped) != 5 or high <= 0:
        raise MeasureError("tap shares need B with every tap high (positive) and five flips")
    below = [(1 + level / high) / 2 for level in flipped] + [1.0]
    shares = {k: below[k - 1] - below[k - 2] for k in range(2, 7)}
    if abs(below[0]) > 0.02 or min(shares.values()) < -0.02:
        raise MeasureError(f"tap shares out of range: {shares}")
    return {k: max(0.0, value) for k, value in shares.items()}


def chain_weights(shares):
    """Weight of each chain cell's jitter at B: one up to the first tap with current, then the share left."""
    return {j: float(sum(shares[k] for k in range(max(j, 2), 7))) for j in range(1, 7)}


def transition_taps(shares, targets, least=0.01):
    """Taps with current, the one nearest mid-swing at B's crossing first."""
    active = [k for k in range(2, 7) if shares[k] > least]
    if not active:
        raise MeasureError("no tap carries current")
    return sorted(active, key=lambda k: abs(targets[k]))


# Root finding on one injected current

def find_root(function, start, step, tolerance, reach, calls=40):
    """Root of a monotonic function of one variable within reach of start, from a first probe of step."""
    x0, y0 = start, function(start)
    if abs(y0) <= tolerance:
        return x0, y0
    x1, y1 = start + step, function(start + step)
    used = 2
    span = abs(step)
    tried = {start, start + step}

    # extrapolate toward a sign change, widening both ways where the response is flat
    while np.sign(y1) == np.sign(y0):
        if abs(y1) <= tolerance:
            return x1, y1
        if used >= calls:
            raise MeasureError("no sign change found for an injected current")
        guess = None
        if abs(y1 - y0) > 1e-9 * max(abs(y0), abs(y1)):
            guess = x1 - y1 * (x1 - x0) / (y1 - y0)
            guess = x1 + float(np.clip(guess - x1, -8 * abs(x1 - x0), 8 * abs(x1 - x0)))
            guess = float(np.clip(guess, start - reach, start + reach))
        if guess is None or guess in tried:
            span *= 4
            if span > 4 * reach:
                raise MeasureError(f"no sign change within {reach:g} A of the start")
            guess = float(np.clip(start + span if used % 2 == 0 else start - span, start - reach, start + reach))
        tried.add(guess)
        x0, y0 = x1, y1
        x1, y1 = guess, function(guess)
        used += 1

    # close the bracket by the Illinois method
    low, y_low, high, y_high = x0, y0, x1, y1
    side = 0
    while used < calls:
        x = (low * y_high - high * y_low) / (y_high - y_low)
        y = function(x)
        used += 1
        if abs(y) <= tolerance:
            return x, y
        if np.sign(y) == np.sign(y_high):
            high, y_high = x, y
            if side == 1:
                y_low /= 2
            side = 1
        else:
            low, y_low = x, y
            if side == -1:
                y_high /= 2
            side = -1
    raise MeasureError(f"an injected current did not converge within {calls} operating points")


# Paths and totals

def path_variance(terms, path, weights):
    """Sum over the path's runs of the squared jitter terms, each run scaled by its weight."""
    missing = [run for run in path if run not in terms]
    if missing:
        raise MeasureError(f"no jitter figure for {', '.join(missing)}")
    return float(sum(weights.get(run, 1.0) ** 2 * sum(value ** 2 for value in terms[run].values()) for run in path))


def added_jitter(direct, delayed, nodes):
    """RMS over all output edges: half come through each path, and the slow nodes move every edge."""
    values = [direct, delayed, *nodes]
    if any(value < 0 or not np.isfinite(value) for value in values):
        raise MeasureError("jitter variances must be finite and not negative")
    return float(np.sqrt((direct + delayed) / 2 + sum(nodes)))


def worst(figures):
    """Name and value of the largest figure."""
    if not figures:
        raise MeasureError("no figure to pick from")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# Netlists

def is_transistor(model):
    return "fet" in model


def limiter_groups(root):
    """The limiter's devices by stage: stage 2 is every device on its outputs or its tail, stage 1 the rest."""
    limiter = ngspice.read_netlist(os.path.join(root, "spice", "limiter.spice")).get("limiter")
    if limiter is None:
        raise MeasureError("spice/limiter.spice lacks its subcircuit")
    second = sorted(name for name, nodes, _ in limiter[1] if set(nodes) & set(LIMITER_STAGE2))
    inputs = {net.split(".")[-1] for net in GATE}
    network = sorted(name for name, nodes, model in limiter[1]
                     if name not in second and not is_transistor(model) and set(nodes[:2]) & inputs)
    first = sorted(name for name, _, _ in limiter[1] if name not in second and name not in network)
    if not first or not second or not network:
        raise MeasureError("the limiter's devices do not split into its input network and two stages")
    return {"limiter1": tuple(f"xlimiter.{name}." for name in first),
            "limiter2": tuple(f"xlimiter.{name}." for name in second),
            "limiter_input": tuple(f"xlimiter.{name}." for name in network)}


def core_groups(root):
    """Device groups of the core's parts from the schematic under spice/."""
    core = ngspice.read_netlist(os.path.join(root, "spice", "core.spice")).get("core")
    interp = ngspice.read_netlist(os.path.join(root, "spice", "interp.spice")).get("interp")
    outbuf = ngspice.read_netlist(os.path.join(root, "spice", "outbuf.spice")).get("outbuf")
    if core is None or interp is None or outbuf is None:
        raise MeasureError("spice/core.spice, interp.spice or outbuf.spice lacks its subcircuit")
    instances = {name: nodes for name, nodes, _ in core[1]}
    for name in ("xdirect", "xdelayed", "xxor", "xoutbuf"):
        if name not in instances:
            raise MeasureError(f"the core schematic has no instance {name}")

    # delayed interpolator: devices on B carry the signal, the rest set the tap weights
    if len(instances["xdelayed"]) != len(interp[0]):
        raise MeasureError("cannot match the delayed interpolator's ports")
    outputs = {port for port, net in zip(interp[0], instances["xdelayed"]) if net in ("bp", "bn")}
    if len(outputs) != 2:
        raise MeasureError("the delayed interpolator does not drive bp and bn")
    signal = [name for name, nodes, _ in interp[1] if outputs & set(nodes)]
    weights = [name for name, _, _ in interp[1] if name not in signal]
    if not signal or not weights:
        raise MeasureError("the delayed interpolator's devices do not split into signal and weights")
    groups = {"delayed": tuple(f"xcore.xdelayed.{name}." for name in signal),
              "delayed_weights": tuple(f"xcore.xdelayed.{name}." for name in weights)}

    # output buffer: the CML driver, then each CMOS gate by the devices that drive its net
    if len(instances["xoutbuf"]) != len(outbuf[0]):
        raise MeasureError("cannot match the output buffer's ports")
    ports = dict(zip(outbuf[0], instances["xoutbuf"]))
    cml_nets = {port for port, net in ports.items() if net in ("out_p", "out_n")}
    if len(cml_nets) != 2:
        raise MeasureError("the output buffer does not drive out_p and out_n")
    supplies = {port for port, net in ports.items() if net in ("vdd", "vss")}
    nets = {net for _, nodes, _ in outbuf[1] for net in nodes} | set(outbuf[0])
    gate_nets = [next((port for port, net in ports.items() if net == gate), gate) for gate in GATES.values()]
    missing = [gate for gate in gate_nets if gate not in nets]
    if missing:
        raise MeasureError(f"the output buffer has no net {missing[0]}")

    def driving(targets):
        """Devices whose channel, or whose resistor body, ends on targets, followed through their sources."""
        chosen = set()
        targets = set(targets)
        while True:
            found = {name for name, nodes, model in outbuf[1]
                     if (set(nodes[:3:2]) if is_transistor(model) else set(nodes[:2])) & targets}
            grown = targets | {nodes[2] for name, nodes, model in outbuf[1]
                               if name in found and is_transistor(model)} - supplies
            if found == chosen and grown == targets:
                return chosen
            chosen, targets = found, grown

    # the CML pair's fixed side and every passive part behind it belong to the CML stage
    parts = {"outbuf_cml": driving(cml_nets)}
    fixed = {nodes[1] for name, nodes, model in outbuf[1] if name in parts["outbuf_cml"] and is_transistor(model)}
    fixed -= set(outbuf[0]) | set(gate_nets)
    while True:
        passive = {name for name, nodes, model in outbuf[1] if not is_transistor(model) and set(nodes[:2]) & fixed}
        grown = fixed | {net for name, nodes, _ in outbuf[1] if name in passive for net in nodes[:2]} - supplies
        if grown == fixed:
            break
        fixed = grown
    parts["outbuf_cml"] |= passive
    for gate, net in zip(list(GATES)[1:], gate_nets[1:]):
        parts[f"outbuf_{gate}"] = {name for name, nodes, model in outbuf[1]
                                   if is_transistor(model) and nodes[0] == net}
        sources = {outbuf[1][[n for n, _, _ in outbuf[1]].index(name)][1][2] for name in parts[f"outbuf_{gate}"]}
        parts[f"outbuf_{gate}"] |= {name for name, nodes, model in outbuf[1]
                                    if is_transistor(model) and nodes[0] in sources - supplies}
    claimed = set().union(*parts.values())
    parts[f"outbuf_{list(GATES)[0]}"] = {name for name, _, _ in outbuf[1] if name not in claimed}
    for part, members in parts.items():
        if not members:
            raise MeasureError(f"no output buffer device falls in {part}")
        groups[part] = tuple(f"xcore.xoutbuf.{name}." for name in sorted(members))
    return groups


def shared_loads(root):
    """Runs at which each shared block hangs on the run's output nets."""
    damsel = ngspice.read_netlist(os.path.join(root, "spice", "damsel.spice")).get("damsel")
    if damsel is None:
        raise MeasureError("spice/damsel.spice has no subcircuit damsel")
    nodes = {name: set(members) for name, members, _ in damsel[1]}
    loads = {}
    for group in SHARED:
        instance = GROUPS[group][0].rstrip(".")
        if instance not in nodes:
            raise MeasureError(f"damsel has no instance {instance}")
        loads[group] = [name for name, output, _ in RUNS
                        if {net.replace("xdut.", "") for net in output if net} & nodes[instance]]
    return loads


def core_is_hierarchical(circuits):
    if "core" not in circuits:
        raise MeasureError("the netlist has no subcircuit core")
    models = {model for _, _, model in circuits["core"][1]}
    return {"interp", "xor", "outbuf"} <= models


def schematic_core_netlist(netlist, root, folder):
    """The netlist with the core's subcircuit taken from the schematic under spice/."""
    with open(netlist) as handle:
        text = handle.read()
    with open(os.path.join(root, "spice", "core.spice")) as handle:
        core = handle.read()
    swapped, count = re.subn(r"(?ims)^\.subckt\s+core\b.*?^\.ends\b[^\n]*", lambda _: core, text)
    if count != 1:
        raise MeasureError("cannot find the core's subcircuit in the netlist")
    path = os.path.join(folder, "schematic_core.spice")
    with open(path, "w") as handle:
        handle.write(swapped)
    return path


def present(circuits, net):
    return net is None or not net.startswith("xdut.") or ngspice.net_exists(circuits, "damsel", net[len("xdut."):])


# Decks

def deck_front(root, header, netlist, enable_dc):
    return [
        "DAMSEL jitter run",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/duty_loop.spice",
        f".include {root}/spice/delay_loop.spice",
        f".include {root}/spice/damsel.spice",
        f".param fin={FIN:g} amp={AMPLITUDE:g} ten={ENABLE:g}",
        f".include {root}/benches/harness.inc",
        f".param endc={enable_dc}",
    ]


def stage_lines(levels, known, rename=str):
    """Noise reference, holds of the slow nodes and feeds, and the injections, with nets named as the netlist does."""
    lines = ["Vsine source 0 dc 0 ac 1"]
    lines += [f"Vhold_{name} {net} 0 dc {levels[name]:.6f}" for name, (net, _) in SLOW.items()]
    for name, (net, _, _) in FEEDS.items():
        lines += [f"Vhold_{name} hold_{name} 0 dc {levels[name]:.6f}",
                  f"Rhold_{name} {net} hold_{name} {SHORT:g} noisy=0"]
    for name, (plus, minus) in INJECT.items():
        plus, minus = rename(plus), rename(minus) if minus else None
        if not (present(known, plus) and present(known, minus)):
            raise MeasureError(f"the netlist has no net for the injection {name}")
        lines.append(f"Iinj_{name} {minus or 0} {plus} dc 0")
    return lines


def sweep():
    return f"dec {PER_DECADE} {BAND[0]:g} {BAND[1] * 1.2:g}"


class Stages:
    """Stage operating points and their noise, in one ngspice session."""

    def __init__(self, session, folder, tag, rename=str):
        self.session = session
        self.folder = folder
        self.tag = tag
        self.rename = rename
        self.currents = {}
        self.gains = {}

    def named(self, pair):
        plus, minus = pair
        return (self.rename(plus), self.rename(minus) if minus else None)

    def set(self, name, value):
        self.session.send(f"alter iinj_{name} dc = {value:.10e}")
        self.currents[name] = value

    def level(self, output):
        self.session.send("destroy all", "op")
        return self.session.values(expression(self.named(output)))[0]

    def solve(self, name, output, target, tolerance=2e-4):
        def response(current):
            self.set(name, current)
            return self.level(output) - target
        current, residual = find_root(response, self.currents.get(name, 0.0), PROBE_STEP.get(name, 1e-5), tolerance,
                                      REACH.get(name, 2 * SATURATE))
        self.set(name, current)
        return current, residual

    def gain(self, name, drive, output):
        """Small-signal gain from the drive's net to the output, by a current step each way at the drive."""
        start = self.currents.get(name, 0.0)
        step = 1e-7
        for _ in range(4):
            levels = []
            for current in (start + step, start - step):
                self.set(name, current)
                levels.append((self.level(drive), self.level(output)))
            self.set(name, start)
            moved = levels[0][0] - levels[1][0]
            answer = levels[0][1] - levels[1][1]
            if abs(answer) <= 0.02 and moved != 0:
                return answer / moved
            step /= 10
        raise MeasureError(f"no small-signal gain from {name}: its output moves {answer:.3g} V for {moved:.3g} V")

    def reset(self, keep):
        for name, value in list(self.currents.items()):
            if value != keep.get(name, 0.0):
                self.set(name, keep.get(name, 0.0))

    def noise(self, run, output):
        """Device densities at output, checked against ngspice's own total."""
        plus, minus = self.named(output)
        self.session.send("destroy all", f"noise v({plus}{',' + minus if minus else ''}) vsine {sweep()} 1")
        total = self.session.values("onoise_total")[0]
        path = os.path.join(self.folder, f"{self.tag}_{run}.raw")
        self.session.send(f"setplot {self.session.plot_named('Noise Spectral Density')}", f"write {path}")
        frequency, totals, density = device_spectra(*ngspice.read_raw(path))
        os.remove(path)
        if not np.isclose(integrate(frequency, density, frequency[0], frequency[-1]), total ** 2, rtol=0.02):
            raise MeasureError(f"noise of run {run} does not integrate to ngspice's total")
        return frequency, totals


def zero_b(stages, shares, targets, tolerance):
    """Hold every tap at its level at B's crossing, then trim the first tap with current that brings B to zero.

    B settles ahead of the transient's crossing once its taps are held, so one tap with current has to move,
    the one nearest mid-swing first. Each trial re-holds the later taps with current, which that tap drives.
    """
    taps = transition_taps(shares, targets)
    for k in range(2, 7):
        stages.solve(f"t{k}", TAPS[k], targets[k], 1e-3)
    for tap in taps:
        later = [k for k in taps if k > tap]

        def response(current):
            stages.set(f"t{tap}", current)
            for k in later:
                stages.solve(f"t{k}", TAPS[k], targets[k], 1e-3)
            return stages.level(B)

        try:
            find_root(response, stages.currents[f"t{tap}"], PROBE_STEP.get(f"t{tap}", 1e-5), tolerance, 2 * SATURATE)
            return tap
        except MeasureError:
            for k in range(tap, 7):
                stages.solve(f"t{k}", TAPS[k], targets[k], 1e-3)
    raise MeasureError("no tap with current brings B to its crossing")


def stage_runs(stages, state, vdd, runs, shares=None):
    """Each run's stage at its crossing: {run: (frequency, densities)} and the tap shares."""
    print(f"jitter: {stages.tag}: zero the limiter for the base point", flush=True)
    stages.solve("input", LIMITER, 0.0)
    base = dict(stages.currents)

    # tap shares from B with the taps switched
    if shares is None:
        stages.set("t1", SATURATE)
        levels = [stages.level(B)]
        for k in range(2, 7):
            stages.set(f"t{k}", -SATURATE)
            levels.append(stages.level(B))
            stages.set(f"t{k}", 0.0)
        shares = tap_shares(levels)
        stages.reset(base)

    spectra = {}
    for name, output, drive in RUNS:
        if name not in runs:
            continue
        print(f"jitter: {stages.tag}: {name} at its crossing", flush=True)
        released = [feed for feed, (_, run, _) in FEEDS.items() if run == name]
        for feed in released:
            stages.session.send(f"alter rhold_{feed} = {OPEN:g}")
        # the output at its crossing, or the input at its level there
        held, target = output, run_level(output, vdd)
        tolerance = 2e-4 if output[1] else 0.01
        if name == "delayed":
            zero_b(stages, shares, state["taps_at_b"], tolerance)
        elif name == "xor_a":
            stages.solve("b", B, state["b_at_a"], 1e-3)
            held, target, tolerance = A, state["inputs"][name], 1e-3
            stages.solve("a", A, target, tolerance)
        elif name == "xor_b":
            stages.solve("a", A, state["a_at_b"], 1e-3)
            held, target, tolerance = B, state["inputs"][name], 1e-3
            stages.solve("b", B, target, tolerance)
        elif name in REAL:
            held, target, tolerance = INJECT[drive], state["inputs"][name], 1e-3
            stages.solve(drive, held, target, tolerance)
        else:
            stages.solve(drive, output, target, tolerance)
        residual = stages.level(held) - target
        if abs(residual) > tolerance:
            raise MeasureError(f"run {name} left {'its output' if held is output else 'its input'} "
                               f"{residual:.3g} V from its level at the crossing")
        if name in REFERRED:
            stages.gains[name] = stages.gain(drive, INJECT[drive], output)
        spectra[name] = stages.noise(name, output)
        for feed in released:
            stages.session.send(f"alter rhold_{feed} = {SHORT:g}")
        stages.reset(base)
    return spectra, shares


def loop_runs(session, folder):
    """Filter transfers to ctl1 and ctl2, and the noise densities at each slow node."""
    transfers = []
    for plus, minus, cmos, sense, ctl in ((0.5, 0.5, 0, "v(xdut.t1p)-v(xdut.t1n)", CTL1),
                                          (0, 0, 1, "v(out_cmos)", CTL2)):
        path = os.path.join(folder, f"transfer_{ctl.split('.')[-1]}.raw")
        session.send(f"alter @vsensep[acmag] = {plus}", f"alter @vsensen[acmag] = {minus}",
                     f"alter @vsensecmos[acmag] = {cmos}", "destroy all", f"ac {sweep()}",
                     f"let transfer = v({ctl})/({sense})", f"write {path} transfer")
        names, data = ngspice.read_raw(path)
        if names != ["frequency", "transfer"]:
            raise MeasureError(f"unexpected vectors in {path}")
        transfers.append((data[:, 0].real, data[:, 1]))
    densities = {}
    nodes = {name: f"v({net})" for name, (net, _) in SLOW.items()}
    nodes["gate"] = f"v({GATE[0]},{GATE[1]})"
    for name, node in nodes.items():
        session.send("destroy all", f"noise {node} vsensep {sweep()} 1")
        path = os.path.join(folder, f"node_{name}.raw")
        session.send(f"setplot {session.plot_named('Noise Spectral Density')}", f"write {path}")
        frequency, totals, _ = device_spectra(*ngspice.read_raw(path))
        os.remove(path)
        densities[name] = (frequency, {device: value for device, value in totals.items() if device.startswith("xdut.")})
    return transfers, densities


def effective_slopes(slopes, gains):
    """Each run's slope for its noise: its output's, or its gain times its input's for a referred stage."""
    result = dict(slopes)
    for name in REFERRED:
        if name not in gains:
            continue
        drive = dict((run, drive) for run, _, drive in RUNS)[name]
        result[name] = abs(gains[name]) * slopes[DRIVER_RUNS[drive]]
        if not result[name] > 0:
            raise MeasureError(f"run {name} has no gain from its input")
    return result


def run_terms(spectra, slopes, groups, shaping, loads):
    """Jitter of each counted group at each run, and each run's largest devices, in seconds."""
    terms = {}
    largest = {}
    for name, _, _ in RUNS:
        if name not in spectra:
            continue
        frequency, totals = spectra[name]
        counted = owners(name) + [group for group in SHARED if name in loads[group]]
        counted += [group for _, run, group in FEEDS.values() if run == name and group not in counted]
        terms[name] = {}
        devices = {}
        for group in counted:
            density, count = group_density(totals, groups[group])
            if count == 0:
                raise MeasureError(f"run {name}: no device matches group {group}")
            shape = np.ones_like(frequency)
            if name in ("limiter1", "limiter2"):
                shape = shaping["duty"]
            elif group in ("delayed_weights", "ladder"):
                shape = shaping["delay"]
            terms[name][group] = np.sqrt(integrate(frequency, density * shape)) / slopes[name]
            for path, value in totals.items():
                if any(path.startswith("xdut." + prefix) for prefix in groups[group]):
                    device = path[len("xdut."):].rsplit(".", 1)[0]
                    devices[device] = devices.get(device, 0.0) + integrate(frequency, value * shape)
        ranked = sorted(devices.items(), key=lambda item: -item[1])[:3]
        largest[name] = [(device, np.sqrt(value) / slopes[name]) for device, value in ranked]
    return terms, largest


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not all([folder, header, netlist, vdd_text]):
        print("jitter: SIGNOFF_DIR, _HEADER, _NETLIST and _VDD must be set", file=sys.stderr)
        return 2
    sessions = []
    try:
        report = estimate(os.getcwd(), folder, header, netlist, float(vdd_text), sessions)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"jitter: failed: {error}", file=sys.stderr)
        return 1
    finally:
        for session in sessions:
            session.close()
    for name, value in report:
        print(f"{name} = {value:.4g}")
    return 0


def open_session(sessions, lines, folder, name):
    session = ngspice.Session("\n".join(lines), folder, name)
    sessions.append(session)
    return session


def close_session(sessions, session):
    session.close()
    sessions.remove(session)


def flat_name(net):
    """A core net's name in the flat extracted core, where x1/n becomes x1_n."""
    prefix = "xdut.xcore."
    if not net.startswith(prefix):
        return net
    return prefix + net[len(prefix):].replace(".", "_")


def settle(root, folder, header, netlist, vdd, hierarchical=True):
    """Closed-loop transient from enable and the state it settles to."""
    period = 1 / FIN
    stop = ENABLE + SETTLE + CYCLES * period
    nets = [CTL1, CTL2, "xdut.t1p", "xdut.t1n", "out_cmos"] + [net for net, _ in SLOW.values()] + list(GATE)
    nets += [net for net, _, _ in FEEDS.values()]
    nets += [net for _, output, _ in RUNS for net in output if net]
    nets += [net for k in range(2, 7) for net in TAPS[k]]
    nets = list(dict.fromkeys(nets))
    probes = " ".join(f"v({net if hierarchical else flat_name(net)})" for net in nets)
    print(f"jitter: settled transient, {stop * 1e6:.3g} us with both loops closed", flush=True)
    ngspice.run_batch("\n".join(deck_front(root, header, netlist, 0) + [
        f"Vsine source 0 sin(0 {AMPLITUDE:g} {FIN:g})", ".control", "set num_threads=1", f"save {probes}",
        f"tran 2p {stop:.6g} 0 50p", f"wrdata settled.txt {probes}", ".endc", ".end", ""]), folder, "settled")
    time, wave = waveform.load(os.path.join(folder, "settled.txt"), nets)
    return settled_state(time, wave, vdd, stop - CYCLES * period, stop)


HELD_NETS = ["out_cmos", "xdut.t1p", "xdut.t1n"] + list(GATE)


def hold_lines(levels, steps=None):
    """Sources that hold each slow node, stepping each in turn and then the gate's offset where steps are given."""
    lines = []
    for name, (net, step) in SLOW.items():
        low = levels[name]
        if steps is None:
            lines.append(f"Vhold_{name} {net} 0 dc {low:.6f}")
            continue
        up, down = steps[name]
        lines.append(f"Vhold_{name} {net} 0 pwl(0 {low:.6f} {up:.6g} {low:.6f} {up + 1e-9:.6g} {low + step:.6f} "
                     f"{down:.6g} {low + step:.6f} {down + 1e-9:.6g} {low:.6f})")
    if steps is not None:
        up, down = steps["gate"]
        lines.append(f"Ishift_gate {GATE[1]} {GATE[0]} pwl(0 0 {up:.6g} 0 {up + 1e-9:.6g} {GATE_CURRENT:g} "
                     f"{down:.6g} {GATE_CURRENT:g} {down + 1e-9:.6g} 0)")
    return lines


def start_hold(root, folder, header, netlist, vdd, levels):
    """Start, in the background, a transient from an enabled start with the slow nodes held and moved in turn."""
    steps, windows = held_schedule(1 / FIN)
    probes = " ".join(f"v({net})" for net in HELD_NETS)
    print("jitter: held transient, each slow node moved in turn, in the background", flush=True)
    return ngspice.Batch("\n".join(deck_front(root, header, netlist, 1) + [
        f"Vsine source 0 sin(0 {AMPLITUDE:g} {FIN:g})"] + hold_lines(levels, steps) + [
        ".control", "set num_threads=1", f"alter @ven[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]", f"save {probes}",
        f"tran 2p {windows['gate'][1] + 1e-9:.6g} 0 10p", f"wrdata held.txt {probes}", ".endc", ".end", ""]),
        folder, "held")


def finish_hold(batch, folder, vdd):
    batch.finish()
    time, wave = waveform.load(os.path.join(folder, "held.txt"), HELD_NETS)
    return held_response(time, wave, vdd, 1 / FIN)


def estimate(root, folder, header, netlist, vdd, sessions):
    """Every figure of the estimate as (name, value), in print order."""
    circuits = ngspice.read_netlist(netlist)
    circuits.update(ngspice.read_netlist(os.path.join(root, "spice", "damsel.spice")))
    hierarchical = core_is_hierarchical(circuits)
    split_netlist = netlist if hierarchical else schematic_core_netlist(netlist, root, folder)
    split_circuits = ngspice.read_netlist(split_netlist)
    split_circuits.update(ngspice.read_netlist(os.path.join(root, "spice", "damsel.spice")))
    nets = [net for pair in INJECT.values() for net in pair] + [net for net, _ in SLOW.values()]
    nets += [net for net, _, _ in FEEDS.values()]
    nets += [net for _, output, _ in RUNS for net in output]
    for net in nets:
        if not present(split_circuits, net):
            raise MeasureError(f"net {net} is not in the netlist")
    groups = dict(GROUPS)
    groups.update(limiter_groups(root))
    groups.update(core_groups(root))
    loads = shared_loads(root)

    # settle both loops, then move each slow node with the loops held
    state = settle(root, folder, header, netlist, vdd, hierarchical)
    levels = state["levels"]
    print(f"jitter: settled at ctl1 {levels['ctl1']:.4f} V, ctl2 {levels['ctl2']:.4f} V, "
          f"output duty {state['duty'] * 100:.2f}%", flush=True)
    batch = start_hold(root, folder, header, netlist, vdd, levels)
    sessions.append(batch)

    # loop filters and the slow nodes' noise, each loop opened at its sense input
    print("jitter: loop transfers and slow node noise", flush=True)
    session = open_session(sessions, deck_front(root, header, netlist, 1) + [
        "Vsine source 0 dc 0",
        f"Lhold1 {CTL1} hold1 1e9", f"Vhold1 hold1 0 dc {levels['ctl1']:.6f}",
        f"Lhold2 {CTL2} hold2 1e9", f"Vhold2 hold2 0 dc {levels['ctl2']:.6f}",
        f"Vsensep xdut.t1p 0 dc {state['xdut.t1p']:.6f} ac 0",
        f"Vsensen xdut.t1n 0 dc {state['xdut.t1n']:.6f} ac 0 180",
        f"Vsensecmos out_cmos 0 dc {state['out_cmos']:.6f} ac 0", ".end", ""], folder, "loops")
    transfers, node_noise = loop_runs(session, folder)
    close_session(sessions, session)

    # every stage at its own crossing with the slow nodes held
    def stage_deck(path, known, rename=str):
        return deck_front(root, header, path, 1) + stage_lines(levels, known, rename) + [".end", ""]

    session = open_session(sessions, stage_deck(split_netlist, split_circuits), folder, "stages")
    stages = Stages(session, folder, "stages")
    spectra, shares = stage_runs(stages, state, vdd, [name for name, _, _ in RUNS])
    close_session(sessions, session)
    # the core's runs again on the extracted core, whose inner nets are named flat
    whole = spectra
    if not hierarchical:
        for name, output, drive in RUNS:
            if name in CORE_RUNS:
                for net in list(output) + list(INJECT[drive] if drive else ()):
                    if net and not present(circuits, flat_name(net)):
                        raise MeasureError(f"run {name}: the extracted core has no net {flat_name(net)}")
        session = open_session(sessions, stage_deck(netlist, circuits, flat_name), folder, "whole_core")
        whole = stage_runs(Stages(session, folder, "whole_core", flat_name), state, vdd, CORE_RUNS, shares)[0]
        close_session(sessions, session)
    held = finish_hold(batch, folder, vdd)
    sessions.remove(batch)
    loop_frequency = transfers[0][0]
    loops = {"duty": loop_gain(transfers[0][1], held["gain1"]), "delay": loop_gain(transfers[1][1], held["gain2"])}
    frequency = spectra["limiter1"][0]
    for name, (run_frequency, totals) in spectra.items():
        check_claimed(totals, groups)
        if run_frequency.shape != frequency.shape or not np.allclose(run_frequency, frequency):
            raise MeasureError("the stage runs used different frequencies")
    shaping = {loop: resample(loop_frequency, np.abs(1 / (1 + gain)) ** 2, frequency) for loop, gain in loops.items()}
    complement = {loop: resample(loop_frequency, (gain / (1 + gain)).real, frequency)
                  + 1j * resample(loop_frequency, (gain / (1 + gain)).imag, frequency) for loop, gain in loops.items()}

    # each run's terms, scaled to the netlist that signoff gave where the core is extracted
    slopes = effective_slopes(state["slopes"], stages.gains)
    terms, largest = run_terms(spectra, slopes, groups, shaping, loads)
    core_check = {}
    for name in CORE_RUNS:
        split = integrate(frequency, group_density(spectra[name][1], ("xcore.",))[0])
        total = integrate(frequency, group_density(whole[name][1], ("xcore.",))[0])
        core_check[name] = (np.sqrt(total) / slopes[name], np.sqrt(split) / slopes[name])
        for group in owners(name):
            terms[name][group] *= np.sqrt(total / split)
    chain = chain_weights(shares)
    path_weights = {f"d{j}": chain[j] for j in range(1, 7)}

    # slow nodes through their measured edge moves, with both loops answering
    moves = closed_loop_moves(held, complement)
    node_terms = {}
    for name in MOVED:
        node_frequency, devices = node_noise[name]
        if not np.allclose(node_frequency, frequency):
            raise MeasureError("the slow node and stage runs used different frequencies")
        shape = np.mean(np.abs(moves[name]) ** 2, axis=1)
        grouped = {}
        for path, value in devices.items():
            device = path[len("xdut."):].rsplit(".", 1)[0]
            # the pair and tail reach the gate through their capacitances, and their stage run counts them
            if name == "gate" and not any(path.startswith("xdut." + prefix) for prefix in groups["limiter_input"]):
                continue
            grouped[device] = grouped.get(device, 0.0) + integrate(frequency, value * shape)
        node_terms[name] = float(sum(grouped.values()))
        ranked = sorted(grouped.items(), key=lambda item: -item[1])[:3]
        largest[f"node {name}"] = [(device, np.sqrt(value)) for device, value in ranked]

    # paths and totals
    totals = {}
    direct_variance = {}
    delayed_variance = {}
    for output, tail in OUTPUTS.items():
        direct_variance[output] = path_variance(terms, DIRECT_PATH + tail, path_weights)
        delayed_variance[output] = path_variance(terms, DELAYED_PATH + tail, path_weights)
        totals[output] = added_jitter(direct_variance[output], delayed_variance[output], list(node_terms.values()))
    worst_output, added = worst(totals)

    # report
    femto = 1e15
    report = [("jitter_band_low_hz", BAND[0]), ("jitter_band_high_hz", BAND[1])]
    for loop, gain in loops.items():
        unity, margin = crossover(loop_frequency, gain)
        report += [(f"{loop}_loop_unity_mhz", unity / 1e6), (f"{loop}_loop_phase_margin_deg", margin)]
    report += [(f"{name}_v", level) for name, level in levels.items()]
    report += [("settled_duty_pct", state["duty"] * 100), ("held_duty_pct", held["duty"] * 100)]
    report += [(f"tap{k}_share", shares[k]) for k in range(2, 7)]
    report += [(f"chain_weight_d{j}", chain[j]) for j in range(1, 7)]
    for name, _, _ in RUNS:
        for group, value in terms[name].items():
            label = group if group in owners(name) and group != "xor" else name
            label = label if group in owners(name) else f"{name}_{group}"
            report.append((f"jitter_{label}_fs", value * femto))
    report += [(f"jitter_node_{name}_fs", np.sqrt(value) * femto) for name, value in node_terms.items()]
    report.append(("gate_edge_ps_per_mv", float(np.sqrt(np.mean(held["sensitivity"]["gate"] ** 2))) * 1e9))
    for name in REFERRED:
        report += [(f"gain_{name}", stages.gains[name]),
                   (f"slope_{name}_v_per_ns", state["slopes"][name] * 1e-9),
                   (f"referred_slope_{name}_v_per_ns", slopes[name] * 1e-9)]
    report += [(f"core_check_{name}_ratio", core_check[name][0] / core_check[name][1]) for name in CORE_RUNS]
    for output in OUTPUTS:
        report += [(f"direct_path_{output}_fs", np.sqrt(direct_variance[output]) * femto),
                   (f"delayed_path_{output}_fs", np.sqrt(delayed_variance[output]) * femto),
                   (f"added_{output}_fs", totals[output] * femto)]
    report.append(("added_fs", added * femto))
    print("jitter: each stage term is its own devices at its own crossing over its slope there; the core's parts "
          "are split on the schematic under spice/" + ("" if hierarchical else ", scaled to the extracted core"))
    print(f"jitter: the limiter's two stages, ctl1 and ref1 terms are inside the duty loop and the ladder, ctl2 and "
          f"interpolator weight terms inside the delay loop; worst output {worst_output}")
    for name, devices in largest.items():
        listed = ", ".join(f"{device} {value * femto:.0f} fs" for device, value in devices)
        print(f"jitter: largest in {name}: {listed}")
    return report


if __name__ == "__main__":
    sys.exit(main())
