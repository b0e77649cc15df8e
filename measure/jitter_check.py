"""Transient check of the jitter estimate with seeded noise"""

import concurrent.futures
import os
import sys

import numpy as np

from measure import jitter, ngspice, waveform
from measure.waveform import MeasureError

BOLTZMANN = 1.380649e-23
HOLD = 50e-12
TARGET = 3e-12
GAIN = 1e-4
WARMUP = 80e-9
CYCLES = 60
AGREE = (0.6, 1.6)
LIMITER_TAIL = "xdut.xlimiter.tail1"


def noise_resistance(hold, temperature):
    """Resistor whose thermal noise density matches unit-sigma samples held for hold seconds."""
    return hold / (2 * BOLTZMANN * (temperature + 273.15))


def held_samples(frequency, hold):
    """Shape of the density of samples held for hold seconds, one at low frequency."""
    return np.sinc(frequency * hold) ** 2


def chosen_cell(weights):
    """Chain cell whose weight at B lies most inside (0, 1), so that the share rule is tested."""
    inside = {j: weight for j, weight in weights.items() if 0.05 < weight < 0.95}
    if not inside:
        return 2
    return min(inside, key=lambda j: abs(inside[j] - 0.5))


def chosen_tail(shares, targets):
    """Tap with current whose pair is most fully switched at B's crossing."""
    active = [k for k in range(2, 7) if shares[k] > 0.05]
    if not active:
        raise MeasureError("no tap carries current")
    return max(active, key=lambda k: abs(targets[k]))


def paired_shifts(clean, noisy):
    """Move of each clean crossing to the nearest noisy crossing of the same direction."""
    shifts = []
    for direction in (1, -1):
        first, second = np.asarray(clean[direction]), np.asarray(noisy[direction])
        if first.size == 0:
            continue
        if second.size == 0:
            raise MeasureError("the noisy run lost a direction of crossings")
        nearest = second[np.argmin(np.abs(second[None, :] - first[:, None]), axis=1)]
        shifts.append(nearest - first)
    shifts = np.concatenate(shifts) if shifts else np.array([])
    if shifts.size < 8:
        raise MeasureError("a run has too few crossings to compare")
    if np.any(np.abs(shifts) > 100e-12):
        raise MeasureError("a crossing moved by more than 100 ps")
    return shifts


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(np.sqrt(np.mean(values ** 2)))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    temp_text = os.environ.get("SIGNOFF_TEMP")
    if not all([folder, header, netlist, vdd_text, temp_text]):
        print("jitter_check: SIGNOFF_DIR, _HEADER, _NETLIST, _VDD and _TEMP must be set", file=sys.stderr)
        return 2
    sessions = []
    try:
        report = check(os.getcwd(), folder, header, netlist, float(vdd_text), float(temp_text), sessions)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"jitter_check: failed: {error}", file=sys.stderr)
        return 1
    finally:
        for session in sessions:
            session.close()
    for name, value in report:
        print(f"{name} = {value:.4g}")
    ratios = [value for name, value in report if name.endswith("_ratio")]
    if not all(AGREE[0] <= ratio <= AGREE[1] for ratio in ratios):
        print(f"jitter_check: a measured to expected ratio lies outside {AGREE[0]} to {AGREE[1]}")
        return 1
    return 0


