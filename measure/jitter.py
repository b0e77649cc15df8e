"""Added jitter from .noise at the edge crossings"""

import os
import re
import subprocess
import sys

import numpy as np

from measure import waveform
from measure.waveform import MeasureError

# stage, output nets, device path prefixes whose noise it owns
# The loops' devices are counted where their noise reaches the signal path: the
# duty loop at the limiter output and the delay loop at the delayed interpolator.
STAGES = [
    ("limiter", ("limp", "limn"), ("xlimiter.", "xduty.")),
    ("d1", ("t1p", "t1n"), ("xd1.",)),
    ("d2", ("t2p", "t2n"), ("xd2.",)),
    ("d3", ("t3p", "t3n"), ("xd3.",)),
    ("d4", ("t4p", "t4n"), ("xd4.",)),
    ("d5", ("t5p", "t5n"), ("xd5.",)),
    ("d6", ("t6p", "t6n"), ("xd6.",)),
    ("direct", ("xcore.ap", "xcore.an"), ("xcore.xdirect.",)),
    ("delayed", ("xcore.bp", "xcore.bn"), ("xcore.xdelayed.", "xdelay.", "xladder.")),
    ("xor", ("xcore.xp", "xcore.xn"), ("xcore.xxor.",)),
    ("outbuf", ("out_cmos", None), ("xcore.xoutbuf.",)),
]
DIRECT_PATH = ["limiter", "direct", "xor", "outbuf"]
DELAYED_PATH = ["limiter", "d1", "d2", "d3", "d4", "d5", "d6", "delayed", "xor", "outbuf"]
COMPONENT = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_1overf|_thermal)$")
ENTRY = re.compile(r"^onoise_total(\S*)\s*=\s*(\S+)\s*$")


def crossing_slope(time, value, level, start, stop):
    """Mean magnitude of the slope at the crossings of level between start and stop."""
    slopes = []
    above = value > level
    change = np.nonzero(above[:-1] != above[1:])[0]
    for index in change:
        if start <= time[index] <= stop:
            slopes.append(abs((value[index + 1] - value[index]) / (time[index + 1] - time[index])))
    if len(slopes) < 2:
        raise MeasureError(f"fewer than two crossings of {level} between {start} and {stop}")
    return float(np.mean(slopes))


def device_noise(lines, prefixes):
    """RMS output noise of the devices under the given instance prefixes, from `print all` of noise2."""
    total = 0.0
    found = False
    for line in lines:
        match = ENTRY.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        found = True
        try:
            value = float(text)
        except ValueError as error:
            raise MeasureError(f"unparsed noise line {line!r}") from error
        if not name or COMPONENT.search(name):
            continue
        path = name.lstrip("_.")
        path = path.split(".", 1)[1] if "." in path else path
        if any(path.startswith("xdut." + prefix) for prefix in prefixes):
            total += value ** 2
    if not found:
        raise MeasureError("no onoise_total entries in the noise output")
    return float(np.sqrt(total))


def path_jitter(stage_jitter, path):
    missing = [stage for stage in path if stage not in stage_jitter]
    if missing:
        raise MeasureError(f"no jitter figure for {', '.join(missing)}")
    return waveform.rms_sum([stage_jitter[stage] for stage in path])


def added_jitter(stage_jitter):
    """RMS over all output edges: half come from each path."""
    direct = path_jitter(stage_jitter, DIRECT_PATH)
    delayed = path_jitter(stage_jitter, DELAYED_PATH)
    return float(np.sqrt((direct ** 2 + delayed ** 2) / 2)), direct, delayed


