"""Tests of the waveform measurements"""

import numpy as np
import pytest

from measure import waveform
from measure.waveform import MeasureError

FIN = 200e6
PERIOD = 1 / FIN
EDGE = 20e-12


def pulses(edges, stop, low=0.0, high=1.0, step=2e-12):
    """A trace that is high between each (rise, fall) pair, with linear edges of EDGE."""
    time = np.arange(0.0, stop, step)
    value = np.full_like(time, low)
    for rise, fall in edges:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - fall) / EDGE + 0.5, 0, 1)
        value += (high - low) * (up - down)
    return time, value


def square(duty, cycles, period=PERIOD, offset=0.1e-9):
    return [(offset + k * period, offset + (k + duty) * period) for k in range(cycles)]


def doubled(width_even, width_odd, cycles, period=PERIOD, offset=0.1e-9):
    """Two output pulses per input period, alternating in width."""
    edges = []
    for k in range(cycles):
        start = offset + k * period
        edges.append((start, start + width_even))
        edges.append((start + period / 2, start + period / 2 + width_odd))
    return edges


def fourier(edges, order, start, stop, fin=FIN):
    """Closed-form coefficient amplitude of a unit pulse train over [start, stop)."""
    omega = 2 * np.pi * order * fin
    total = 0j
    for rise, fall in edges:
        a, b = max(rise, start), min(fall, stop)
        if b > a:
            total += (np.exp(-1j * omega * a) - np.exp(-1j * omega * b)) / (1j * omega)
    return 2 * abs(total) / (stop - start)


def test_crossings_direction():
    time, value = pulses(square(0.3, 3), 3 * PERIOD)
    rising = waveform.crossings(time, value, 0.5, 1)
    falling = waveform.crossings(time, value, 0.5, -1)
    assert rising == pytest.approx([0.1e-9 + k * PERIOD for k in range(3)], abs=1e-13)
    assert falling == pytest.approx([0.1e-9 + (k + 0.3) * PERIOD for k in range(3)], abs=1e-13)


def test_crossings_bad_direction():
    time, value = pulses(square(0.5, 2), 2 * PERIOD)
    with pytest.raises(MeasureError):
        waveform.crossings(time, value, 0.5, 0)


@pytest.mark.parametrize("duty", [0.45, 0.55, 0.3])
def test_duty_known(duty):
    time, value = pulses(square(duty, 12), 12 * PERIOD)
    assert waveform.duty(time, value, 0.5, 0, 12 * PERIOD) == pytest.approx(duty, abs=1e-4)


def test_duty_needs_cycles():
    time, value = pulses(square(0.5, 1), 2 * PERIOD)
    with pytest.raises(MeasureError):
        waveform.duty(time, value, 0.5, 0, 2 * PERIOD)


def test_cycles_counts_doubled_output():
    time, value = pulses(doubled(PERIOD / 4, PERIOD / 4, 20), 20 * PERIOD)
    assert waveform.cycles(time, value, 0.1, 0.9, 0, 20 * PERIOD) == 40


@pytest.mark.parametrize("shift", [-3e-12, 0.0, 3e-12])
def test_cycles_window_on_an_edge(shift):
    time, value = pulses(doubled(PERIOD / 4, PERIOD / 4, 24), 24 * PERIOD)
    # the window opens on a rising edge
    start = 0.1e-9 + 2 * PERIOD + shift
    assert waveform.cycles(time, value, 0.1, 0.9, start, start + 20 * PERIOD) == 40


@pytest.mark.parametrize("end", ["start", "stop"])
def test_cycles_window_between_crossing_and_sample(end):
    # 50 ps samples, as the benches keep: each rise crosses 0.9 at 40 ps past its centre sample
    time, value = pulses(doubled(PERIOD / 4, PERIOD / 4, 24), 24 * PERIOD, step=50e-12)
    between = 0.1e-9 + 45e-12
    if end == "stop":
        # the rise at 22 periods crosses before the window closes, and is sampled after it
        assert waveform.cycles(time, value, 0.1, 0.9, 0, between + 22 * PERIOD) == 45
    else:
        # the rise at 2 periods crosses before the window opens, and is sampled after it
        assert waveform.cycles(time, value, 0.1, 0.9, between + 2 * PERIOD, 23.9 * PERIOD) == 43


