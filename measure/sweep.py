"""Model sweep over the band and a mismatch population"""

import glob
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import model
from measure.waveform import MeasureError

CORNERS = ["tt", "ss_cold", "ff_hot"]
FREQUENCIES = np.linspace(125e6, 200e6, 16)
POPULATION = 1000
SEED = 7
PAIRS = ["sense"]
EDGE_GROUPS = ["xor", "cml", "cmos"]
SOURCES = ["a_rise", "a_fall", "b_rise", "b_fall"]


def read_params(path):
    """One record of a model parameter file, as written by the model bench."""
    params, table = {}, []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text or text == "end":
            continue
        name, sep, value = text.partition("=")
        if not sep:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}")
        try:
            values = [float(word) for word in value.split()]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}") from error
        name = name.strip()
        if name == "path":
            table.append(values)
        elif len(values) == 1:
            params[name] = values[0]
        else:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}")
    params["path"] = np.array(table)
    return params


def population(samples, vdd):
    """Mean and sigma of each offset over the transistor samples, on the path table's common points."""
    grid = np.round(model.COARSE * vdd, 4)
    tables = []
    for params in samples:
        table = params["path"]
        rows = [table[np.argmin(abs(table[:, 0] - ctl2))] for ctl2 in grid]
        # a fine point within 1 mV stands in for the common point that it displaced
        if any(abs(row[0] - ctl2) > 1.5e-3 for row, ctl2 in zip(rows, grid)):
            raise MeasureError("a sample's path table lacks the common ctl2 points")
        tables.append(np.array(rows))
    tables = np.array(tables)
    reference = float(np.mean([params["limiter_ctl1"] for params in samples]))
    quantities = {
        "threshold": [p["limiter_threshold"] + p["limiter_threshold_slope"] * (reference - p["limiter_ctl1"])
                      for p in samples],
        "duty_target": [p["duty_target"] for p in samples],
        "delay_target": [p["delay_target"] for p in samples],
    }
    for pair in PAIRS:
        rise = np.array([p[pair + "_rise"] for p in samples])
        fall = np.array([p[pair + "_fall"] for p in samples])
        quantities[pair + "_mean"] = (rise + fall) / 2
        quantities[pair + "_difference"] = fall - rise
    for group in EDGE_GROUPS:
        delays = np.array([[p[f"{group}_{source}"] for source in SOURCES] for p in samples])
        quantities[group + "_mean"] = delays.mean(axis=1)
        for index, source in enumerate(SOURCES):
            quantities[f"{group}_{source}_deviation"] = delays[:, index] - delays.mean(axis=1)
    stats = {name: (float(np.mean(values)), float(np.std(values, ddof=1))) for name, values in quantities.items()}
    paths = {}
    for column, name in ((1, "direct"), (3, "delayed")):
        mean = (tables[:, :, column] + tables[:, :, column + 1]) / 2
        difference = tables[:, :, column + 1] - tables[:, :, column]
        paths[name + "_mean"] = (mean.mean(axis=0), mean.std(axis=0, ddof=1))
        paths[name + "_difference"] = (difference.mean(axis=0), difference.std(axis=0, ddof=1))
    fixed = {name: float(np.mean([p[name] for p in samples])) for name in
             ("limiter_threshold_slope", "limiter_delay", "duty_gain", "delay_gain", "ctl1_start", "ctl2_start",
              "ctl1_min", "ctl1_max", "ctl2_min", "ctl2_max", "cml_inverts", "cmos_inverts") + tuple(model.LOOP_NAMES)}
    fixed["limiter_ctl1"] = reference
    return {"grid": grid, "stats": stats, "paths": paths, "fixed": fixed}


def draw(spread, generator):
    """One mismatch sample: every offset from its own sigma, independently."""
    params = dict(spread["fixed"])
    value = {name: mean + sigma * generator.standard_normal() for name, (mean, sigma) in spread["stats"].items()}
    params["limiter_threshold"] = value["threshold"]
    params["duty_target"] = value["duty_target"]
    params["delay_target"] = value["delay_target"]
    for pair in PAIRS:
        params[pair + "_rise"] = value[pair + "_mean"] - value[pair + "_difference"] / 2
        params[pair + "_fall"] = value[pair + "_mean"] + value[pair + "_difference"] / 2
    for group in EDGE_GROUPS:
        for source in SOURCES:
            params[f"{group}_{source}"] = value[group + "_mean"] + value[f"{group}_{source}_deviation"]

    # each path's offsets move together along ctl2, scaled by each point's own sigma
    columns = {}
    for name, (mean, sigma) in spread["paths"].items():
        columns[name] = mean + sigma * generator.standard_normal()
    rows = []
    for index, ctl2 in enumerate(spread["grid"]):
        direct = columns["direct_mean"][index], columns["direct_difference"][index]
        delayed = columns["delayed_mean"][index], columns["delayed_difference"][index]
        rows.append((ctl2, direct[0] - direct[1] / 2, direct[0] + direct[1] / 2,
                     delayed[0] - delayed[1] / 2, delayed[0] + delayed[1] / 2))
    params["path"] = rows
    return params


