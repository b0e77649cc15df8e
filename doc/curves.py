"""DAMSEL datasheet curves"""

import argparse
import csv
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import waveform  # noqa: E402
from measure.post import read_params, need  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sources import SourceError, project_path  # noqa: E402

GENERATOR = "doc/curves.py"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SWEEP_HEADER = ["corner", "fin", "sample", "fin_dbc", "cml_fin_dbc", "cmos_fin_dbc", "f4_dbc", "settled"]
SPECTRUM_RUN = "spec/spur/tt_fin_200000000.0_sample_1"
DELAY_LOG = "spec/delay/tt/run.log"
JITTER_LOG = "spec/jitter/tt/command.log"
ENABLE_RUN = "spec/enable/tt"
FIN_SPUR_LIMIT = 26.0
JITTER_LIMIT = 600.0
LIMITER_DUTY_LIMIT = 0.5
OUTPUT_DUTY_LIMIT = 1.0

# The 0.135% point needs enough samples at each fin to lie inside the population.
SWEEP_FINS = 16
SWEEP_SAMPLES = 1000


class CurveError(Exception):
    pass


def source(path, remedy):
    if not os.path.exists(path):
        raise CurveError(f"{path} is missing: {remedy}")
    return path


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(figure)
    print(f"curves: wrote {path}, {os.path.getsize(path) // 1024} kB", flush=True)


# Output spectrum at tt

def spectrum(folder, out, run_name):
    run = os.path.join(folder, SPECTRUM_RUN)
    source(os.path.join(run, "wave.txt"), f"the spur bench's run at tt, 200 MHz, sample 1 is not in {folder}")
    fin, stop, count = need(read_params(run), "fin", "tstop", "count")
    time, wave = waveform.load(os.path.join(run, "wave.txt"), ["outd", "cmos"])

    # take every bin of the whole-cycle window up to 8 f_in
    count = int(count)
    orders = np.arange(1, 8 * count + 1) / count
    lines = {}
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    for name, label, shift, colour in (("outd", "out_p - out_n", -0.04, "tab:blue"),
                                       ("cmos", "out_cmos", 0.04, "tab:orange")):
        amplitude = waveform.harmonics(time, wave[name], fin, count, stop, list(orders))
        carrier = amplitude[2.0]
        level = np.array([20 * np.log10(max(amplitude[order] / carrier, 1e-6)) for order in orders])
        axes.vlines(orders + shift, -120, level, colors=colour, linewidth=1, label=label)
        lines[name] = {order: -level[list(orders).index(order)] for order in (1.0, 4.0)}
        print(f"curves: spectrum at tt, {label}: f_in {lines[name][1.0]:.2f} dBc, "
              f"4 f_in {lines[name][4.0]:.2f} dBc", flush=True)
    axes.axhline(-FIN_SPUR_LIMIT, color="black", linestyle="--", linewidth=0.8, label="-26 dBc")
    axes.set_xlim(0, 8.3)
    axes.set_ylim(-120, 5)
    axes.set_xlabel(f"frequency / f_in (f_in = {fin / 1e6:g} MHz)")
    axes.set_ylabel("dB against the 2 f_in line")
    axes.legend(loc="upper right", fontsize=7)
    save(plt, figure, os.path.join(out, "spectrum_tt.png"))
    return ("spectrum_tt.png",
            f"Output spectrum at tt, {fin / 1e6:g} MHz, 400 mV sine, mismatch sample 1, over the {count} whole "
            f"input cycles that the spur bench analyses, in bins of f_in / {count}. The f_in line lies "
            f"{lines['outd'][1.0]:.1f} dBc below the 2 f_in line at out_p - out_n and {lines['cmos'][1.0]:.1f} dBc "
            f"at out_cmos, the 4 f_in line {lines['outd'][4.0]:.1f} and {lines['cmos'][4.0]:.1f} dBc. "
            f"Spur bench of the {run_name}, extracted core, drawn by {GENERATOR}.")


# f_in spur over the band

