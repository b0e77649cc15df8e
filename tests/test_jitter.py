"""Tests of the jitter estimate"""

import numpy as np
import pytest

from measure import jitter, ngspice
from measure.waveform import MeasureError


def triangle(time, period, rise_fraction):
    """Triangle from -1 to 1 that rises over rise_fraction of the period."""
    phase = (time / period) % 1
    rising = phase < rise_fraction
    return np.where(rising, -1 + 2 * phase / rise_fraction, 1 - 2 * (phase - rise_fraction) / (1 - rise_fraction))


# Crossing slopes

def test_slope_of_symmetric_triangle():
    period = 5e-9
    time = np.linspace(0, 40e-9, 40001)
    _, slopes = jitter.crossing_slopes(time, triangle(time, period, 0.5), 0.0, 10e-9, 40e-9)
    assert jitter.edge_slope(slopes) == pytest.approx(4 / period, rel=1e-3)


def test_slope_weights_the_slow_edge():
    # rise at 2 V / 1 ns, fall at 2 V / 4 ns: inverse slopes add in quadrature
    period = 5e-9
    time = np.linspace(0, 50e-9, 50001)
    moments, slopes = jitter.crossing_slopes(time, triangle(time, period, 0.2), 0.0, 10e-9, 50e-9)
    assert np.all(slopes[slopes > 0] == pytest.approx(2e9, rel=1e-3))
    assert np.all(slopes[slopes < 0] == pytest.approx(-0.5e9, rel=1e-3))
    expected = 1 / np.sqrt((1 / 2e9 ** 2 + 1 / 0.5e9 ** 2) / 2)
    assert jitter.edge_slope(slopes) == pytest.approx(expected, rel=1e-3)
    assert len(moments) == len(slopes) == 16


def test_slope_needs_crossings():
    time = np.linspace(0, 1e-9, 11)
    _, slopes = jitter.crossing_slopes(time, time * 0 + 1, 0.0, 0, 1e-9)
    with pytest.raises(MeasureError):
        jitter.edge_slope(slopes)
    with pytest.raises(MeasureError):
        jitter.edge_slope([1e9, 0.0])


def test_xor_crossings_split_by_driver():
    a = np.array([0.0, 10.0, 20.0])
    b = np.array([5.0, 15.0, 25.0])
    x = np.array([1.0, 6.0, 11.0, 16.0])
    assert list(jitter.driven_by_first(x[1:], a, b)) == [False, True, False]
    assert list(jitter.driven_by_first(x[1:], b, a)) == [True, False, True]
    with pytest.raises(MeasureError):
        jitter.driven_by_first(np.array([1.0]), a, b)


# Edge moves with the loops held

def test_edge_shifts_sign_and_wrap():
    period = 5e-9
    reference = {1: np.array([0.1e-9, 2.6e-9]), -1: np.array([1.3e-9, 3.8e-9])}
    # later edges, two periods on
    moved = {1: reference[1] + 2 * period + 20e-12, -1: reference[-1] + 2 * period - 30e-12}
    assert jitter.edge_shifts(reference, moved, period) == pytest.approx([20e-12, 20e-12, -30e-12, -30e-12])
    # an edge that wraps past the period boundary
    wrapped = {1: np.array([4.99e-9 + 3 * period]), -1: np.array([1.3e-9])}
    assert jitter.edge_shifts({1: np.array([0.0]), -1: np.array([1.3e-9])}, wrapped, period)[0] == pytest.approx(-10e-12)


def test_edge_shifts_need_edges():
    with pytest.raises(MeasureError):
        jitter.edge_shifts({1: np.array([]), -1: np.array([1.0])}, {1: np.array([1.0]), -1: np.array([1.0])}, 5.0)
    with pytest.raises(MeasureError):
        jitter.edge_shifts({1: np.array([0.0]), -1: np.array([2.5])}, {1: np.array([1.0]), -1: np.array([2.5])}, 5.0)


def test_window_mean_over_whole_cycles():
    time = np.linspace(0, 20e-9, 20001)
    value = 0.3 + np.sin(2 * np.pi * 200e6 * time)
    assert jitter.window_mean(time, value, 5e-9, 15e-9) == pytest.approx(0.3, abs=1e-6)


def square(time, rises, falls, high, transition=20e-12):
    """Trapezoid wave that crosses high / 2 exactly at the given rising and falling moments."""
    corners = [(moment - transition / 2, 0.0) for moment in rises] + [(moment + transition / 2, high) for moment in rises]
    corners += [(moment - transition / 2, high) for moment in falls] + [(moment + transition / 2, 0.0) for moment in falls]
    corners.sort()
    return np.interp(time, [corner[0] for corner in corners], [corner[1] for corner in corners])


