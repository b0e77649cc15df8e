"""Behavioural model against the transistors on one mismatch sample"""

import math
import os
import subprocess
import sys

import numpy as np

from measure import ngspice, post, waveform
from measure.waveform import MeasureError

# Input and run lengths
FIN = 200e6
AMPLITUDE = 0.4
MODEL_CYCLES = 4000
MODEL_WINDOW = 16

# Net names under the harness
LIMITER = ("xdut.limp", "xdut.limn")
SENSE = ("xdut.t1p", "xdut.t1n")
A = ("xdut.xcore.ap", "xdut.xcore.an")
B = ("xdut.xcore.bp", "xdut.xcore.bn")
X = ("xdut.xcore.xp", "xdut.xcore.xn")
CML = ("out_p", "out_n")
CMOS = "out_cmos"
SOURCES = ("a_rise", "a_fall", "b_rise", "b_fall")
PAIRS = {"lim": LIMITER, "t1": SENSE, "a": A, "b": B, "x": X, "cml": CML}
CTL1 = "xdut.ctl1"
CTL2 = "xdut.ctl2"

# ctl2 points of the path table, as fractions of vdd
# They span the delay bench's sweep, which reaches past lock at both band edges at every corner.
COARSE = np.round(np.linspace(0.34, 0.70, 13), 3)
COARSE_SETTLE = 10e-9
COARSE_CYCLES = 3

# Open-loop points near lock
# The sense filters start from the operating point, where the limiter stands still, so each point waits
# out twelve of the duty loop's 11 ns poles before its window.
FINE_SETTLE = 130e-9
FINE_CYCLES = 4
STEP1 = 0.005
STEP2 = 0.01
SEARCHES = 4
SATURATED = 0.7

# Loop constants that stay fixed
# The sense poles come from the loop netlists' resistors and capacitors at tt. They shape the model's
# settling only, and the settled spur does not depend on them. Each ota's current limit and each
# integrator's capacitance are measured at the run's corner instead (see loop_constants).
POLES = {
    "duty_pole1": 10.9e-9,
    "duty_pole2": 10.4e-9,
    "delay_pole1": 2.8e-9,
    "delay_pole2": 3.5e-9,
}
LOOP_NAMES = ["duty_current_limit", "duty_capacitance", "duty_pole1", "duty_pole2",
              "delay_current_limit", "delay_capacitance", "delay_pole1", "delay_pole2"]

# Each ota's inputs, the nets whose mean is its inputs' level at lock, its output source and its integrator
# The delay loop's integrator is two capacitors split by its stabilising zero's resistor. The model takes
# their sum as a plain integrator, since the zero shapes the settling only.
OTAS = {
    "duty": {"inputs": ("xdut.xduty.psense", "xdut.xduty.nsense"), "centre": ("xdut.xduty.psense", "xdut.xduty.nsense"),
             "hold": "vhold1", "integrator": ("c.xdut.xduty.xintegrator.c1",)},
    "delay": {"inputs": ("xdut.xdelay.senseota", "xdut.xdelay.referenceota"), "centre": ("xdut.xdelay.referenceota",),
              "hold": "vhold2", "integrator": ("c.xdut.xdelay.xintegrator.c1", "c.xdut.xdelay.xripple.c1")},
}
LIMIT_SPLIT = 0.1


def deck_front(root, header, netlist):
    return [
        "DAMSEL model block run",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/duty_loop.spice",
        f".include {root}/spice/delay_loop.spice",
        f".include {root}/spice/damsel.spice",
        f".param fin={FIN:g} amp={AMPLITUDE:g} ten=0",
        f".include {root}/benches/harness.inc",
        ".param endc=1 restarted=1",
        ".option klu",
    ]


def differential(pair):
    return f"v({pair[0]})-v({pair[1]})"