def read_sweep(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != SWEEP_HEADER:
            raise CurveError(f"{path}: header {header} is not {','.join(SWEEP_HEADER)}")
        spurs, unsettled = {}, {}
        for number, line in enumerate(reader, start=2):
            if len(line) != len(SWEEP_HEADER):
                raise CurveError(f"{path}, line {number}: {len(line)} fields")
            try:
                fin, spur, settled = float(line[1]), float(line[3]), int(line[7])
            except ValueError as error:
                raise CurveError(f"{path}, line {number}: {error}") from error
            if settled not in (0, 1) or not np.isfinite(spur):
                raise CurveError(f"{path}, line {number}: settled must be 0 or 1 and fin_dbc a number")
            spurs.setdefault(fin, [])
            if settled:
                spurs[fin].append(spur)
            else:
                unsettled[fin] = unsettled.get(fin, 0) + 1
    if len(spurs) < SWEEP_FINS:
        raise CurveError(f"{path}: {len(spurs)} fin values, at least {SWEEP_FINS} needed")
    for fin, values in spurs.items():
        if len(values) + unsettled.get(fin, 0) < SWEEP_SAMPLES:
            raise CurveError(f"{path}: {len(values)} samples at {fin:g} Hz, at least {SWEEP_SAMPLES} needed")
        if not values:
            raise CurveError(f"{path}: no settled sample at {fin:g} Hz")
    return spurs, unsettled


def transistor_points(folder):
    path = source(os.path.join(folder, "spec", "values.csv"), f"{folder} holds no signoff run")
    points = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise CurveError(f"{path} lacks the row, where or value column")
        for line in reader:
            if line["row"] != "fin_spur" or not line["value"].strip():
                continue
            match = re.match(r"(\S+) fin=(\S+) sample \d+$", line["where"])
            if not match:
                raise CurveError(f"{path}: fin_spur point {line['where']!r} names no corner, fin and sample")
            points.setdefault(match.group(1), []).append((float(match.group(2)), float(line["value"])))
    if not points:
        raise CurveError(f"{path} has no fin_spur point")
    return points


def band(folder, sweep, out, run_name):
    paths = {corner: source(os.path.join(sweep, f"{corner}.csv"), "run make sweep") for corner in CORNERS}
    points = transistor_points(folder)
    worst_model, left_out, counts = [], 0, set()
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        spurs, unsettled = read_sweep(paths[corner])
        fins = np.array(sorted(spurs))
        median = [np.median(spurs[fin]) for fin in fins]
        tail = [np.percentile(spurs[fin], 0.135) for fin in fins]
        worst = [np.min(spurs[fin]) for fin in fins]
        colour = COLOURS[corner]
        left_out += sum(unsettled.values())
        counts.add((len(fins), min(len(spurs[fin]) + unsettled.get(fin, 0) for fin in fins)))
        worst_model.append((min(tail), min(worst), corner))
        axes.plot(fins / 1e6, median, color=colour, linewidth=1.2, label=f"{corner}, median")
        axes.plot(fins / 1e6, tail, color=colour, linewidth=1, linestyle="--")
        axes.plot(fins / 1e6, worst, color=colour, linewidth=0.8, linestyle=":")
        print(f"curves: sweep {corner}: {len(fins)} fin values, worst {min(worst):.2f} dBc, "
              f"0.135% point {min(tail):.2f} dBc, {sum(unsettled.values())} unsettled samples left out", flush=True)
        if corner in points:
            # spread the corners' points apart at each band edge
            fin, value = np.array(points[corner]).T
            axes.plot(fin / 1e6 + 1.5 * (CORNERS.index(corner) - 1), value, "x", color=colour, markersize=4)
    axes.plot([], [], color="grey", linestyle="--", label="0.135% point")
    axes.plot([], [], color="grey", linestyle=":", label="worst sample")
    axes.plot([], [], "x", color="grey", label="transistors, fin_spur samples")
    axes.axhline(FIN_SPUR_LIMIT, color="black", linestyle="-.", linewidth=0.8, label="26 dBc")
    axes.set_xlabel("f_in (MHz)")
    axes.set_ylabel("f_in spur (dBc)")
    axes.legend(fontsize=6, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    save(plt, figure, os.path.join(out, "fin_spur_band.png"))
    fins, samples = min(counts)
    tail, worst, corner = min(worst_model)
    unsettled_text = (f" {left_out} samples whose loops had not settled are left out of the curves."
                      if left_out else " Every sample's loops settled.")
    return ("fin_spur_band.png",
            f"f_in spur against f_in from the model's sweep, {fins} values of f_in with at least {samples} "
            f"mismatch samples each at every corner: the median (solid), the 0.135% point (dashed) and the worst "
            f"sample (dotted). The lowest 0.135% point is {tail:.1f} dBc and the worst sample {worst:.1f} dBc, "
            f"both model figures.{unsettled_text} The crosses are the transistors' fin_spur samples of the "
            f"{run_name} on the extracted core, set apart by corner at each band edge, and the dash-dot line is the "
            f"26 dBc limit. Drawn by {GENERATOR} from the model sweep's CSV files.")


# Loops from enable

def cycle_duty(time, value, level):
    rise = waveform.crossings(time, value, level, 1)
    fall = waveform.crossings(time, value, level, -1)
    ends, duties = [], []
    for begin, end in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > begin) & (fall < end)]
        if len(inside) == 1:
            ends.append(end)
            duties.append((inside[0] - begin) / (end - begin) * 100)
    if len(ends) < 8:
        raise CurveError(f"only {len(ends)} whole cycles crossing {level:g} V")
    return np.array(ends), np.array(duties)


