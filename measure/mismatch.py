"""f_in spur over mismatch samples"""

import csv
import math
import re
import sys

import numpy as np

from measure.waveform import MeasureError


def alternation(dbc):
    """Pulse alternation, as a share of the input period, that gives this f_in spur on ideal edges."""
    return 10 ** (-np.asarray(dbc, dtype=float) / 20) / math.pi


def three_sigma_dbc(values):
    """f_in spur at 3 sigma of the alternation over the samples.

    The spectrum gives the alternation's size but not its sign, so its mean is
    taken as zero and its sigma as the RMS over the samples.
    """
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("3 sigma needs two or more finite spur figures")
    sigma = math.sqrt(np.mean(alternation(values) ** 2))
    return -20 * math.log10(3 * math.pi * sigma), sigma


def read_samples(path, row):
    """{corner: [(sample, dBc)]} for one row of a signoff values.csv."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    found = {}
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            sample = re.search(r"sample (\d+)", line["where"] or "")
            if not sample:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise MeasureError(f"{path}: unparsed value {line['value']!r}") from error
            corner = line["where"].split()[0]
            found.setdefault(corner, []).append((int(sample.group(1)), value))
    return found


def summary(corner, samples, expected):
    """Lines of the record for one corner; raises when samples are missing."""
    values = [value for _, value in samples]
    lines = [f"{corner}: {len(values)} of {expected} samples"]
    lines += [f"  sample {seed}: fin_dbc = {value:.4g}" for seed, value in sorted(samples)]
    if len(values) != expected:
        raise MeasureError("\n".join(lines + [f"{corner}: {expected - len(values)} samples gave no figure"]))
    spur, sigma = three_sigma_dbc(values)
    worst = min(samples, key=lambda item: item[1])
    lines += [
        f"  worst sample: {worst[1]:.4g} dBc (sample {worst[0]})",
        f"  figures: mean {np.mean(values):.4g} dBc, sigma {np.std(values, ddof=1):.3g} dB",
        f"  alternation: sigma {sigma * 100:.4g}% of the input period (RMS, mean taken as zero)",
        f"  3 sigma f_in spur: {spur:.4g} dBc",
    ]
    return lines


def main(argv):
    if len(argv) < 4:
        print("usage: python3 -m measure.mismatch ROW SAMPLES VALUES.CSV...", file=sys.stderr)
        return 2
    row = argv[1]
    try:
        expected = int(argv[2])
    except ValueError:
        print(f"mismatch: sample count {argv[2]!r} is not a number", file=sys.stderr)
        return 2
    status = 0
    for path in argv[3:]:
        print(f"mismatch: reading {path}", flush=True)
        try:
            found = read_samples(path, row)
            if not found:
                raise MeasureError(f"{path}: no sampled figure of row {row}")
            for corner, samples in found.items():
                print("\n".join(summary(corner, samples, expected)), flush=True)
        except MeasureError as error:
            print(f"mismatch error: {error}", flush=True)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