class Run:
    """Open-loop transients, one for each point from its own operating point, and the window at each end."""

    COLUMNS = list(PAIRS) + ["cmos", "i1", "i2", "t1p", "t1n"]

    def __init__(self, session, folder, name, ctl1, ctl2, settle, cycles):
        period = 1 / FIN
        stop = math.ceil((settle + cycles * period) * FIN - 1e-6) / FIN
        print(f"model: {name}, {len(ctl1)} points of {stop * 1e9:.0f} ns", flush=True)
        vectors = [differential(PAIRS[key]) for key in PAIRS] + [f"v({CMOS})", "i(vhold1)", "i(vhold2)",
                                                                 f"v({SENSE[0]})", f"v({SENSE[1]})"]
        self.time, self.wave, self.windows = [], [], []
        for index, (first, second) in enumerate(zip(ctl1, ctl2)):
            # each point starts from its own operating point, since a step of ctl2 kicks the steering
            # thresholds through the pairs' gates and that kick takes about 0.1 us to die
            session.send(f"alter @vhold1[pwl] = [ 0 {first:.6f} ]", f"alter @vhold2[pwl] = [ 0 {second:.6f} ]",
                         f"tran 2p {stop:.6g} 0 50p")
            path = os.path.join(folder, f"{name}_{index + 1}.txt")
            session.send(f"wrdata {path} " + " ".join(vectors), "destroy all")
            time, wave = waveform.load(path, self.COLUMNS)
            self.time.append(time)
            self.wave.append(wave)
            self.windows.append((stop - cycles * period, stop))
        self.ctl1 = list(ctl1)
        self.ctl2 = list(ctl2)


def edges(time, value, level, start, stop):
    rise = waveform.crossings(time, value, level, 1)
    fall = waveform.crossings(time, value, level, -1)
    return rise[(rise > start) & (rise <= stop)], fall[(fall > start) & (fall <= stop)]


def follow(source, target, limit, what):
    """Mean delay from each target edge back to the latest source edge before it."""
    delays = []
    for time in target:
        before = source[source < time]
        if len(before) == 0:
            continue
        delays.append(time - before[-1])
    if len(delays) < 2:
        raise MeasureError(f"{what}: fewer than two edges to follow")
    delays = np.array(delays)
    if np.any(delays > limit):
        raise MeasureError(f"{what}: a delay of {delays.max() * 1e12:.0f} ps, beyond {limit * 1e12:.0f} ps")
    return float(np.mean(delays))


def high_fraction(rise, fall, period, pulses=1):
    """High fraction from the mean pulse width, with pulses high pulses in each input cycle."""
    widths = []
    for time in rise:
        after = fall[fall > time]
        if len(after):
            widths.append(after[0] - time)
    if len(widths) < 2:
        raise MeasureError("fewer than two whole pulses")
    return pulses * float(np.mean(widths)) / period


def point(run, index, vdd, full=True):
    """Every edge delay, duty and ota current of one open-loop point; only the paths' unless full."""
    period = 1 / FIN
    start, stop = run.windows[index]
    lead = start - period / 2
    time, wave = run.time[index], run.wave[index]
    found = {}
    for key in PAIRS:
        found[key] = edges(time, wave[key], 0.0, lead, stop)
    found["cmos"] = edges(time, wave["cmos"], vdd / 2, lead, stop)

    # limiter against the source's upward zero crossings
    rise, fall = [times[times > start] for times in found["lim"]]
    phase = float(np.mean(rise - np.floor(rise * FIN) / FIN))
    duty = high_fraction(rise, fall, period)
    threshold = math.sin(math.pi * (0.5 - duty))
    result = {
        "limiter_duty": duty,
        "limiter_threshold": threshold,
        "limiter_delay": phase - period * math.asin(threshold) / (2 * math.pi),
    }

    # each block from its own input edges
    def inside(times):
        return times[times > start]

    half = period / 2
    lim_rise, lim_fall = found["lim"]
    result["sense_rise"] = follow(lim_rise, inside(found["t1"][0]), half, "sense rise")
    result["sense_fall"] = follow(lim_fall, inside(found["t1"][1]), half, "sense fall")
    result["sense_duty"] = high_fraction(inside(found["t1"][0]), found["t1"][1], period)
    result["direct_rise"] = follow(lim_rise, inside(found["a"][0]), half, "direct rise")
    result["direct_fall"] = follow(lim_fall, inside(found["a"][1]), half, "direct fall")
    result["delayed_rise"] = follow(lim_rise, inside(found["b"][0]), period, "delayed rise")
    result["delayed_fall"] = follow(lim_fall, inside(found["b"][1]), period, "delayed fall")
    if full:
        result.update(xor_and_outputs(found, start, period))
        equivalent_edges(result, "cml", time, wave["cml"], start, stop, period)
        equivalent_edges(result, "cmos", time, wave["cmos"], start, stop, period)
    try:
        result["x_duty"] = high_fraction(inside(found["x"][0]), found["x"][1], period, 2)
    except MeasureError:
        result["x_duty"] = math.nan

    # past half a period of delay at the top of the table the output loses pulses, and only the paths count
    try:
        result["cmos_duty"] = high_fraction(inside(found["cmos"][0]), found["cmos"][1], period, 2)
    except MeasureError:
        if full:
            raise
        result["cmos_duty"] = math.nan

    # ota currents and sensed averages over whole cycles
    window = (time >= start) & (time <= stop)
    span = time[window][-1] - time[window][0]
    for key, name in (("i1", "i1"), ("i2", "i2"), ("t1p", "average_t1p"), ("t1n", "average_t1n"),
                      ("cmos", "average_cmos")):
        result[name] = float(np.trapezoid(wave[key][window], time[window]) / span)
    result["ctl1"] = run.ctl1[index]
    result["ctl2"] = run.ctl2[index]
    return result