def test_held_response_reads_every_node():
    period = 5e-9
    vdd = 1.8
    steps, windows = jitter.held_schedule(period)
    time = np.arange(0, windows["gate"][1] + 1e-9, 1e-12)
    # each node moves the edges by its own amount; ctl2 moves rising edges later and falling edges earlier
    moves = {name: (index + 1) * 5e-12 * (-1) ** index for index, name in enumerate(jitter.MOVED)}

    def shifted(nominal, direction):
        result = []
        for moment in nominal:
            move = 0.0
            for name, (up, down) in steps.items():
                if up <= moment < down:
                    move = moves[name] * (direction if name == "ctl2" else 1)
            result.append(moment + move)
        return result

    output = np.arange(0, time[-1], period / 2)
    cmos = square(time, shifted(output + 0.3e-9, 1), shifted(output + 1.55e-9, -1), vdd)
    sense = np.zeros_like(time)
    sense[(time >= steps["ctl1"][0]) & (time < steps["ctl1"][1])] = 0.02
    wave = {"out_cmos": cmos, "xdut.t1p": sense, "xdut.t1n": np.zeros_like(time)}
    # the gate's offset steps by 1.3 mV under a sine that averages out over whole cycles
    offset = 0.37 * np.sin(2 * np.pi * time / period)
    offset[(time >= steps["gate"][0]) & (time < steps["gate"][1])] += 1.3e-3
    wave[jitter.GATE[0]], wave[jitter.GATE[1]] = 1.26 + offset, np.full_like(time, 1.26)
    result = jitter.held_response(time, wave, vdd, period)
    assert result["gate_step"] == pytest.approx(1.3e-3, rel=1e-2)
    for name in jitter.MOVED:
        step = 1.3e-3 if name == "gate" else jitter.SLOW[name][1]
        expected = np.full(4, moves[name] / step)
        if name == "ctl2":
            expected[2:] *= -1
        assert result["sensitivity"][name] == pytest.approx(expected, rel=1e-6)
    assert result["gain1"] == pytest.approx(0.02 / jitter.SLOW["ctl1"][1], rel=1e-3)
    ctl2_step = jitter.SLOW["ctl2"][1]
    assert result["gain2"] == pytest.approx(-vdd * 4 * moves["ctl2"] / period / ctl2_step, rel=1e-2)
    assert result["sensed"]["nbias"] == pytest.approx((0.0, 0.0), abs=1e-3)
    assert result["sensitivity"]["gate"] == pytest.approx(np.full(4, moves["gate"] / 1.3e-3), rel=1e-2)

    # a gate that does not move fails
    wave[jitter.GATE[0]] = 1.26 + 0.37 * np.sin(2 * np.pi * time / period)
    with pytest.raises(MeasureError):
        jitter.held_response(time, wave, vdd, period)
    assert result["duty"] == pytest.approx(0.5, abs=1e-3)


def test_loops_answer_a_slow_node():
    # nbias moves every edge by 1 ps/mV and shifts both sensed levels; at low frequency both loops take it back
    held = {"sensitivity": {"ctl1": np.array([2e-9, 2e-9, -2e-9, -2e-9]), "ctl2": np.array([0.0, 1.5e-9, 0.0, 1.5e-9]),
                            "nbias": np.array([1e-9, 1e-9, 1e-9, 1e-9])},
            "sensed": {"ctl1": (0.9, 0.0), "ctl2": (0.0, 1.4), "nbias": (0.45, 0.7)}, "gain1": 0.9, "gain2": 1.4}
    complement = {"duty": np.array([1.0, 0.0]), "delay": np.array([1.0, 0.0])}
    moves = jitter.closed_loop_moves(held, complement)
    assert moves["nbias"][1] == pytest.approx([1e-9] * 4)
    assert moves["nbias"][0] == pytest.approx([1e-9 - 1e-9 - 0.0, 1e-9 - 1e-9 - 0.75e-9, 1e-9 + 1e-9, 1e-9 + 1e-9 - 0.75e-9])
    assert moves["ctl1"][0] == pytest.approx([0.0] * 4)
    assert moves["ctl2"][1] == pytest.approx(held["sensitivity"]["ctl2"])


def test_edge_class_at_the_period_boundary():
    period = 5e-9
    reference = {1: np.array([5e-9 - 1e-15, 7.5e-9, 10e-9 + 1e-15, 12.5e-9]), -1: np.array([6.25e-9, 8.75e-9, 11.25e-9, 13.75e-9])}
    moved = {1: reference[1] + 20e-9 + 3e-12, -1: reference[-1] + 20e-9}
    assert jitter.edge_shifts(reference, moved, period) == pytest.approx([3e-12, 3e-12, 0.0, 0.0], abs=1e-18)