def settled_from(time, duty, limit):
    """End of the last cycle whose duty lies further than limit from 50%."""
    outside = np.nonzero(np.abs(duty - 50) > limit)[0]
    if len(outside) == 0:
        return time[0]
    if outside[-1] == len(duty) - 1:
        raise CurveError(f"the duty is still more than {limit}% from 50% in the last cycle")
    return time[outside[-1] + 1]


def read_figure(path, name):
    for line in open(path).read().splitlines():
        match = re.match(rf"{name} = (\S+)$", line.strip())
        if match:
            return float(match.group(1))
    raise CurveError(f"{path} prints no {name}")


def enable(run, out, run_name):
    remedy = "run signoff sim signoff/damsel.toml enable --corner tt -j 1 --out build/datasheet/enable"
    for name in ("wave.txt", "loops.txt", "params.txt", "post.log"):
        source(os.path.join(run, name), remedy)
    fin, vdd, measured = need(read_params(run), "fin", "vdd", "tstop")
    time, wave = waveform.load(os.path.join(run, "wave.txt"), ["limd", "cmos"])
    loop_time, loops = waveform.load(os.path.join(run, "loops.txt"), ["ctl1", "ctl2"])
    start = measured - 1e-6
    limiter_time, limiter = cycle_duty(time, wave["limd"], 0.0)
    output_time, output = cycle_duty(time, wave["cmos"], vdd / 2)
    pairs = len(output) // 2 * 2
    pair_time, pair_duty = output_time[1:pairs:2], output[:pairs].reshape(-1, 2).mean(axis=1)
    post = os.path.join(run, "post.log")
    limiter_error = read_figure(post, "limiter_duty_error_pct")
    output_error = read_figure(post, "output_duty_error_pct")
    limiter_settled = (settled_from(limiter_time, limiter, LIMITER_DUTY_LIMIT) - start) * 1e6
    output_settled = (settled_from(pair_time, pair_duty, OUTPUT_DUTY_LIMIT) - start) * 1e6
    print(f"curves: enable at tt: limiter within {LIMITER_DUTY_LIMIT}% from {limiter_settled:.2f} us, output "
          f"within {OUTPUT_DUTY_LIMIT}% from {output_settled:.2f} us; duty errors at 1 us {limiter_error:.3f}% "
          f"and {output_error:.3f}%", flush=True)

    # draw the loop voltages above the duties
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    upper.plot((loop_time - start) * 1e6, loops["ctl1"], color="tab:purple", linewidth=1, label="ctl1")
    upper.plot((loop_time - start) * 1e6, loops["ctl2"], color="tab:brown", linewidth=1, label="ctl2")
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="center right")
    lower.plot((limiter_time - start) * 1e6, limiter, color="tab:blue", linewidth=1, label="limiter, each input cycle")
    lower.plot((output_time - start) * 1e6, output, color="tab:orange", linewidth=0.6, alpha=0.6,
               label="out_cmos, each output cycle")
    lower.plot((pair_time - start) * 1e6, pair_duty, color="tab:red", linewidth=1, label="out_cmos, mean of two cycles")
    for limit, style in ((LIMITER_DUTY_LIMIT, ":"), (OUTPUT_DUTY_LIMIT, "--")):
        lower.axhline(50 + limit, color="black", linestyle=style, linewidth=0.7)
        lower.axhline(50 - limit, color="black", linestyle=style, linewidth=0.7)
    lower.axvline(1.0, color="grey", linewidth=0.7)
    lower.set_ylim(45, 55)
    lower.set_ylabel("duty (%)")
    lower.set_xlabel(f"time from enable (us), {fin / 1e6:g} MHz sine at tt")
    lower.legend(fontsize=7, loc="lower right")
    save(plt, figure, os.path.join(out, "enable_tt.png"))
    return ("enable_tt.png",
            f"ctl1 and ctl2 (top) and the duty of each limiter and out_cmos cycle (bottom) from enable, "
            f"{fin / 1e6:g} MHz, 400 mV sine, tt. The dotted lines lie 0.5% and the dashed lines 1% from 50%. "
            f"The limiter stays within 0.5% from {limiter_settled:.2f} us and the mean of each two output cycles "
            f"within 1% from {output_settled:.2f} us. Over the 8 cycles before 1 us the bench read a limiter duty "
            f"error of {limiter_error:.3f}% and an output duty error of {output_error:.3f}%. Single output cycles "
            f"alternate because the two halves of the input cycle make them, which is the f_in spur. "
            f"Enable bench, {run_name}, extracted core, drawn by {GENERATOR}.")