def xor_and_outputs(found, start, period):
    """XOR offsets by the input edge that makes each toggle, and each output's edge after a toggle."""
    inputs = sorted([(time, name) for name, times in
                     (("a_rise", found["a"][0]), ("a_fall", found["a"][1]),
                      ("b_rise", found["b"][0]), ("b_fall", found["b"][1])) for time in times])
    toggles = sorted([(time, +1) for time in found["x"][0]] + [(time, -1) for time in found["x"][1]])
    delays = {name: [] for name in ("a_rise", "a_fall", "b_rise", "b_fall")}
    caused = []
    for time, _ in toggles:
        if time <= start:
            continue
        before = [item for item in inputs if item[0] < time]
        if not before:
            continue
        source_time, name = before[-1]
        if time - source_time > period / 4:
            raise MeasureError(f"an XOR toggle {(time - source_time) * 1e12:.0f} ps after its input edge")
        delays[name].append(time - source_time)
        caused.append((time, name))
    result = {}
    for name, values in delays.items():
        if len(values) < 2:
            raise MeasureError(f"fewer than two XOR toggles after B and A edges of each kind ({name})")
        result["xor_" + name] = float(np.mean(values))
    for output in ("cml", "cmos"):
        result.update(output_edges(output, found[output], caused, period))
    return result


def output_edges(output, found, caused, period):
    """Each output's delay after the XOR's toggle from each input edge, and whether it inverts.

    The CMOS output lags the XOR by more than the XOR's shorter half-cycle, so its edges are matched by
    direction. Each polarity is tried, and the one with the shorter delays is kept, since the other one
    finds the edge of the toggle after.
    """
    rises, falls = found
    best = None
    for inverts in (0, 1):
        delays = {source: [] for source in SOURCES}
        phases = {source: [] for source in SOURCES}
        for time, source in caused:
            # the model's X rises on A's edges
            rising = source.startswith("a") != bool(inverts)
            candidates = rises if rising else falls
            later = candidates[(candidates > time) & (candidates < time + period / 2)]
            if len(later):
                delays[source].append(later[0] - time)
                phases[source].append(later[0])
        if min(len(values) for values in delays.values()) < 2:
            continue
        mean = sum(float(np.mean(values)) for values in delays.values())
        if best is None or mean < best[0]:
            best = (mean, inverts, delays, phases)
    if best is None:
        raise MeasureError(f"{output}: no edge after the XOR's toggles")
    _, inverts, delays, phases = best
    spread = max(float(np.std(values)) for values in delays.values())
    if spread > 5e-12:
        raise MeasureError(f"{output}: delays after the XOR's toggles spread by {spread * 1e12:.0f} ps")
    result = {f"{output}_{source}": float(np.mean(delays[source])) for source in SOURCES}
    result[output + "_inverts"] = inverts
    result[output + "_phases"] = {source: circular_mean(values, period) for source, values in phases.items()}
    return result


def circular_mean(times, period):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times) / period)))
    return float(angle % (2 * np.pi)) * period / (2 * np.pi)