def test_edge_classes_by_phase():
    period = 5e-9
    reference = {1: np.array([0.3e-9, 2.8e-9, 5.3e-9, 7.8e-9]), -1: np.array([1.5e-9, 4.0e-9, 6.5e-9, 9.0e-9])}
    moved = {1: np.array([0.31e-9, 2.78e-9, 5.31e-9, 7.78e-9]) + 20e-9, -1: reference[-1] + 20e-9 + 5e-12}
    assert jitter.edge_shifts(reference, moved, period) == pytest.approx([10e-12, -20e-12, 5e-12, 5e-12])
    with pytest.raises(MeasureError):
        jitter.edge_shifts(reference, {1: moved[1][:2:2], -1: moved[-1]}, period)


def test_held_windows_end_before_each_move():
    steps, windows = jitter.held_schedule(5e-9)
    assert list(steps) == jitter.MOVED and set(windows) == set(jitter.MOVED) | {"base", "gate_rest"}
    assert steps["gate"][1] - steps["gate"][0] == pytest.approx(jitter.GATE_DWELL)
    assert windows["base"][1] < min(up for up, _ in steps.values())
    for name, (up, down) in steps.items():
        start, stop = windows[name]
        assert up < start < stop < down
    # the gate rests after the held nodes, and its own reference window lies in that rest
    rest_start, rest_stop = windows["gate_rest"]
    assert max(down for name, (_, down) in steps.items() if name != "gate") < rest_start
    assert rest_stop < steps["gate"][0]


# Spectra

def test_integrate_known_spectra():
    frequency = np.logspace(3, 10, 141)
    assert jitter.integrate(frequency, np.full_like(frequency, 4e-18), 1e4, 1e9) == pytest.approx(4e-18 * (1e9 - 1e4), rel=1e-9)
    assert jitter.integrate(frequency, 1e-12 / frequency, 1e4, 1e9) == pytest.approx(1e-12 * np.log(1e5), rel=1e-9)
    # one pole at 1 MHz: integral from 0 to infinity is S0 * pi / 2 * fp
    pole = 1e-16 / (1 + (frequency / 1e6) ** 2)
    assert jitter.integrate(frequency, pole, 1e3, 1e10) == pytest.approx(1e-16 * np.pi / 2 * 1e6, rel=2e-3)


def test_integrate_zero_segments_as_lines():
    frequency = np.array([1e4, 2e4, 3e4, 4e4])
    density = np.array([0.0, 2e-18, 2e-18, 0.0])
    assert jitter.integrate(frequency, density, 1e4, 4e4) == pytest.approx(1e-14 + 2e-14 + 1e-14, rel=1e-9)
    assert jitter.integrate(frequency, density, 1.5e4, 2e4) == pytest.approx(0.5 * (1e-18 + 2e-18) * 0.5e4, rel=1e-9)


def test_integrate_rejects_bad_input():
    frequency = np.logspace(4, 9, 11)
    with pytest.raises(MeasureError):
        jitter.integrate(frequency, np.ones_like(frequency), 1e3, 1e9)
    with pytest.raises(MeasureError):
        jitter.integrate(frequency, -np.ones_like(frequency), 1e4, 1e9)
    with pytest.raises(MeasureError):
        jitter.integrate(frequency[::-1], np.ones_like(frequency), 1e4, 1e9)
    with pytest.raises(MeasureError):
        jitter.integrate(frequency, np.full_like(frequency, np.nan), 1e4, 1e9)


NAMES = ["frequency", "inoise_spectrum",
         "onoise.m.xdut.xd1.xpairp.msky130_fd_pr__nfet_01v8",
         "onoise.m.xdut.xd1.xpairp.msky130_fd_pr__nfet_01v8.id",
         "onoise.m.xdut.xd1.xpairp.msky130_fd_pr__nfet_01v8.1overf",
         "onoise_r.xdut.xd1.xloadp.rbody", "onoise_r.xdut.xd1.xloadp.rbody_thermal",
         "onoise_r.xdut.xd2.xloadp.rbody",
         "onoise.m.xbuffer.x0.msky130_fd_pr__pfet_01v8_hvt",
         "onoise_spectrum"]


def spectrum(pair=3e-9, body=4e-9, other=12e-9, bench=1e-9):
    frequency = np.array([1e4, 1e5, 1e6])
    output = np.sqrt(pair ** 2 + body ** 2 + other ** 2 + bench ** 2)
    columns = [frequency, frequency * 0, pair, pair * 0.8, pair * 0.6, body, body, other, bench, output]
    return NAMES, np.array([np.broadcast_to(column, frequency.shape) for column in columns], dtype=float).T