def check(root, folder, header, netlist, vdd, temperature, sessions):
    period = 1 / jitter.FIN
    # the check runs the core's schematic, on which the estimate splits the core, where the core is extracted
    if not jitter.core_is_hierarchical(ngspice.read_netlist(netlist)):
        netlist = jitter.schematic_core_netlist(netlist, root, folder)
        print("jitter_check: the core is extracted; the check runs its schematic", flush=True)
    circuits = ngspice.read_netlist(netlist)
    circuits.update(ngspice.read_netlist(os.path.join(root, "spice", "damsel.spice")))
    state = jitter.settle(root, folder, header, netlist, vdd)
    levels = state["levels"]
    stage_lines = jitter.stage_lines(levels, circuits)
    batch = jitter.start_hold(root, folder, header, netlist, vdd, levels)
    sessions.append(batch)

    # pick the chain cell and the tail after the tap shares
    session = jitter.open_session(sessions, jitter.deck_front(root, header, netlist, 1) + stage_lines + [".end", ""],
                                  folder, "check_shares")
    stages = jitter.Stages(session, folder, "check_shares")
    stages.solve("input", jitter.LIMITER, 0.0)
    stages.set("t1", jitter.SATURATE)
    levels_b = [stages.level(jitter.B)]
    for k in range(2, 7):
        stages.set(f"t{k}", -jitter.SATURATE)
        levels_b.append(stages.level(jitter.B))
        stages.set(f"t{k}", 0.0)
    jitter.close_session(sessions, session)
    shares = jitter.tap_shares(levels_b)
    weights = jitter.chain_weights(shares)
    cell = chosen_cell(weights)
    tail = chosen_tail(shares, state["taps_at_b"])
    tail_net = f"xdut.xcore.xdelayed.tail{tail}"
    convert_net = jitter.gate_net("convert")[0]
    limiter_tail_net = LIMITER_TAIL
    for net in (tail_net, convert_net, limiter_tail_net):
        if not jitter.present(circuits, net):
            raise MeasureError(f"net {net} is not in the netlist")
    plus, minus = jitter.TAPS[cell]
    gate, mid = jitter.GATE

    # sources: current noise into the limiter's first-stage output, its tail and its gate, into d(cell)'s
    # output, into one interpolator tail and into the converter output
    first_p, first_n = jitter.LIMITER1
    sources = {
        "first": (f"Gcheck_first {first_n} {first_p} check_first 0", "limiter1", 1.0,
                  [("first", jitter.LIMITER1, 0.0, False), ("lim", jitter.LIMITER, 0.0, False),
                   ("output", ("out_cmos", None), vdd / 2, False)]),
        "chain": (f"Gcheck_chain {minus} {plus} check_chain 0", f"d{cell}", weights[cell],
                  [(f"t{cell}", (plus, minus), 0.0, False), ("b", jitter.B, 0.0, False), ("output", ("out_cmos", None), vdd / 2, True)]),
        "tail": (f"Gcheck_tail {tail_net} 0 check_tail 0", "delayed", 1.0,
                 [("b", jitter.B, 0.0, False), ("output", ("out_cmos", None), vdd / 2, True)]),
        "convert": (f"Gcheck_convert 0 {convert_net} check_convert 0", "outbuf_convert", 1.0,
                    [("output", ("out_cmos", None), vdd / 2, False)]),
        "limiter_tail": (f"Gcheck_limiter_tail {limiter_tail_net} 0 check_limiter_tail 0", "limiter1", 1.0,
                         [("first", jitter.LIMITER1, 0.0, False), ("output", ("out_cmos", None), vdd / 2, False)]),
        "limiter_gate": (f"Gcheck_limiter_gate {mid} {gate} check_limiter_gate 0", "gate", 1.0,
                         [("output", ("out_cmos", None), vdd / 2, False)]),
    }
    print(f"jitter_check: noise into the limiter's first stage, its tail and its gate, into d{cell}'s output "
          f"(weight {weights[cell]:.3f}), into tail {tail} and into the converter output", flush=True)

    # predict each source with the estimate's own runs
    resistance = noise_resistance(HOLD, temperature)
    lines = [f"{text} {GAIN:g}" for text, _, _, _ in sources.values()]
    lines += [f"Rcheck_{name} check_{name} 0 {resistance:.6g}" for name in sources]
    session = jitter.open_session(sessions, jitter.deck_front(root, header, netlist, 1) + stage_lines + lines
                                  + [".end", ""], folder, "check_noise")
    # the limiter's second stage too, for the first stage's source taken at the limiter's output
    runs = sorted({run for _, run, _, _ in sources.values() if run != "gate"} | {"limiter2"},
                  key=[name for name, _, _ in jitter.RUNS].index)
    stages = jitter.Stages(session, folder, "check_noise")
    spectra, _ = jitter.stage_runs(stages, state, vdd, runs, shares)
    # the gate's offset noise, as the estimate takes it, through the open-loop sensitivity, since every
    # transient below holds both loops open
    gate_spectrum = stages.noise("gate", jitter.GATE)
    jitter.close_session(sessions, session)
    held = jitter.finish_hold(batch, folder, vdd)
    sessions.remove(batch)
    gate_edge = float(np.sqrt(np.mean(held["sensitivity"]["gate"] ** 2)))
    slopes = jitter.effective_slopes(state["slopes"], stages.gains)
    predicted = {}
    for name, (_, run, _, _) in sources.items():
        frequency, totals = gate_spectrum if run == "gate" else spectra[run]
        density = totals.get(f"rcheck_{name}")
        if density is None:
            raise MeasureError(f"no noise from rcheck_{name}")
        spread = np.sqrt(jitter.integrate(frequency, density * held_samples(frequency, HOLD)))
        predicted[name] = spread * gate_edge if run == "gate" else spread / slopes[run]
    # the same source as a reading at the limiter's output, with stage 2 at its crossing
    frequency, totals = spectra["limiter2"]
    density = totals.get("rcheck_first")
    if density is None:
        raise MeasureError("no noise from rcheck_first at the limiter's output")
    at_output = np.sqrt(jitter.integrate(frequency, density * held_samples(frequency, HOLD))) / slopes["limiter2"]

    # scale each source to a few picoseconds at its stage, then run the transients
    gains = {name: GAIN * TARGET / value for name, value in predicted.items()}
    stop = WARMUP + CYCLES * period
    nets = list(dict.fromkeys(["out_cmos", plus, minus] + list(jitter.LIMITER1) + list(jitter.LIMITER)
                              + list(jitter.A) + list(jitter.B)))
    probes = " ".join(f"v({net})" for net in nets)

    def transient(name):
        lines = jitter.deck_front(root, header, netlist, 1) + [f"Vsine source 0 sin(0 {jitter.AMPLITUDE:g} {jitter.FIN:g})"]
        lines += jitter.hold_lines(levels)
        # carry only this run's source, since every held sample sets a breakpoint
        if name in sources:
            lines += [f"{sources[name][0]} {gains[name]:.6g}",
                      f"Vcheck_{name} check_{name} 0 dc 0 trrandom(2 {HOLD:g} 0 1 0)"]
        lines += [".control", "set num_threads=1", f"alter @ven[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]", f"save {probes}",
                  f"tran 2p {stop:.6g} 0 10p", f"wrdata check_{name}.txt {probes}", ".endc", ".end", ""]
        ngspice.run_batch("\n".join(lines), folder, f"check_{name}")
        return waveform.load(os.path.join(folder, f"check_{name}.txt"), nets)

    print(f"jitter_check: a clean transient and one for each of {', '.join(sources)}, two at a time", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        waves = dict(zip(["clean", *sources], pool.map(transient, ["clean", *sources])))

    # crossings of each noisy run against the clean one
    time, wave = waves["clean"]
    a_times, _ = jitter.crossing_slopes(time, jitter.difference(wave, jitter.A), 0.0, time[0], stop)
    b_times, _ = jitter.crossing_slopes(time, jitter.difference(wave, jitter.B), 0.0, time[0], stop)

    def edges(name, net, level, b_only):
        run_time, run_wave = waves[name]
        start = WARMUP if name == "clean" else 0.0
        found = jitter.output_edges(run_time, jitter.difference(run_wave, net), level, start, stop)
        if b_only and name == "clean":
            found = {direction: moments[~jitter.driven_by_first(moments, a_times, b_times)]
                     for direction, moments in found.items()}
        return found

    report = [(f"check_chain_d{cell}_weight", weights[cell])]
    femto = 1e15
    for name, (_, run, weight, measures) in sources.items():
        label = {"first": "check_first_limiter", "chain": f"check_chain_d{cell}", "tail": f"check_tail{tail}",
                 "convert": "check_gate_convert", "limiter_tail": "check_limiter_tail",
                 "limiter_gate": "check_limiter_gate"}[name]
        report.append((f"{label}_predicted_fs", TARGET * femto))
        if name == "first":
            report.append((f"{label}_at_output_predicted_fs", at_output * gains[name] / GAIN * femto))
        for place, net, level, b_only in measures:
            expected = TARGET if place.startswith("t") else weight * TARGET
            shifts = paired_shifts(edges("clean", net, level, b_only), edges(name, net, level, b_only))
            report += [(f"{label}_{place}_expected_fs", expected * femto),
                       (f"{label}_{place}_measured_fs", rms(shifts) * femto),
                       (f"{label}_{place}_crossings", shifts.size),
                       (f"{label}_{place}_ratio", rms(shifts) / expected)]
    return report


if __name__ == "__main__":
    sys.exit(main())
