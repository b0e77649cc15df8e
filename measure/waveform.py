"""Waveform measurements"""

import numpy as np


class MeasureError(Exception):
    pass


def load(path, columns):
    """Read an ngspice wrdata file as (time, {name: values})."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(columns):
        raise MeasureError(
            f"{path}: {data.shape[1]} columns, expected {2 * len(columns)} for {columns}")
    if data.shape[0] < 4:
        raise MeasureError(f"{path}: only {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # drop repeated time points left by breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], {name: data[keep, 2 * i + 1] for i, name in enumerate(columns)}


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), linearly interpolated."""
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty(time, value, level, start, stop):
    """High fraction over the whole cycles between start and stop, from rising crossings."""
    rise = crossings(time, value, level, 1)
    fall = crossings(time, value, level, -1)
    rise = rise[(rise >= start) & (rise <= stop)]
    if len(rise) < 2:
        raise MeasureError(f"fewer than two rising crossings of {level} between {start} and {stop}")
    high = 0.0
    for begin in rise[:-1]:
        after = fall[fall > begin]
        if len(after) == 0:
            raise MeasureError("a rising crossing has no falling crossing after it")
        high += after[0] - begin
    return high / (rise[-1] - rise[0])


def cycles(time, value, low, high, start, stop):
    """Full-swing cycles: moves from below low to above high whose crossing of high lies in [start, stop).

    The state is followed from the start of the trace, and each crossing of high is
    interpolated between samples, so a window that opens or closes mid-edge neither
    loses nor gains a cycle.
    """
    if not low < high:
        raise MeasureError("low threshold must lie below the high one")
    state = None
    count = 0
    for index, (t, v) in enumerate(zip(time, value)):
        if v < low:
            state = "low"
        elif v > high:
            if state == "low":
                before, level = time[index - 1], value[index - 1]
                crossing = before + (high - level) * (t - before) / (v - level)
                if start <= crossing < stop:
                    count += 1
            state = "high"
        if t >= stop:
            break
    return count


def harmonics(time, value, fin, count, stop, orders):
    """Amplitudes of the given multiples of fin over count whole input cycles ending at stop.

    The Fourier integral is taken on the piecewise-linear waveform, so the
    simulator's uneven time step needs no resampling.
    """
    start = stop - count / fin
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    sample = np.interp(grid, time, value)
    window = stop - start
    result = {}
    for order in orders:
        omega = 2 * np.pi * order * fin
        integrand = sample * np.exp(-1j * omega * grid)
        coefficient = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid)) / window
        result[order] = 2 * abs(coefficient)
    return result


def spur_dbc(time, value, fin, count, stop, order):
    """Spur at order * fin below the 2 fin output, in dB (positive when below)."""
    amplitude = harmonics(time, value, fin, count, stop, [2, order])
    if amplitude[2] <= 0:
        raise MeasureError("no output at 2 fin")
    if amplitude[order] <= 0:
        return float("inf")
    return 20 * np.log10(amplitude[2] / amplitude[order])


def mean(time, value, start, stop):
    """Time average between start and stop, by the trapezoid rule."""
    if not start < stop:
        raise MeasureError(f"empty window from {start} to {stop}")
    slack = 1e-3 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start} to {stop} lies outside the trace")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    sample = np.interp(grid, time, value)
    return np.sum(0.5 * (sample[1:] + sample[:-1]) * np.diff(grid)) / (stop - start)


def cycle_mean(time, value, period, start, stop):
    """Running mean over one period, sampled on a uniform grid from start + period to stop."""
    step = period / 64
    grid = np.arange(start, stop + step / 2, step)
    sample = np.interp(grid, time, value)
    kernel = np.ones(64) / 64
    smooth = np.convolve(sample, kernel, mode="valid")
    return grid[63:], smooth


def overshoot_pct(time, value, period, step_time, stop, settle_window):
    """Overshoot of a step response beyond its final value, as a share of the change.

    The trace is first averaged over one input period to remove ripple. The
    value before the step is the mean over settle_window ending at step_time,
    the final value the mean over settle_window ending at stop.
    """
    grid, smooth = cycle_mean(time, value, period, time[0], stop)
    before = smooth[(grid > step_time - settle_window) & (grid <= step_time)]
    final = smooth[grid > stop - settle_window]
    after = smooth[grid > step_time + period]
    if len(before) == 0 or len(final) == 0 or len(after) == 0:
        raise MeasureError("step window has no samples")
    start_value, final_value = before.mean(), final.mean()
    change = final_value - start_value
    if change == 0:
        raise MeasureError("the step moved nothing")
    beyond = (after - final_value) * np.sign(change)
    return max(0.0, beyond.max()) / abs(change) * 100


def pre_step_drift_pct(time, value, period, step_time, stop, settle_window):
    """Drift over settle_window before a step, from a straight-line fit, as a share of the step's change."""
    grid, smooth = cycle_mean(time, value, period, time[0], stop)
    inside = (grid > step_time - settle_window) & (grid <= step_time)
    final = smooth[grid > stop - settle_window]
    if np.count_nonzero(inside) < 2 or len(final) == 0:
        raise MeasureError("step window has no samples")
    slope = np.polyfit(grid[inside], smooth[inside], 1)[0]
    change = final.mean() - smooth[inside].mean()
    if change == 0:
        raise MeasureError("the step moved nothing")
    return abs(slope * settle_window) / abs(change) * 100


def final_slope_pct_per_us(time, value, period, step_time, stop, settle_window):
    """Slope over settle_window ending at stop, from a straight-line fit, in % of the step's change per us.

    Positive while the trace still moves toward its final value in the step's
    direction, negative while it creeps back after an overshoot.
    """
    grid, smooth = cycle_mean(time, value, period, time[0], stop)
    before = smooth[(grid > step_time - settle_window) & (grid <= step_time)]
    inside = grid > stop - settle_window
    if len(before) == 0 or np.count_nonzero(inside) < 2 or grid[-1] <= step_time:
        raise MeasureError("step window has no samples")
    slope = np.polyfit(grid[inside], smooth[inside], 1)[0]
    change = smooth[inside].mean() - before.mean()
    # rounding in the running mean leaves a flat trace some 1e-16 V of change
    if abs(change) < 1e-9:
        raise MeasureError("the step moved nothing")
    return slope * 1e-6 * np.sign(change) / abs(change) * 100


def rms_sum(values):
    """Root of the sum of squares."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError("jitter terms must be finite and not negative")
    return float(np.sqrt(np.sum(values ** 2)))