# Delay against ctl2

def read_delay_log(path):
    lines = open(path).read().splitlines()
    levels, table = {}, []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0] in ("vdd", "th1", "th2", "th3", "th4", "preset") and words[0] not in levels:
            try:
                levels[words[0]] = float(words[1])
            except ValueError as error:
                raise CurveError(f"{path}, line {index + 1}: {line!r}") from error
        if words == ["Index", "fraction", "delay", "edge"]:
            table.append(index)
    if not table:
        raise CurveError(f"{path} prints no table of fraction, delay and edge")

    # read every page of the table
    rows = []
    for header in table:
        page = []
        for number in range(header + 1, len(lines)):
            line = lines[number].strip()
            if not line or set(line) == {"-"}:
                if page and not line:
                    break
                continue
            words = line.split()
            if not words[0].isdigit():
                break
            try:
                position, fraction, delay_s, _ = int(words[0]), *map(float, words[1:])
            except ValueError as error:
                raise CurveError(f"{path}, line {number + 1}: unparsed {line!r}") from error
            page.append((position, fraction, delay_s))
        rows += page
    rows = sorted(set(rows))
    if [row[0] for row in rows] != list(range(len(rows))) or len(rows) < 2:
        raise CurveError(f"{path}: the table's indices do not run from 0 without a gap")
    if "vdd" not in levels:
        raise CurveError(f"{path} gives no operating point for vdd")
    return np.array([row[1] for row in rows]), np.array([row[2] for row in rows]), levels