def test_device_spectra_keep_totals_only():
    frequency, totals, output = jitter.device_spectra(*spectrum())
    assert list(frequency) == [1e4, 1e5, 1e6]
    assert set(totals) == {"xdut.xd1.xpairp.msky130_fd_pr__nfet_01v8", "xdut.xd1.xloadp.rbody",
                           "xdut.xd2.xloadp.rbody", "xbuffer.x0.msky130_fd_pr__pfet_01v8_hvt"}
    density, count = jitter.group_density(totals, ("xd1.",))
    assert count == 2
    assert density[0] == pytest.approx(3e-9 ** 2 + 4e-9 ** 2)
    assert jitter.group_density(totals, ("xd3.",)) == (None, 0)


def test_device_spectra_reject_garbled():
    names, data = spectrum()
    broken = data.copy()
    broken[:, -1] *= 2
    with pytest.raises(MeasureError):
        jitter.device_spectra(names, broken)
    with pytest.raises(MeasureError):
        jitter.device_spectra(names[:-1], data[:, :-1])
    with pytest.raises(MeasureError):
        jitter.device_spectra(["time"] + names[1:], data)


def test_every_device_is_claimed_once():
    _, totals, _ = jitter.device_spectra(*spectrum())
    jitter.check_claimed(totals, {"d1": ("xd1.",), "d2": ("xd2.",)})
    with pytest.raises(MeasureError):
        jitter.check_claimed(totals, {"d1": ("xd1.",)})
    with pytest.raises(MeasureError):
        jitter.check_claimed(totals, {"d1": ("xd1.",), "d2": ("xd2.",), "d3": ("xd3.",)})
    with pytest.raises(MeasureError):
        jitter.check_claimed(totals, {"d1": ("xd1.",), "d2": ("xd2.",), "pair": ("xd1.xpairp.",)})


def test_limiter_splits_into_its_two_stages():
    groups = jitter.limiter_groups(".")
    assert "xlimiter.xout1." in groups["limiter2"] and "xlimiter.xtail3." in groups["limiter2"]
    assert "xlimiter.xrload2p." in groups["limiter2"]
    assert "xlimiter.xin1." in groups["limiter1"] and "xlimiter.xtail1." in groups["limiter1"]
    assert "xlimiter.xtrim1." in groups["limiter1"] and not set(groups["limiter2"]) & set(groups["limiter1"])
    # the input network's noise is counted at the gate, through the edge sensitivity
    assert set(groups["limiter_input"]) == {"xlimiter.xrgate.", "xlimiter.xrtop.", "xlimiter.xrbottom.",
                                            "xlimiter.xcmid.", "xlimiter.xccouple."}
    assert not set(groups["limiter_input"]) & (set(groups["limiter1"]) | set(groups["limiter2"]))


def test_groups_cover_the_runs():
    groups = dict(jitter.GROUPS)
    groups.update(jitter.limiter_groups("."))
    groups.update(jitter.core_groups("."))
    prefixes = [prefix for members in groups.values() for prefix in members]
    assert len(prefixes) == len(set(prefixes))
    for name, _, _ in jitter.RUNS:
        assert set(jitter.owners(name)) <= set(groups)


# Loops

def test_loop_gain_sign_and_crossover():
    frequency = np.logspace(3, 9, 121)
    # inverting integrator with 2 V per V of plant gain: unity at 1 MHz, 90 degrees
    transfer = -0.5e6 / (1j * frequency)
    loop = jitter.loop_gain(transfer, 2.0)
    unity, margin = jitter.crossover(frequency, loop)
    assert unity == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(90, abs=0.5)
    # a second pole at 1 MHz pulls unity to 0.786 MHz and leaves 51.8 degrees
    unity, margin = jitter.crossover(frequency, loop / (1 + 1j * frequency / 1e6))
    assert unity == pytest.approx(0.786e6, rel=2e-3)
    assert margin == pytest.approx(51.83, abs=0.1)
    with pytest.raises(MeasureError):
        jitter.loop_gain(transfer, -2.0)


# Interpolator shares and chain weights

def b_levels(weights):
    """B with every tap high, then with taps k and later low."""
    levels = [sum(weights.values())]
    for k in range(2, 7):
        levels.append(sum(w if j < k else -w for j, w in weights.items()))
    return levels


def test_tap_shares_and_chain_weights():
    shares = jitter.tap_shares(b_levels({2: 0.0, 3: 0.18, 4: 0.12, 5: 0.0, 6: 0.0}))
    assert shares == pytest.approx({2: 0.0, 3: 0.6, 4: 0.4, 5: 0.0, 6: 0.0}, abs=1e-9)
    weights = jitter.chain_weights(shares)
    assert weights == pytest.approx({1: 1.0, 2: 1.0, 3: 1.0, 4: 0.4, 5: 0.0, 6: 0.0}, abs=1e-9)


def test_tap_shares_reject_bad_levels():
    with pytest.raises(MeasureError):
        jitter.tap_shares([-0.3, 0.3, 0.1, 0.0, -0.1, -0.3])
    with pytest.raises(MeasureError):
        jitter.tap_shares([0.3, 0.3, 0.1])