def test_cycles_skips_runt():
    edges = doubled(PERIOD / 4, PERIOD / 4, 10)
    time, value = pulses(edges, 10 * PERIOD)
    # turn every second pulse into a half-height runt
    runt = pulses(edges[1::2], 10 * PERIOD)[1]
    value = value - 0.6 * runt
    assert waveform.cycles(time, value, 0.1, 0.9, 0, 10 * PERIOD) == 10


def test_cycles_thresholds_ordered():
    time, value = pulses(square(0.5, 2), 2 * PERIOD)
    with pytest.raises(MeasureError):
        waveform.cycles(time, value, 0.9, 0.1, 0, 2 * PERIOD)


def test_harmonics_sine_amplitude():
    time = np.linspace(0, 16 * PERIOD, 16 * 400 + 1)
    value = 0.3 * np.sin(2 * np.pi * 2 * FIN * time) + 0.02 * np.cos(2 * np.pi * FIN * time)
    amplitude = waveform.harmonics(time, value, FIN, 16, 16 * PERIOD, [1, 2, 4])
    assert amplitude[2] == pytest.approx(0.3, rel=1e-3)
    assert amplitude[1] == pytest.approx(0.02, rel=1e-2)
    assert amplitude[4] < 1e-4


def test_harmonics_window_outside():
    time, value = pulses(square(0.5, 4), 4 * PERIOD)
    with pytest.raises(MeasureError):
        waveform.harmonics(time, value, FIN, 8, 4 * PERIOD, [1])


@pytest.mark.parametrize("alternation", [0.01, -0.01, 0.02, -0.004])
def test_spur_pulse_alternation(alternation):
    width = PERIOD / 4
    delta = alternation * PERIOD
    edges = doubled(width + delta / 2, width - delta / 2, 20)
    time, value = pulses(edges, 20 * PERIOD)
    stop = 18 * PERIOD
    expected = 20 * np.log10(fourier(edges, 2, stop - 16 * PERIOD, stop)
                             / fourier(edges, 1, stop - 16 * PERIOD, stop))
    measured = waveform.spur_dbc(time, value, FIN, 16, stop, 1)
    assert measured == pytest.approx(expected, abs=0.05)
    # ideal-waveform budget -20 log10(pi w)
    assert measured == pytest.approx(-20 * np.log10(np.pi * abs(alternation)), abs=0.2)


@pytest.mark.parametrize("delta", [0.005, -0.005])
def test_spur_duty_error_through_xor(delta):
    # a clock of duty 0.5 + delta XORed with itself a quarter period later
    clock = square(0.5 + delta, 22)
    time, a = pulses(clock, 21 * PERIOD)
    b = np.interp(time - PERIOD / 4, time, a, left=0.0)
    out = np.abs(a - b)
    stop = 20 * PERIOD
    measured = waveform.spur_dbc(time, out, FIN, 16, stop, 1)
    assert measured == pytest.approx(-20 * np.log10(np.pi * np.sqrt(2) * abs(delta)), abs=0.3)


def test_spur_fourth_harmonic_from_duty():
    # output duty 0.45 at 2 fin gives a 4 fin spur of -20 log10(pi eps) for small eps
    edges = doubled(0.45 * PERIOD / 2, 0.45 * PERIOD / 2, 20)
    time, value = pulses(edges, 20 * PERIOD)
    stop = 18 * PERIOD
    expected = 20 * np.log10(fourier(edges, 2, stop - 16 * PERIOD, stop)
                             / fourier(edges, 4, stop - 16 * PERIOD, stop))
    assert waveform.spur_dbc(time, value, FIN, 16, stop, 4) == pytest.approx(expected, abs=0.05)
    # budget -20 log10(pi eps) with eps = 0.05
    assert expected == pytest.approx(-20 * np.log10(np.pi * 0.05), abs=0.2)