def coefficients(time, value, start, stop, period, orders):
    """Complex Fourier coefficients at the given multiples of 1/period over whole periods."""
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    sample = np.interp(grid, time, value)
    result = {}
    for order in orders:
        integrand = sample * np.exp(-2j * np.pi * order * grid / period)
        result[order] = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid)) / (stop - start)
    return result


def rectangular(phases, inverts, period, order):
    """Sum of each edge's step times exp(-j 2 pi k t / T) for a rectangular wave with these edges."""
    total = 0j
    for source, phase in phases.items():
        sign = 1 if source.startswith("a") != bool(inverts) else -1
        total += sign * np.exp(-2j * np.pi * order * phase / period)
    return total


def equivalent_edges(result, output, time, value, start, stop, period):
    """Move each output's edges so that a rectangular wave carries the waveform's own f_in content.

    The CML output's pulses after A's rising and falling edges differ in height as well as in timing,
    which adds as much as 6 dB to its f_in spur beyond what its crossings give. The A-made edges are
    moved apart by one time and the B-made edges by another, which keeps each pair's mean, until the
    rectangular wave's ratio of f_in to 2 f_in content equals the waveform's.
    """
    wave = coefficients(time, value, start, stop, period, (1, 2))
    ratio = wave[1] / wave[2]
    phases = dict(result[output + "_phases"])
    inverts = result[output + "_inverts"]
    moves = np.zeros(2)

    def error(moves):
        moved = dict(phases)
        for index, group in enumerate("ab"):
            moved[group + "_rise"] -= moves[index]
            moved[group + "_fall"] += moves[index]
        # a rectangular wave's coefficient is its steps' sum over j 2 pi k, so the ratio takes a factor of 2
        found = 2 * rectangular(moved, inverts, period, 1) / rectangular(moved, inverts, period, 2)
        return np.array([(found - ratio).real, (found - ratio).imag])

    for _ in range(6):
        residual = error(moves)
        jacobian = np.column_stack([(error(moves + step) - residual) / 1e-13 for step in np.eye(2) * 1e-13])
        moves = moves - np.linalg.solve(jacobian, residual)
    if np.max(np.abs(error(moves))) > 1e-6 or np.max(np.abs(moves)) > period / 20:
        raise MeasureError(f"{output}: no equivalent edges for its f_in content")
    for index, group in enumerate("ab"):
        result[f"{output}_{group}_rise"] -= moves[index]
        result[f"{output}_{group}_fall"] += moves[index]
        result[f"{output}_{group}_move"] = moves[index]


def target(points, duty, current):
    """Sense gain and the duty at which the ota's current is zero, from two points."""
    (d0, i0), (d1, i1) = [(p[duty], p[current]) for p in points]
    if abs(d1 - d0) < 1e-6:
        raise MeasureError(f"the two points give the same {duty}")
    gain = (i1 - i0) / (d1 - d0)
    return gain, d0 - i0 / gain


def lock_estimate(points, control, duty, current, targets, limits):
    """ctl where the loop would settle, from two points.

    Where the ota's current is saturated at either point, its zero is unknown, and the estimate aims at the
    last known target duty instead.
    """
    (c0, d0, i0), (c1, d1, i1) = [(p[control], p[duty], p[current]) for p in points]
    limit = limits["duty_current_limit" if current == "i1" else "delay_current_limit"]
    if max(abs(i0), abs(i1)) < SATURATED * limit:
        targets[duty] = target(points, duty, current)[1]
    if d1 == d0:
        raise MeasureError(f"the {duty} does not move with {control}")
    return c0 + (targets[duty] - d0) * (c1 - c0) / (d1 - d0)