def test_transition_taps_put_the_mid_swing_tap_first():
    shares = {2: 0.0, 3: 0.6, 4: 0.4, 5: 0.0, 6: 0.0}
    assert jitter.transition_taps(shares, {2: 0.5, 3: 0.45, 4: 0.05, 5: 0.0, 6: -0.5}) == [4, 3]
    assert jitter.transition_taps(shares, {2: 0.5, 3: 0.05, 4: 0.45, 5: 0.0, 6: -0.5}) == [3, 4]
    with pytest.raises(MeasureError):
        jitter.transition_taps(dict.fromkeys(range(2, 7), 0.0), dict.fromkeys(range(2, 7), 0.1))


# Root finding

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("start", [0.0, 5e-3, -5e-3])
def test_find_root_of_limiting_stage(sign, start):
    calls = []

    def stage(current):
        calls.append(current)
        return sign * 0.4 * np.tanh((current - 1.3e-4) / 2e-5) + 0.01 * sign

    root, residual = jitter.find_root(stage, start, 1e-5, 1e-6, 2e-2)
    assert abs(residual) <= 1e-6
    assert root == pytest.approx(1.3e-4 - 2e-5 * np.arctanh(0.01 / 0.4), abs=1e-9)
    assert len(calls) <= 40


def test_find_root_fails_without_root_and_stays_in_reach():
    calls = []

    def flat(current):
        calls.append(current)
        return 0.2 + 0.05 * np.tanh(current / 1e-4)

    with pytest.raises(MeasureError):
        jitter.find_root(flat, 0.0, 1e-5, 1e-6, 3e-3)
    assert max(abs(current) for current in calls) <= 3e-3
    with pytest.raises(MeasureError):
        jitter.find_root(lambda current: 1.5 + np.tanh(current), 0.0, 1e-3, 1e-6, 1.0)


# Paths and totals

def test_path_and_total():
    terms = {"limiter": {"limiter": 3e-13}, "direct": {"direct": 4e-13, "bias": 0.0},
             "d4": {"d4": 5e-13}, "outbuf_cmos": {"outbuf": 0.0}}
    direct = jitter.path_variance(terms, ["limiter", "direct", "outbuf_cmos"], {})
    assert direct == pytest.approx(25e-26)
    delayed = jitter.path_variance(terms, ["limiter", "d4"], {"d4": 0.4})
    assert delayed == pytest.approx(9e-26 + 0.16 * 25e-26)
    total = jitter.added_jitter(direct, delayed, [1e-26, 2e-26])
    assert total == pytest.approx(np.sqrt((direct + delayed) / 2 + 3e-26))
    with pytest.raises(MeasureError):
        jitter.path_variance(terms, ["limiter", "d5"], {})
    with pytest.raises(MeasureError):
        jitter.added_jitter(direct, -1.0, [])


def test_worst_output_in_both_orders():
    assert jitter.worst({"cmos": 500e-15, "cml": 450e-15}) == ("cmos", 500e-15)
    assert jitter.worst({"cmos": 450e-15, "cml": 500e-15}) == ("cml", 500e-15)
    with pytest.raises(MeasureError):
        jitter.worst({})


# Netlists

FLAT_CORE = """* cells
.subckt interp a b
.ends interp
.subckt core limp limn out_p out_n
xm1 ap limp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15
.ends core
"""


def test_core_is_swapped_for_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT_CORE)
    from measure import ngspice
    circuits = ngspice.read_netlist(str(netlist))
    assert not jitter.core_is_hierarchical(circuits)
    path = jitter.schematic_core_netlist(str(netlist), ".", str(tmp_path))
    swapped = ngspice.read_netlist(path)
    assert jitter.core_is_hierarchical(swapped)
    assert "interp" in swapped
    with pytest.raises(MeasureError):
        jitter.core_is_hierarchical({})


def test_core_parts_from_the_schematic():
    groups = jitter.core_groups(".")
    signal = {prefix.split(".")[2] for prefix in groups["delayed"]}
    weights = {prefix.split(".")[2] for prefix in groups["delayed_weights"]}
    assert {"xloadp", "xloadn", "xpair2p", "xpair6n"} <= signal
    assert {"xtail3", "xbump3", "xsteer1pass"} <= weights and not signal & weights
    parts = {part: {prefix.split(".")[2] for prefix in members} for part, members in groups.items()}
    # the CML pair with its load, tail and the reference divider on its fixed side
    assert {"xdrive_cmos", "xdrive_reference", "xdrive_tail", "xrloadp", "xrloadn", "xcreference",
            "xrupper1", "xrlower5"} <= parts["outbuf_cml"]
    assert parts["outbuf_copy"] == {"xcopy_n", "xcopy_p"}
    assert parts["outbuf_square1"] == {"xinvert1n", "xinvert1p"}
    assert parts["outbuf_gated"] == {"xgate_data_n", "xgate_data_p", "xgate_run_n", "xgate_run_p"}
    assert parts["outbuf_driver"] == {"xdriver_n", "xdriver_p"}
    assert {"xconvp", "xconvn", "xmirror", "xmirror_out", "xconvert_tail"} <= parts["outbuf_convert"]