def step_response(direction, overshoot, ripple=0.0):
    time = np.linspace(0, 4e-6, 40001)
    step_time = 1e-6
    zeta = -np.log(overshoot) / np.sqrt(np.pi ** 2 + np.log(overshoot) ** 2)
    omega = 2 * np.pi * 2e6
    after = np.clip(time - step_time, 0, None)
    shape = 1 - np.exp(-zeta * omega * after) * (
        np.cos(omega * np.sqrt(1 - zeta ** 2) * after)
        + zeta / np.sqrt(1 - zeta ** 2) * np.sin(omega * np.sqrt(1 - zeta ** 2) * after))
    value = 0.9 + direction * 0.05 * shape
    value += ripple * np.sin(2 * np.pi * FIN * time)
    return time, value, step_time


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("overshoot", [0.05, 0.2])
def test_overshoot_known(direction, overshoot):
    time, value, step_time = step_response(direction, overshoot, ripple=0.002)
    measured = waveform.overshoot_pct(time, value, PERIOD, step_time, 4e-6, 0.3e-6)
    assert measured == pytest.approx(overshoot * 100, abs=0.5)


def test_overshoot_no_change():
    time = np.linspace(0, 2e-6, 2001)
    value = np.full_like(time, 0.9)
    with pytest.raises(MeasureError):
        waveform.overshoot_pct(time, value, PERIOD, 1e-6, 2e-6, 0.3e-6)


@pytest.mark.parametrize("direction", [1, -1])
def test_pre_step_drift_known(direction):
    # 10 mV/us of drift before a step to a flat 50 mV away
    time = np.linspace(0, 2e-6, 20001)
    step_time = 1e-6
    value = np.where(time < step_time, 0.9 + direction * 1e-2 * time / 1e-6, 0.9 + direction * 0.05)
    measured = waveform.pre_step_drift_pct(time, value, PERIOD, step_time, 2e-6, 0.1e-6)
    change = 0.05 - 1e-2 * 0.95
    assert measured == pytest.approx(1e-3 / change * 100, rel=0.02)


def test_pre_step_drift_flat():
    time, value, step_time = step_response(1, 0.05)
    assert waveform.pre_step_drift_pct(time, value, PERIOD, step_time, 4e-6, 0.3e-6) < 0.01


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("creep", [-5e-3, 5e-3])
def test_final_slope_known(direction, creep):
    # a 50 mV step that creeps by 5 mV/us over its last 0.5 us, back or onward
    time = np.linspace(0, 2e-6, 20001)
    step_time = 1e-6
    late = np.clip(time - 1.5e-6, 0, None) / 1e-6
    value = np.where(time < step_time, 0.9, 0.9 + direction * (0.05 + creep * late))
    measured = waveform.final_slope_pct_per_us(time, value, PERIOD, step_time, 2e-6, 0.1e-6)
    change = 0.05 + creep * 0.45
    assert measured == pytest.approx(creep / change * 100, rel=0.02)


def test_final_slope_settled():
    time, value, step_time = step_response(-1, 0.05)
    assert abs(waveform.final_slope_pct_per_us(time, value, PERIOD, step_time, 4e-6, 0.1e-6)) < 0.01


def test_final_slope_needs_a_step():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasureError):
        waveform.final_slope_pct_per_us(time, np.full_like(time, 0.9), PERIOD, 1e-6, 2e-6, 0.1e-6)
    with pytest.raises(MeasureError):
        waveform.final_slope_pct_per_us(time, 0.9 + 0.05 * (time > 1e-6), PERIOD, 2.5e-6, 2e-6,
                                        0.1e-6)


def test_rms_sum():
    assert waveform.rms_sum([300e-15, 400e-15]) == pytest.approx(500e-15)
    assert waveform.rms_sum([400e-15, 300e-15]) == pytest.approx(500e-15)
    with pytest.raises(MeasureError):
        waveform.rms_sum([])
    with pytest.raises(MeasureError):
        waveform.rms_sum([1e-15, float("nan")])


def test_load_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(MeasureError):
        waveform.load(path, ["a", "b"])


def test_load_missing(tmp_path):
    with pytest.raises(MeasureError):
        waveform.load(tmp_path / "none.txt", ["a"])


def test_load_wrong_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("".join(f"{k}e-9 0 {k}e-9 1\n" for k in range(8)))
    with pytest.raises(MeasureError):
        waveform.load(path, ["a"])
    time, columns = waveform.load(path, ["a", "b"])
    assert list(columns["b"]) == [1.0] * 8