def sense_currents(root, folder, header, netlist, points, sessions):
    """Each ota's current at the sensed averages of each point, from operating points.

    The ota currents of the transients still carry the sense filters' recovery from the operating point,
    a few tenths of a uA after 0.15 us, which reads as about 0.1% of duty. The sense paths are linear
    averagers, so each point's averages, held on the sensed nets, give the settled currents at once.
    """
    first = points[0]
    deck = deck_front(root, header, netlist) + [
        "Vsine source 0 dc 0",
        f"Vhold1 {CTL1} 0 dc {first['ctl1']:.6f}",
        f"Vhold2 {CTL2} 0 dc {first['ctl2']:.6f}",
        f"Vsensep {SENSE[0]} 0 dc {first['average_t1p']:.6f}",
        f"Vsensen {SENSE[1]} 0 dc {first['average_t1n']:.6f}",
        f"Vsensecmos {CMOS} 0 dc {first['average_cmos']:.6f}",
        ".end", ""]
    session = ngspice.Session("\n".join(deck), folder, "sense")
    sessions.append(session)
    for index, p in enumerate(points):
        session.send(f"alter vhold1 = {p['ctl1']:.6f}", f"alter vhold2 = {p['ctl2']:.6f}",
                     f"alter vsensep = {p['average_t1p']:.6f}", f"alter vsensen = {p['average_t1n']:.6f}",
                     f"alter vsensecmos = {p['average_cmos']:.6f}", "op")
        p["i1"], p["i2"] = session.values("i(vhold1)", "i(vhold2)")
        print(f"model: point {index + 1} held at its averages, ota currents {p['i1'] * 1e6:.3f} uA and "
              f"{p['i2'] * 1e6:.3f} uA", flush=True)
    session.close()
    sessions.remove(session)


def loop_constants(root, folder, header, netlist, ctl1, ctl2, levels, capacitances, sessions, tag):
    """Each ota's current limit, from operating points with its inputs 100 mV apart both ways.

    The inputs are held on either side of their level at lock with ctl1 and ctl2 held at the given
    values, since the output's headroom sets the limit, and the smaller of the two currents is the limit.
    """
    deck = deck_front(root, header, netlist) + [
        "Vsine source 0 dc 0",
        f"Vhold1 {CTL1} 0 dc {ctl1:.6f}",
        f"Vhold2 {CTL2} 0 dc {ctl2:.6f}"]
    for name, ota in OTAS.items():
        middle = float(np.mean(levels[name]))
        deck += [f"Vforce_{name}{index} {net} 0 dc {middle:.6f}" for index, net in enumerate(ota["inputs"])]
    session = ngspice.Session("\n".join(deck + [".end", ""]), folder, tag)
    sessions.append(session)
    loops = dict(POLES)
    for name, ota in OTAS.items():
        middle = float(np.mean(levels[name]))
        currents = []
        for sign in (1, -1):
            session.send(f"alter vforce_{name}0 = {middle + sign * LIMIT_SPLIT / 2:.6f}",
                         f"alter vforce_{name}1 = {middle - sign * LIMIT_SPLIT / 2:.6f}", "op")
            currents.append(abs(session.values(f"i({ota['hold']})")[0]))
        session.send(f"alter vforce_{name}0 = {middle:.6f}", f"alter vforce_{name}1 = {middle:.6f}")
        if min(currents) <= 0 or not 0.1 < capacitances[name] * 1e12 < 1000:
            raise MeasureError(f"the {name} loop's ota gives {min(currents) * 1e6:.3f} uA and its integrator "
                               f"{capacitances[name] * 1e12:.3f} pF")
        loops[f"{name}_current_limit"] = min(currents)
        loops[f"{name}_capacitance"] = capacitances[name]
        print(f"model: {tag}, {name} loop's ota limits at {currents[0] * 1e6:.2f} and {currents[1] * 1e6:.2f} uA "
              f"with ctl1 {ctl1:.4f} V and ctl2 {ctl2:.4f} V, integrator {capacitances[name] * 1e12:.3f} pF", flush=True)
    session.close()
    sessions.remove(session)
    return loops