def test_shared_blocks_count_where_they_load():
    loads = jitter.shared_loads(".")
    assert loads == {"bias": [], "ladder": [], "duty_loop": ["d1"], "delay_loop": ["outbuf_driver"]}


# Transient check helpers

def test_check_noise_resistance_matches_held_samples():
    from measure import jitter_check
    # 4 k T R equals the low-frequency density 2 sigma^2 hold of unit samples
    resistance = jitter_check.noise_resistance(20e-12, 27.0)
    assert 4 * jitter_check.BOLTZMANN * 300.15 * resistance == pytest.approx(2 * 20e-12, rel=1e-12)
    shape = jitter_check.held_samples(np.array([0.0, 25e9, 50e9]), 20e-12)
    assert shape == pytest.approx([1.0, (2 / np.pi) ** 2, 0.0], abs=1e-12)


def test_check_picks_cell_and_tail_in_both_orders():
    from measure import jitter_check
    assert jitter_check.chosen_cell({1: 1.0, 2: 1.0, 3: 0.64, 4: 0.05, 5: 0.0, 6: 0.0}) == 3
    assert jitter_check.chosen_cell({1: 1.0, 2: 1.0, 3: 0.9, 4: 0.4, 5: 0.0, 6: 0.0}) == 4
    assert jitter_check.chosen_cell({1: 1.0, 2: 1.0, 3: 1.0, 4: 0.0, 5: 0.0, 6: 0.0}) == 2
    shares = {2: 0.36, 3: 0.6, 4: 0.04, 5: 0.0, 6: 0.0}
    assert jitter_check.chosen_tail(shares, {2: 0.45, 3: 0.3, 4: 0.0, 5: -0.4, 6: -0.5}) == 2
    assert jitter_check.chosen_tail(shares, {2: 0.3, 3: 0.45, 4: 0.0, 5: -0.4, 6: -0.5}) == 3


def test_check_pairs_crossings_by_nearest():
    from measure import jitter_check
    clean = {1: np.array([1e-9, 3e-9, 5e-9, 7e-9]), -1: np.array([2e-9, 4e-9, 6e-9, 8e-9])}
    moves = np.array([1e-12, -2e-12, 3e-12, -4e-12])
    noisy = {1: np.concatenate(([0.2e-9], clean[1] + moves)), -1: clean[-1] - moves}
    shifts = jitter_check.paired_shifts(clean, noisy)
    assert list(shifts) == pytest.approx(list(moves) + list(-moves))
    assert jitter_check.rms(shifts) == pytest.approx(np.sqrt(np.mean(moves ** 2)))
    with pytest.raises(MeasureError):
        jitter_check.paired_shifts(clean, {1: clean[1] + 200e-12, -1: clean[-1]})
    # falling edges alone are enough, as for the output edges that B drives
    falling = {1: np.array([]), -1: np.arange(8) * 2.5e-9}
    assert jitter_check.paired_shifts(falling, {1: np.array([1e-9]), -1: falling[-1] + 1e-12}) == pytest.approx([1e-12] * 8)
    with pytest.raises(MeasureError):
        jitter_check.paired_shifts({1: np.array([]), -1: falling[-1][:4]}, falling)
    with pytest.raises(MeasureError):
        jitter_check.rms([])


# Terms of each run

def flat_spectra(devices, level=1e-16):
    frequency = np.logspace(4, np.log10(2.4e10), 128)
    return frequency, {device: np.full(frequency.size, level) for device in devices}