def delay(folder, out, run_name):
    path = source(os.path.join(folder, DELAY_LOG), f"the delay bench's run at tt is not in {folder}")
    fraction, delay_s, levels = read_delay_log(path)
    vdd = levels["vdd"]
    print(f"curves: delay at tt: {len(fraction)} points of ctl2, {delay_s.min() * 1e12:.0f} to "
          f"{delay_s.max() * 1e12:.0f} ps", flush=True)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.plot(fraction * vdd, delay_s * 1e12, "o-", markersize=2.5, linewidth=1, color="tab:blue")
    for fin in (125e6, 200e6):
        axes.axhline(0.25e12 / fin, color="black", linestyle="--", linewidth=0.7)
        axes.text(fraction[0] * vdd, 0.25e12 / fin + 20, f"90 deg at {fin / 1e6:g} MHz", fontsize=7)
    handovers = [f"th{number}" for number in range(1, 5) if f"th{number}" in levels]
    for name in handovers:
        number = int(name[2])
        axes.axvline(levels[name], color="grey", linestyle=":", linewidth=0.8)
        axes.text(levels[name], delay_s.max() * 1e12, f" taps {number + 1}/{number + 2}", fontsize=6,
                  rotation=90, va="top")
    if "preset" in levels:
        axes.axvline(levels["preset"], color="tab:green", linestyle="-.", linewidth=0.8)
        axes.text(levels["preset"], delay_s.min() * 1e12, " preset", fontsize=6, rotation=90, color="tab:green")
    axes.set_xlabel(f"ctl2 (V), vdd = {vdd:g} V")
    axes.set_ylabel("delay of B after A (ps)")
    degrees = axes.secondary_yaxis("right", functions=(lambda ps: ps * 360 * 200e6 * 1e-12,
                                                       lambda deg: deg / (360 * 200e6 * 1e-12)))
    degrees.set_ylabel("deg at 200 MHz")
    save(plt, figure, os.path.join(out, "delay_ctl2_tt.png"))
    marks = (f"The dotted lines are the steering thresholds th1 to th4 from the bench's operating point, where "
             f"the tail current hands over from one tap to the next, and the dash-dot line is the tap 3 preset. "
             if handovers else "The log gives no steering thresholds, so the hand-overs are not marked. ")
    return ("delay_ctl2_tt.png",
            f"Delay of B after A against ctl2 at tt, {len(fraction)} points from {delay_s.min() * 1e12:.0f} to "
            f"{delay_s.max() * 1e12:.0f} ps. {marks}The dashed lines mark 90 degrees at both band edges. "
            f"Delay bench of the {run_name}, with schematic chain cells and the extracted core, drawn by "
            f"{GENERATOR}.")


# Jitter terms by stage

def read_jitter_log(path):
    terms, added = [], None
    for number, line in enumerate(open(path).read().splitlines(), start=1):
        if not re.match(r"(jitter_\w+|added)_fs\b", line):
            continue
        match = re.match(r"(jitter_(\w+)|added)_fs = ([-+0-9.eE]+)$", line.strip())
        if not match:
            raise CurveError(f"{path}, line {number}: unparsed {line!r}")
        value = float(match.group(3))
        if match.group(1) == "added":
            added = value
        else:
            terms.append((match.group(2), value))
    if added is None or not terms:
        raise CurveError(f"{path} prints no added_fs or no jitter terms")
    return terms, added


def jitter(folder, out, run_name):
    path = source(os.path.join(folder, JITTER_LOG), f"the jitter bench's run at tt is not in {folder}")
    terms, added = read_jitter_log(path)
    print(f"curves: jitter at tt: {len(terms)} terms, added {added:g} fs", flush=True)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.6))
    names = [name for name, _ in terms] + ["added (total)"]
    values = [value for _, value in terms] + [added]
    colours = ["tab:blue"] * len(terms) + ["tab:red"]
    positions = np.arange(len(names))[::-1]
    axes.barh(positions, values, color=colours, height=0.7)
    axes.set_yticks(positions, names, fontsize=6)
    axes.axvline(JITTER_LIMIT, color="black", linestyle="--", linewidth=0.8, label="600 fs limit")
    axes.set_xlabel("RMS jitter (fs), estimate from .noise at each stage's crossing, tt")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(axis="y", visible=False)
    save(plt, figure, os.path.join(out, "jitter_tt.png"))
    return ("jitter_tt.png",
            f"Jitter terms at tt with a 400 mV sine at 200 MHz, each from .noise with its stage at its own "
            f"crossing over the slope there, since ngspice has no periodic noise analysis. A suffix names a "
            f"shared block's share at that stage, and the node terms are the noise at ctl1, ctl2 and nbias after "
            f"the loops' correction. Each chain cell's bar is before its weight, so the added jitter of {added:g} fs is the "
            f"RMS over both paths' edges and not the sum of the bars. The dashed line is the 600 fs limit. "
            f"Jitter bench of the {run_name}, extracted core with its parts split on the core's schematic, drawn "
            f"by {GENERATOR}.")