def block_runs(root, folder, header, netlist, vdd, sessions):
    """The model's parameters from open-loop runs on the whole netlist."""
    deck = deck_front(root, header, netlist) + [
        f"Vsine source 0 sin(0 {AMPLITUDE:g} {FIN:g})",
        f"Vhold1 {CTL1} 0 pwl(0 {0.5 * vdd:.4f})",
        f"Vhold2 {CTL2} 0 pwl(0 {0.4 * vdd:.4f})",
        ".end", ""]
    session = ngspice.Session("\n".join(deck), folder, "blocks")
    sessions.append(session)

    # presets, the otas' input levels and the integrators from the operating point
    session.send("op")
    ref1, tap3 = session.values("v(xdut.ref1)", "v(xdut.tap3)")
    print(f"model: presets ctl1 {ref1:.4f} V, ctl2 {tap3:.4f} V", flush=True)
    levels = {name: session.values(*[f"v({net})" for net in ota["centre"]]) for name, ota in OTAS.items()}
    capacitances = {name: sum(session.values(*[f"@{part}[capacitance]" for part in ota["integrator"]]))
                    for name, ota in OTAS.items()}
    limits = loop_constants(root, folder, header, netlist, ref1, tap3, levels, capacitances, sessions, "limits_preset")

    # path table over ctl2
    coarse_ctl2 = [round(fraction * vdd, 4) for fraction in COARSE]
    run = Run(session, folder, "coarse", [ref1] * len(COARSE), coarse_ctl2, COARSE_SETTLE, COARSE_CYCLES)
    coarse = [point(run, index, vdd, full=False) for index in range(len(COARSE))]
    duties = np.array([p["x_duty"] for p in coarse])
    valid = np.isfinite(duties)
    if not (np.any(duties[valid] < 0.5) and np.any(duties[valid] > 0.5)):
        raise MeasureError("the XOR's duty does not cross 50% over the path table's ctl2 points")
    ctl2 = float(np.interp(0.5, *order(duties[valid], np.array(coarse_ctl2)[valid])))
    ctl1 = ref1
    targets = {"sense_duty": 0.5, "cmos_duty": 0.5}

    # open-loop points near lock, moved toward it
    for search in range(SEARCHES):
        run = Run(session, folder, f"fine{search + 1}", [ctl1 - STEP1, ctl1 + STEP1], [ctl2 - STEP2, ctl2 + STEP2],
                  FINE_SETTLE, FINE_CYCLES)
        fine = [point(run, index, vdd) for index in range(2)]
        lock1 = lock_estimate(fine, "ctl1", "sense_duty", "i1", targets, limits)
        lock2 = lock_estimate(fine, "ctl2", "cmos_duty", "i2", targets, limits)
        print(f"model: search {search + 1}, lock estimated at ctl1 {lock1:.4f} V, ctl2 {lock2:.4f} V", flush=True)
        if abs(lock1 - ctl1) <= STEP1 and abs(lock2 - ctl2) <= STEP2:
            break
        ctl1, ctl2 = lock1, lock2
    else:
        raise MeasureError(f"the open-loop points did not reach lock in {SEARCHES} searches")
    session.close()
    sessions.remove(session)
    sense_currents(root, folder, header, netlist, fine, sessions)
    loops = loop_constants(root, folder, header, netlist, ctl1, ctl2, levels, capacitances, sessions, "limits_lock")
    return parameters(coarse, fine, ref1, tap3, vdd, loops)


def order(duties, controls):
    """Duty and ctl2 sorted by duty, for interpolation."""
    index = np.argsort(duties)
    return duties[index], controls[index]


def parameters(coarse, fine, ref1, tap3, vdd, loops):
    params = {"fin": FIN, "cycles": MODEL_CYCLES, "window": MODEL_WINDOW}
    (low, high) = fine
    params["limiter_threshold"] = low["limiter_threshold"]
    params["limiter_threshold_slope"] = (high["limiter_threshold"] - low["limiter_threshold"]) / (high["ctl1"] - low["ctl1"])
    params["limiter_ctl1"] = low["ctl1"]
    edges = [f"{block}_{source}" for block in ("xor", "cml", "cmos") for source in ("a_rise", "a_fall", "b_rise", "b_fall")]
    for name in ["limiter_delay", "sense_rise", "sense_fall"] + edges:
        params[name] = (low[name] + high[name]) / 2
    for name in ("cml_inverts", "cmos_inverts"):
        if low[name] != high[name]:
            raise MeasureError(f"{name} differs between the two points")
        params[name] = low[name]
    params["duty_gain"], params["duty_target"] = target(fine, "sense_duty", "i1")
    params["delay_gain"], params["delay_target"] = target(fine, "cmos_duty", "i2")
    params.update({name: loops[name] for name in LOOP_NAMES})
    params.update({"ctl1_start": ref1, "ctl1_min": 0.0, "ctl1_max": vdd,
                   "ctl2_start": tap3, "ctl2_min": 0.0, "ctl2_max": vdd})

    # path table: coarse points away from the fine ones, and the fine ones
    table = [p for p in coarse if all(abs(p["ctl2"] - q["ctl2"]) > 1e-3 for q in fine)] + list(fine)
    table.sort(key=lambda p: p["ctl2"])
    params["path"] = [(p["ctl2"], p["direct_rise"], p["direct_fall"], p["delayed_rise"], p["delayed_fall"])
                      for p in table]
    return params