def test_run_terms_divide_own_noise_by_the_slope():
    groups = {"d2": ("xd2.",), "d3": ("xd3.",), "bias": ("xbias.",), "ladder": ("xladder.",),
              "duty_loop": ("xduty.",), "delay_loop": ("xdelay.",)}
    spectra = {"d2": flat_spectra(["xdut.xd2.xpairp.m", "xdut.xd2.xpairn.m", "xdut.xd3.xpairp.m", "xdut.xbias.xdiode.m"])}
    frequency = spectra["d2"][0]
    shaping = {"duty": np.zeros_like(frequency), "delay": np.zeros_like(frequency)}
    loads = {group: [] for group in jitter.SHARED}
    terms, largest = jitter.run_terms(spectra, {"d2": 1e9}, groups, shaping, loads)
    # two devices of 1e-16 V^2/Hz over the band, then 1 V/ns
    expected = np.sqrt(2e-16 * (jitter.BAND[1] - jitter.BAND[0])) / 1e9
    assert terms["d2"] == {"d2": pytest.approx(expected, rel=1e-6)}
    assert {device for device, _ in largest["d2"]} == {"xd2.xpairp", "xd2.xpairn"}
    # both limiter stages sit inside the duty loop, so a zero sensitivity removes them and ref1's replica
    spectra = {"limiter1": flat_spectra(["xdut.xlimiter.xin1.m", "xdut.xduty.xreplicatail.m"]),
               "limiter2": flat_spectra(["xdut.xlimiter.xout1.m"])}
    stages = {"limiter1": ("xlimiter.xin1.",), "limiter2": ("xlimiter.xout1.",)}
    terms, _ = jitter.run_terms(spectra, {"limiter1": 1e9, "limiter2": 1e9}, {**groups, **stages}, shaping, loads)
    assert terms["limiter1"]["limiter1"] == 0.0 and terms["limiter1"]["duty_loop"] == 0.0
    assert terms["limiter2"] == {"limiter2": 0.0}


def test_run_terms_fail_on_a_group_that_matches_nothing():
    groups = {"d2": ("xd2.",), "duty_loop": ("xduty.",), "delay_loop": ("xdelay.",), "bias": ("xbias.",),
              "ladder": ("xladder.",)}
    spectra = {"d2": flat_spectra(["xdut.xd3.xpairp.m"])}
    frequency = spectra["d2"][0]
    shaping = {"duty": np.ones_like(frequency), "delay": np.ones_like(frequency)}
    with pytest.raises(MeasureError):
        jitter.run_terms(spectra, {"d2": 1e9}, groups, shaping, {group: [] for group in jitter.SHARED})


# Settled state

def settled_waves(period=5e-9, lag=20e-12):
    """Sine waves of known slopes on every net that the settled state reads."""
    omega = 2 * np.pi / period
    time = np.arange(0, 8 * period, 0.5e-12)
    wave = {}

    def pair(net, difference, middle=1.2):
        wave[net[0]], wave[net[1]] = middle + difference / 2, middle - difference / 2

    pair(jitter.LIMITER1, 0.2 * np.sin(omega * time))
    # stage 1's input leads its loaded output by one radian
    pair(jitter.GATE, 0.37 * np.sin(omega * time + 1.0), middle=1.26)
    pair(jitter.LIMITER, 0.6 * np.sin(omega * time))
    for k in range(1, 7):
        pair(jitter.TAPS[k], 0.5 * np.sin(omega * (time - k * 0.3e-9)))
    a = 0.25 * np.sin(omega * time - 0.2)
    b = 0.3 * np.sin(omega * (time - period / 4))
    pair(jitter.A, a)
    pair(jitter.B, b)
    late = time - lag
    a_late = 0.25 * np.sin(omega * late - 0.2)
    b_late = 0.3 * np.sin(omega * (late - period / 4))
    pair(jitter.X, 0.2 * np.clip(a_late / 0.05, -1, 1) * np.clip(b_late / 0.05, -1, 1))
    pair(jitter.CML, 0.4 * np.sin(2 * omega * time))
    for index, gate in enumerate(jitter.GATES):
        wave[jitter.gate_net(gate)[0]] = 0.9 + (0.5 + 0.05 * index) * np.sin(2 * omega * time)
    for name, (net, _) in jitter.SLOW.items():
        wave[net] = np.full_like(time, 0.5 + 0.01 * len(name))
    for name, (net, _, _) in jitter.FEEDS.items():
        wave[net] = np.full_like(time, 0.7 + 0.01 * len(name))
    return time, wave, omega