def record_text(params, fin):
    params = dict(params, fin=fin, cycles=model.MODEL_CYCLES, window=model.MODEL_WINDOW)
    lines = []
    for name, value in params.items():
        if name == "path":
            lines += ["path = " + " ".join(f"{item:.9g}" for item in row) for row in value]
        else:
            lines.append(f"{name} = {value:.9g}")
    return "\n".join(lines) + "\nend\n"


def corner_samples(root, corner):
    pattern = os.path.join(root, "build", "sweep", f"blocks_{corner}", "spec", "model_blocks", "*", "params.txt")
    paths = sorted(glob.glob(pattern))
    if len(paths) < 3:
        raise MeasureError(f"{pattern} matches {len(paths)} parameter files, fewer than 3: run make sweep")
    return paths


def prepare(root, corner, vdd, generator):
    paths = corner_samples(root, corner)
    samples = [read_params(path) for path in paths]
    spread = population(samples, vdd)
    print(f"sweep: {corner}, {len(samples)} transistor samples, {POPULATION} model samples at "
          f"{len(FREQUENCIES)} frequencies", flush=True)
    draws = [draw(spread, generator) for _ in range(POPULATION)]
    return spread, "".join(record_text(params, fin) for fin in FREQUENCIES for params in draws)


def run(root, corner, text, out):
    binary = os.path.join(root, "build", "model", "damsel_model")
    started = time.monotonic()
    result = subprocess.run([binary, "-"], input=text, capture_output=True, text=True)
    elapsed = time.monotonic() - started
    if result.returncode != 0:
        raise MeasureError(f"the model failed at {corner}: {result.stderr.strip()}")
    records = model.parse_results(result.stdout)
    if len(records) != len(FREQUENCIES) * POPULATION:
        raise MeasureError(f"the model gave {len(records)} results for {len(FREQUENCIES) * POPULATION} records")
    with open(out, "w") as handle:
        handle.write("corner,fin,sample,fin_dbc,cml_fin_dbc,cmos_fin_dbc,f4_dbc,settled\n")
        for index, record in enumerate(records):
            fin = FREQUENCIES[index // POPULATION]
            handle.write(f"{corner},{fin:.6g},{index % POPULATION + 1},{record['fin_dbc']:.4f},"
                         f"{record['cml_fin_dbc']:.4f},{record['cmos_fin_dbc']:.4f},{record['f4_dbc']:.4f},"
                         f"{int(record['settled'])}\n")
    return records, elapsed


def summary(corner, spread, records, elapsed):
    lines = [f"{corner}: {len(records)} model runs in {elapsed:.1f} s, {elapsed / len(records) * 1e3:.3f} ms each"]
    stats = spread["stats"]
    lines.append("  sigma: " + ", ".join(f"{name} {sigma * (1e12 if abs(sigma) < 1e-9 else 100):.3g}"
                                         f"{' ps' if abs(sigma) < 1e-9 else '%'}"
                                         for name, (_, sigma) in stats.items() if name != "threshold"))
    unsettled = sum(1 for record in records if not record["settled"])
    lines.append(f"  unsettled runs: {unsettled}")
    lines.append("  fin MHz   fin spur dBc: worst   0.135%   median   | 4 fin spur dBc: worst   median")
    for index, fin in enumerate(FREQUENCIES):
        chunk = records[index * POPULATION:(index + 1) * POPULATION]
        fin_spur = np.array([record["fin_dbc"] for record in chunk])
        f4_spur = np.array([record["f4_dbc"] for record in chunk])
        lines.append(f"  {fin / 1e6:7.1f}   {fin_spur.min():24.2f} {np.percentile(fin_spur, 0.135):8.2f} "
                     f"{np.median(fin_spur):8.2f}   | {f4_spur.min():21.2f} {np.median(f4_spur):8.2f}")
    fin_spur = np.array([record["fin_dbc"] for record in records])
    f4_spur = np.array([record["f4_dbc"] for record in records])
    lines.append(f"  below 26 dBc: f_in spur {int(np.sum(fin_spur < 26))}, 4 f_in spur {int(np.sum(f4_spur < 26))}"
                 f" of {len(records)}")
    return lines


def main(argv):
    root = os.getcwd()
    with open(os.path.join(root, "signoff", "damsel.limits.toml"), "rb") as handle:
        vdd = {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}
    generator = np.random.default_rng(SEED)
    lines = []
    try:
        prepared = {corner: prepare(root, corner, vdd[corner], generator) for corner in CORNERS}

        # one model process for each corner
        with ThreadPoolExecutor(len(CORNERS)) as pool:
            futures = {corner: pool.submit(run, root, corner, prepared[corner][1],
                                           os.path.join(root, "build", "sweep", f"{corner}.csv"))
                       for corner in CORNERS}
            for corner in CORNERS:
                records, elapsed = futures[corner].result()
                lines += summary(corner, prepared[corner][0], records, elapsed)
        print("\n".join(lines), flush=True)
    except (MeasureError, OSError) as error:
        print(f"sweep: failed: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(root, "build", "records", "sweep.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