def run(deck, folder, name):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    print(f"jitter: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise MeasureError(f"ngspice failed on {name}; see {name}.log")
    return log


def deck_front(root, header, netlist, vdd, temp, enable_dc):
    return "\n".join([
        "DAMSEL jitter run",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/duty_loop.spice",
        f".include {root}/spice/delay_loop.spice",
        f".include {root}/spice/damsel.spice",
        f".param vdd={vdd} fin=200e6 amp=0.4 ten=5n",
        f".temp {temp}",
        f".include {root}/benches/harness.inc",
        f".param endc={enable_dc}",
    ])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not all([folder, header, netlist, vdd, temp]):
        print("jitter: SIGNOFF_DIR, _HEADER, _NETLIST, _VDD and _TEMP must be set", file=sys.stderr)
        return 2
    root = os.getcwd()
    fin = 200e6
    stop = 5e-9 + 1e-6 + 16 / fin
    try:
        nets = [net for _, pair, _ in STAGES for net in pair if net]
        probes = " ".join(f"v(xdut.{net})" if not net.startswith("out") else f"v({net})" for net in nets)

        # settled transient for slopes and loop voltages
        transient = deck_front(root, header, netlist, vdd, temp, 0) + "\n" + "\n".join([
            "Vsine source 0 sin(0 {amp} {fin})",
            ".control", "set num_threads=1",
            f"save {probes} v(xdut.ctl1) v(xdut.ctl2)",
            f"tran 2p {stop} 0 50p",
            f"wrdata slopes.txt {probes}",
            "let c1 = v(xdut.ctl1)[length(v(xdut.ctl1))-1]",
            "let c2 = v(xdut.ctl2)[length(v(xdut.ctl2))-1]",
            'echo "ctl1 $&c1" > loops.txt', 'echo "ctl2 $&c2" >> loops.txt',
            ".endc", ".end", ""])
        run(transient, folder, "transient")
        time, wave = waveform.load(os.path.join(folder, "slopes.txt"), nets)
        loops = dict(line.split() for line in open(os.path.join(folder, "loops.txt")).read().splitlines())
        window = (stop - 16 / fin, stop)
        slopes = {}
        for stage, (p, n), _ in STAGES:
            if n is None:
                slopes[stage] = crossing_slope(time, wave[p], float(vdd) / 2, *window)
            else:
                slopes[stage] = crossing_slope(time, wave[p] - wave[n], 0.0, *window)

        # noise at the balanced point, loop voltages held near their settled values
        # enable is held high, or the operating point has every tail off
        lines = [deck_front(root, header, netlist, vdd, temp, 1), "Vsine source 0 dc 0 ac 1",
                 f".nodeset v(xdut.ctl1)={loops['ctl1']} v(xdut.ctl2)={loops['ctl2']}",
                 ".control", "set num_threads=1", "op"]
        for stage, (p, n), _ in STAGES:
            output = f"v({p})" if p.startswith("out") else (f"v(xdut.{p},xdut.{n})" if n else f"v(xdut.{p})")
            lines += [f"noise {output} Vsine dec 20 1e5 2e10 1", f'echo "stage {stage}"', "print all"]
        lines += [".endc", ".end", ""]
        log = run("\n".join(lines), folder, "noise")
        blocks = re.split(r"^stage (\S+)\s*$", log, flags=re.MULTILINE)
        if len(blocks) != 2 * len(STAGES) + 1:
            raise MeasureError("noise log does not hold one block for each stage")
        stage_jitter = {}
        for index, (stage, _, prefixes) in enumerate(STAGES):
            named, text = blocks[2 * index + 1], blocks[2 * index + 2]
            if named != stage:
                raise MeasureError(f"noise block {named} out of order")
            noise = device_noise(text.splitlines(), prefixes)
            stage_jitter[stage] = noise / slopes[stage]
            print(f"jitter_{stage}_fs = {stage_jitter[stage] * 1e15:.4g}")
        total, direct, delayed = added_jitter(stage_jitter)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    print(f"direct_path_fs = {direct * 1e15:.4g}")
    print(f"delayed_path_fs = {delayed * 1e15:.4g}")
    print(f"added_fs = {total * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