def test_settled_state_reads_slopes_and_levels():
    period = 5e-9
    time, wave, omega = settled_waves(period)
    state = jitter.settled_state(time, wave, 1.8, 4 * period, 8 * period)
    slopes = state["slopes"]
    assert slopes["limiter1"] == pytest.approx(0.2 * omega, rel=1e-3)
    assert slopes["limiter2"] == pytest.approx(0.6 * omega, rel=1e-3)
    assert slopes["d3"] == pytest.approx(0.5 * omega, rel=1e-3)
    assert slopes["direct"] == pytest.approx(0.25 * omega, rel=1e-3)
    assert slopes["delayed"] == pytest.approx(0.3 * omega, rel=1e-3)
    # the xor's slope is its gain of 4 times the slope of the input that crosses
    assert slopes["xor_a"] == pytest.approx(4 * 0.25 * omega, rel=1e-2)
    assert slopes["xor_b"] == pytest.approx(4 * 0.3 * omega, rel=1e-2)
    assert slopes["outbuf_cml"] == pytest.approx(0.4 * 2 * omega, rel=1e-3)
    assert slopes["outbuf_driver"] == pytest.approx(0.7 * 2 * omega, rel=1e-3)
    assert state["b_at_a"] == pytest.approx(-0.3 * np.cos(0.2), rel=1e-3)
    assert state["a_at_b"] == pytest.approx(0.25 * np.cos(0.2), rel=1e-3)
    assert state["taps_at_b"][3] == pytest.approx(0.5 * np.sin(np.pi / 2 - omega * 0.9e-9), rel=1e-3)
    assert state["levels"]["ctl1"] == pytest.approx(0.54) and state["levels"]["ref1"] == pytest.approx(0.74)
    assert state["duty"] == pytest.approx(0.5, abs=1e-3)

    # each stage's input where its output crosses, with a rising output's sign
    inputs = state["inputs"]
    assert inputs["limiter1"] == pytest.approx(0.37 * np.sin(1.0), rel=1e-3)
    assert inputs["limiter2"] == pytest.approx(0.0, abs=1e-3)
    assert inputs["d3"] == pytest.approx(0.5 * np.sin(omega * 0.3e-9), rel=1e-3)
    assert inputs["d1"] == pytest.approx(0.6 * np.sin(omega * 0.3e-9), rel=1e-3)
    assert inputs["direct"] == pytest.approx(0.6 * np.sin(0.2), rel=1e-3)
    assert inputs["xor_a"] == pytest.approx(0.25 * np.sin(omega * 20e-12), rel=0.05)
    assert inputs["xor_b"] == pytest.approx(0.3 * np.sin(omega * 20e-12), rel=0.05)


def test_settled_state_needs_every_net():
    period = 5e-9
    time, wave, _ = settled_waves(period)
    del wave[jitter.B[1]]
    with pytest.raises(KeyError):
        jitter.settled_state(time, wave, 1.8, 4 * period, 8 * period)
    time, wave, _ = settled_waves(period)
    wave[jitter.A[0]] = wave[jitter.A[1]]
    with pytest.raises(MeasureError):
        jitter.settled_state(time, wave, 1.8, 4 * period, 8 * period)


def test_flat_name_follows_the_extracted_core():
    assert jitter.flat_name("xdut.xcore.xoutbuf.convert") == "xdut.xcore.xoutbuf_convert"
    assert jitter.flat_name("xdut.xcore.bp") == "xdut.xcore.bp"
    assert jitter.flat_name("xdut.t1p") == "xdut.t1p"


def flat_core_circuits(tmp_path):
    """The project's netlists with the core replaced by a flat one that names its inner nets as Magic does."""
    core = tmp_path / "core.spice"
    ports = ngspice.read_netlist("spice/core.spice")["core"][0]
    core.write_text(f".subckt core {' '.join(ports)}\nr1 ap an 1\nr2 bp bn 1\nr3 xp xn 1\n"
                    "r4 xoutbuf_convert xoutbuf_square1 1\nr5 xoutbuf_square2 xoutbuf_gated 1\n"
                    "r6 xoutbuf_copy 0 1\n.ends core\n")
    circuits = {}
    for path in ["spice/damsel.spice", "spice/limiter.spice", str(core)]:
        circuits.update(ngspice.read_netlist(path))
    return circuits


def test_stage_lines_name_the_flat_core_nets(tmp_path):
    circuits = flat_core_circuits(tmp_path)
    levels = {name: 0.5 for name in list(jitter.SLOW) + list(jitter.FEEDS)}
    lines = jitter.stage_lines(levels, circuits, jitter.flat_name)
    assert "Iinj_convert 0 xdut.xcore.xoutbuf_convert dc 0" in lines
    assert "Iinj_input xdut.xlimiter.mid xdut.xlimiter.gate dc 0" in lines
    # the hierarchical names are missing from the flat core, which fails rather than skipping the run
    with pytest.raises(MeasureError, match="no net for the injection convert"):
        jitter.stage_lines(levels, circuits)


def test_referred_stages_take_gain_times_input_slope():
    slopes = {"x": 2e9, "outbuf_convert": 1e9, "outbuf_square1": 3e9, "outbuf_gated": 4e9, "d1": 5e8}
    gains = {"outbuf_convert": -20.0, "outbuf_square1": 5.0, "outbuf_copy": -8.0}
    result = jitter.effective_slopes(slopes | {"outbuf_copy": 1e9}, gains)
    # the converter is driven by X, the first inverter by the converter, the copy by gated
    assert result["outbuf_convert"] == pytest.approx(20 * 2e9)
    assert result["outbuf_square1"] == pytest.approx(5 * 1e9)
    assert result["outbuf_copy"] == pytest.approx(8 * 4e9)
    assert result["d1"] == 5e8 and result["outbuf_gated"] == 4e9
    with pytest.raises(MeasureError):
        jitter.effective_slopes(slopes, {"outbuf_convert": 0.0})
