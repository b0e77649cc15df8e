"""Bench figures from the files a DAMSEL deck writes"""

import os
import sys

import numpy as np

from measure import waveform
from measure.waveform import MeasureError


def read_params(folder):
    path = os.path.join(folder, "params.txt")
    params = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in lines:
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        try:
            params[parts[0]] = float(parts[1])
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed line {line!r}") from error
    return params


def need(params, *names):
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasureError(f"params.txt lacks {', '.join(missing)}")
    return [params[name] for name in names]


def func(folder):
    params = read_params(folder)
    fin, vdd, stop, count, swing = need(params, "fin", "vdd", "tstop", "count", "cml_swing")
    time, wave = waveform.load(os.path.join(folder, "wave.txt"), ["outd", "cmos"])
    start = stop - count / fin
    # count both outputs
    cml = waveform.cycles(time, wave["outd"], -swing, swing, start, stop) / count
    cmos = waveform.cycles(time, wave["cmos"], 0.1 * vdd, 0.9 * vdd, start, stop) / count
    return [("cml_cycle_ratio", cml), ("cmos_cycle_ratio", cmos),
            ("cycle_ratio", cml), ("cycle_ratio", cmos)]


def spur(folder):
    params = read_params(folder)
    fin, stop, count = need(params, "fin", "tstop", "count")
    time, wave = waveform.load(os.path.join(folder, "wave.txt"), ["outd", "cmos"])
    cml_fin = waveform.spur_dbc(time, wave["outd"], fin, int(count), stop, 1)
    cmos_fin = waveform.spur_dbc(time, wave["cmos"], fin, int(count), stop, 1)
    cml_f4 = waveform.spur_dbc(time, wave["outd"], fin, int(count), stop, 4)
    cmos_f4 = waveform.spur_dbc(time, wave["cmos"], fin, int(count), stop, 4)
    return [("cml_fin_dbc", cml_fin), ("cmos_fin_dbc", cmos_fin),
            ("fin_dbc", min(cml_fin, cmos_fin)), ("f4_dbc", cmos_f4), ("cml_f4_dbc", cml_f4)]


def settle(folder):
    params = read_params(folder)
    fin, vdd, stop, count = need(params, "fin", "vdd", "tstop", "count")
    time, wave = waveform.load(os.path.join(folder, "wave.txt"), ["limd", "cmos"])
    start = stop - count / fin
    limiter = waveform.duty(time, wave["limd"], 0.0, start, stop)
    output = waveform.duty(time, wave["cmos"], vdd / 2, start, stop)
    return [("limiter_duty_pct", limiter * 100), ("output_duty_pct", output * 100),
            ("limiter_duty_error_pct", abs(limiter - 0.5) * 100),
            ("output_duty_error_pct", abs(output - 0.5) * 100)]


def still_or_duty(time, value, level, start, stop):
    """Duty over whole cycles, or 0 or 1 for an output that stays on one side of level."""
    inside = (time >= start) & (time <= stop)
    if np.all(value[inside] > level):
        return 1.0
    if np.all(value[inside] <= level):
        return 0.0
    return waveform.duty(time, value, level, start, stop)


def enable_drop(folder):
    params = read_params(folder)
    fin, vdd, drop, back, stop, count, swing = need(
        params, "fin", "vdd", "tdrop", "treturn", "tmeasure", "count", "cml_swing")
    time, wave = waveform.load(os.path.join(folder, "wave.txt"), ["limd", "outd", "cmos", "nbias"])

    # take both duties over the last cycles, 1 us after en returns
    start = stop - count / fin
    limiter = still_or_duty(time, wave["limd"], 0.0, start, stop)
    output = still_or_duty(time, wave["cmos"], vdd / 2, start, stop)

    # count both outputs over whole input cycles from 0.3 us after en returns
    begin = back + 0.3e-6
    periods = np.floor((stop - begin) * fin + 1e-6)
    if periods < 1:
        raise MeasureError(f"no whole input cycle between {begin} and {stop}")
    end = begin + periods / fin
    cml = waveform.cycles(time, wave["outd"], -swing, swing, begin, end) / periods
    cmos = waveform.cycles(time, wave["cmos"], 0.1 * vdd, 0.9 * vdd, begin, end) / periods

    # compare nbias with its settled level before the drop
    before = waveform.mean(time, wave["nbias"], drop - count / fin, drop)
    after = waveform.mean(time, wave["nbias"], start, stop)
    return [("limiter_duty_error_pct", abs(limiter - 0.5) * 100),
            ("output_duty_error_pct", abs(output - 0.5) * 100),
            ("cml_cycle_ratio", cml), ("cmos_cycle_ratio", cmos),
            ("cycle_ratio", cml), ("cycle_ratio", cmos),
            ("nbias_shift_mv", (after - before) * 1e3)]


def power_up(folder):
    params = read_params(folder)
    fin, vdd, enable, at_duty, at_supply, count, supply_count = need(
        params, "fin", "vdd", "ten", "tduty", "tsupply", "count", "supply_count")
    time, wave = waveform.load(os.path.join(folder, "wave.txt"),
                               ["limd", "outd", "cmos", "ctl1", "ctl2", "idd"])

    # both loops' controls as en rises, from their presets
    ctl1 = float(np.interp(enable, time, wave["ctl1"]))
    ctl2 = float(np.interp(enable, time, wave["ctl2"]))

    # take the duties over the last cycles before 1 us from enable
    start = at_duty - count / fin
    limiter = still_or_duty(time, wave["limd"], 0.0, start, at_duty)
    output = still_or_duty(time, wave["cmos"], vdd / 2, start, at_duty)
    cml = still_or_duty(time, wave["outd"], 0.0, start, at_duty)

    # supply current over the last cycles before 1.5 us from enable
    mean = waveform.mean(time, wave["idd"], at_supply - supply_count / fin, at_supply)
    return [("ctl1_at_enable_v", ctl1), ("ctl2_at_enable_v", ctl2),
            ("limiter_duty_error_pct", abs(limiter - 0.5) * 100),
            ("output_duty_error_pct", abs(output - 0.5) * 100),
            ("cml_duty_error_pct", abs(cml - 0.5) * 100),
            # ngspice's source current flows into the positive node
            ("idd_ma", -mean * 1e3)]


def step(folder, column):
    params = read_params(folder)
    period, step_time, stop, window = need(params, "period", "tstep", "tstop", "window")
    time, wave = waveform.load(os.path.join(folder, "wave.txt"), [column])
    overshoot = waveform.overshoot_pct(time, wave[column], period, step_time, stop, window)
    drift = waveform.pre_step_drift_pct(time, wave[column], period, step_time, stop, window)
    slope = waveform.final_slope_pct_per_us(time, wave[column], period, step_time, stop, window)
    return [("overshoot_pct", overshoot), ("pre_step_drift_pct", drift),
            ("final_slope_pct_per_us", slope)]


def supply(folder):
    params = read_params(folder)
    fin, stop, count = need(params, "fin", "tstop", "count")
    time, wave = waveform.load(os.path.join(folder, "wave.txt"), ["idd"])
    mean = waveform.mean(time, wave["idd"], stop - count / fin, stop)
    # ngspice's source current flows into the positive node
    return [("idd_ma", -mean * 1e3)]


BENCHES = {
    "func": func,
    "spur": spur,
    "settle": settle,
    "duty_step": lambda folder: step(folder, "ctl1"),
    "delay_step": lambda folder: step(folder, "ctl2"),
    "supply": supply,
    "enable_drop": enable_drop,
    "power_up": power_up,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not np.isfinite(value):
            print(f"measure error: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