def write_params(params, path, note):
    lines = [f"# {note}"]
    for name, value in params.items():
        if name == "path":
            lines += ["path = " + " ".join(f"{item:.9g}" for item in row) for row in value]
        else:
            lines.append(f"{name} = {value:.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\nend\n")


def run_model(root, path):
    binary = os.path.join(root, "build", "model", "damsel_model")
    if not os.path.exists(binary):
        raise MeasureError(f"{binary} is missing: run make model")
    result = subprocess.run([binary, path], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"the model failed: {result.stderr.strip()}")
    return parse_results(result.stdout)


def parse_results(text):
    records = []
    for line in text.splitlines():
        if not line.strip():
            continue
        record = {}
        for word in line.split():
            key, sep, value = word.partition("=")
            if not sep:
                raise MeasureError(f"unparsed model output {line!r}")
            try:
                record[key] = float(value)
            except ValueError as error:
                raise MeasureError(f"unparsed model output {line!r}") from error
        records.append(record)
    if not records:
        raise MeasureError("the model printed no result")
    return records


def spur_deck(root, header, netlist):
    with open(os.path.join(root, "benches", "spur.sp")) as handle:
        lines = handle.read().replace("$ROOT", root).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def settled_controls(log):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "restart:" and words[1] in (CTL1, CTL2):
            found[words[1]] = float(words[2])
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not all([folder, header, netlist, vdd_text]):
        print("model: SIGNOFF_DIR, _HEADER, _NETLIST and _VDD must be set", file=sys.stderr)
        return 2
    blocks_only = "--blocks" in sys.argv[1:]
    root = os.getcwd()
    vdd = float(vdd_text)
    sessions = []
    try:
        # whole doubler on the same sample, in the background
        spur = None
        if not blocks_only:
            spur_folder = os.path.join(folder, "spur")
            os.makedirs(spur_folder, exist_ok=True)
            print("model: spur run of the whole doubler, in the background", flush=True)
            spur = ngspice.Batch(spur_deck(root, header, netlist), spur_folder, "spur")
            sessions.append(spur)

        params = block_runs(root, folder, header, netlist, vdd, sessions)
        path = os.path.join(folder, "params.txt")
        write_params(params, path, f"model parameters from open-loop block runs at {os.environ.get('SIGNOFF_CORNER')}, "
                     f"seed {os.environ.get('SIGNOFF_SEED')}")
        for name in ("limiter_threshold", "duty_target", "delay_target"):
            print(f"{name} = {params[name]:.6g}")
        if blocks_only:
            return 0
        model = run_model(root, path)[0]
        log = spur.finish()
        sessions.remove(spur)
        figures = dict(post.spur(spur_folder))
        held = settled_controls(log)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1
    finally:
        for session in sessions:
            session.close()
    if not model.get("settled"):
        print("model: the model's loops did not settle", file=sys.stderr)
        return 1
    report = [
        ("fin_spur_error_db", abs(model["fin_dbc"] - figures["fin_dbc"])),
        ("model_fin_dbc", model["fin_dbc"]),
        ("transistor_fin_dbc", figures["fin_dbc"]),
        ("model_cml_fin_dbc", model["cml_fin_dbc"]),
        ("transistor_cml_fin_dbc", figures["cml_fin_dbc"]),
        ("model_cmos_fin_dbc", model["cmos_fin_dbc"]),
        ("transistor_cmos_fin_dbc", figures["cmos_fin_dbc"]),
        ("model_f4_dbc", model["f4_dbc"]),
        ("transistor_f4_dbc", figures["f4_dbc"]),
        ("model_ctl1", model["ctl1"]),
        ("model_ctl2", model["ctl2"]),
    ]
    report += [(f"transistor_{net.split('.')[-1]}", value) for net, value in sorted(held.items())]
    for name, value in report:
        if not np.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