def write_include(path, figures, sources):
    out = [f".. Generated by {GENERATOR} from {', '.join(sources)}; do not edit.", ""]
    for image, caption in figures:
        if image is None:
            out += [caption, ""]
            continue
        out += [f".. figure:: {image}", "   :width: 90%", ""]
        words, line = caption.split(), "  "
        for word in words:
            if len(line) + len(word) > 100:
                out.append(line)
                line = "  "
            line += " " + word
        out += [line, ""]
    with open(path, "w") as handle:
        handle.write("\n".join(out))
    print(f"curves: wrote {path}")


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves")
    parser.add_argument("--folder", default="build/signoff/damsel", help="the signoff run's output folder")
    parser.add_argument("--run", help='the signoff run, as the captions name it, e.g. "CI run of commit 1234abc"')
    parser.add_argument("--sweep", default="build/sweep", help="the model sweep's folder of CORNER.csv")
    parser.add_argument("--enable", default="build/datasheet/enable", help="the enable bench's signoff sim folder")
    parser.add_argument("--enable-run", help='the enable bench\'s run, e.g. "signoff sim on commit 1234abc"')
    parser.add_argument("--out", default="doc")
    parser.add_argument("--check", action="store_true", help="only check that the run and sweep sources exist")
    parser.add_argument("--no-sweep", action="store_true",
                        help="leave the band curve out and say so in the captions, while the model has no sweep")
    args = parser.parse_args(argv[1:])

    try:
        # check the sources first
        if not args.check and not (args.run and args.enable_run):
            raise CurveError("name the runs with --run and --enable-run")
        if not os.path.isdir(args.folder):
            raise CurveError(f"{args.folder} is missing: run signoff run signoff/damsel.toml, or name the run's folder")
        source(os.path.join(args.folder, SPECTRUM_RUN, "wave.txt"), f"the spur run at tt is not in {args.folder}")
        source(os.path.join(args.folder, DELAY_LOG), f"the delay run at tt is not in {args.folder}")
        source(os.path.join(args.folder, JITTER_LOG), f"the jitter run at tt is not in {args.folder}")
        if not args.no_sweep:
            for corner in CORNERS:
                source(os.path.join(args.sweep, f"{corner}.csv"), "run make sweep")
        if args.check:
            print("curves: every source of the run and the sweep is there")
            return 0

        # draw each curve
        figures = [spectrum(args.folder, args.out, args.run)]
        if args.no_sweep:
            print("curves: the band curve is left out, as asked by --no-sweep", flush=True)
            figures.append((None, "The f_in spur over the band from the model's sweep is not drawn in this "
                                  "version, since the model and its sweep are not built yet."))
        else:
            figures.append(band(args.folder, args.sweep, args.out, args.run))
        figures.append(enable(os.path.join(args.enable, ENABLE_RUN), args.out, args.enable_run))
        figures.append(delay(args.folder, args.out, args.run))
        figures.append(jitter(args.folder, args.out, args.run))
        sources = [args.folder, args.enable] + ([] if args.no_sweep else [args.sweep])
        write_include(os.path.join(args.out, "curves.rst"), figures, [project_path(path) for path in sources])
    except (CurveError, MeasureError, SourceError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
