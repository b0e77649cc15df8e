"""Tests of the model bench's edge matching and parameter reading"""

import numpy as np
import pytest

from measure import model, sweep
from measure.waveform import MeasureError

PERIOD = 5e-9


def square(edges, levels, period, cycles, step=1e-12):
    """A waveform through (time, level) steps inside one period, repeated, with 20 ps ramps."""
    time = np.arange(0, cycles * period, step)
    value = np.empty_like(time)
    phase = time % period
    for index, _ in enumerate(time):
        level = levels[-1]
        for edge, after in zip(edges, levels):
            if phase[index] >= edge:
                level = after
        value[index] = level
    kernel = np.ones(20) / 20
    return time, np.convolve(value, kernel, mode="same")


def caused(toggles, cycles):
    return sorted((cycle * PERIOD + time, source) for cycle in range(1, cycles - 1)
                  for source, time in toggles.items())


def test_output_delays_by_input_edge():
    toggles = {"a_rise": 0.3e-9, "b_rise": 1.55e-9, "a_fall": 2.8e-9, "b_fall": 4.05e-9}
    delays = {"a_rise": 0.60e-9, "b_rise": 0.58e-9, "a_fall": 0.61e-9, "b_fall": 0.59e-9}
    rises = np.array([cycle * PERIOD + toggles[s] + delays[s] for cycle in range(6) for s in ("a_rise", "a_fall")])
    falls = np.array([cycle * PERIOD + toggles[s] + delays[s] for cycle in range(6) for s in ("b_rise", "b_fall")])
    result = model.output_edges("cmos", (np.sort(rises), np.sort(falls)), caused(toggles, 6), PERIOD)
    print("delays found:", {source: round(result[f"cmos_{source}"] * 1e12, 2) for source in model.SOURCES})
    assert result["cmos_inverts"] == 0
    for source in model.SOURCES:
        assert result[f"cmos_{source}"] == pytest.approx(delays[source], abs=1e-15)


def test_inverted_output():
    toggles = {"a_rise": 0.3e-9, "b_rise": 1.55e-9, "a_fall": 2.8e-9, "b_fall": 4.05e-9}
    rises = np.array([cycle * PERIOD + toggles[s] + 30e-12 for cycle in range(6) for s in ("b_rise", "b_fall")])
    falls = np.array([cycle * PERIOD + toggles[s] + 30e-12 for cycle in range(6) for s in ("a_rise", "a_fall")])
    result = model.output_edges("cml", (np.sort(rises), np.sort(falls)), caused(toggles, 6), PERIOD)
    assert result["cml_inverts"] == 1
    assert result["cml_a_rise"] == pytest.approx(30e-12, abs=1e-15)


@pytest.mark.parametrize("height", [0.9, 1.1])
def test_equivalent_edges_carry_unequal_pulses(height):
    # two pulses of equal timing, the second lower or higher: only the height makes an f_in line
    edges = [0.3e-9, 1.55e-9, 2.8e-9, 4.05e-9]
    levels = [1.0, -1.0, height, -1.0]
    cycles = 6
    time, value = square(edges, levels, PERIOD, cycles)
    result = {"cml_inverts": 0, "cml_phases": dict(zip(("a_rise", "b_rise", "a_fall", "b_fall"), edges))}
    result.update({f"cml_{source}": 0.0 for source in model.SOURCES})
    start, stop = PERIOD, (cycles - 1) * PERIOD
    model.equivalent_edges(result, "cml", time, value, start, stop, PERIOD)
    moved = {source: result["cml_phases"][source] + result[f"cml_{source}"] for source in model.SOURCES}
    wave = model.coefficients(time, value, start, stop, PERIOD, (1, 2))
    rectangle = 2 * model.rectangular(moved, 0, PERIOD, 1) / model.rectangular(moved, 0, PERIOD, 2)
    print(f"height {height}: waveform ratio {abs(wave[1] / wave[2]):.5f}, equivalent edges {abs(rectangle):.5f}")
    assert abs(rectangle - wave[1] / wave[2]) < 1e-6
    assert abs(result["cml_a_move"]) > 1e-12


def test_lock_estimate_aims_at_the_known_target_when_saturated():
    points = [{"ctl2": 0.80, "cmos_duty": 0.60, "i2": -14e-6}, {"ctl2": 0.82, "cmos_duty": 0.62, "i2": -14.5e-6}]
    targets = {"cmos_duty": 0.503}
    limits = {"duty_current_limit": 20e-6, "delay_current_limit": 17e-6}
    estimate = model.lock_estimate(points, "ctl2", "cmos_duty", "i2", targets, limits)
    assert targets["cmos_duty"] == 0.503
    assert estimate == pytest.approx(0.80 + (0.503 - 0.60), abs=1e-9)


def test_lock_estimate_takes_the_current_zero():
    points = [{"ctl1": 0.90, "sense_duty": 0.500, "i1": 0.2e-6}, {"ctl1": 0.91, "sense_duty": 0.510, "i1": -0.6e-6}]
    targets = {"sense_duty": 0.5}
    model.lock_estimate(points, "ctl1", "sense_duty", "i1", targets, {"duty_current_limit": 14e-6})
    assert targets["sense_duty"] == pytest.approx(0.5025, abs=1e-9)


def test_lock_estimate_uses_each_loops_own_limit():
    points = [{"ctl1": 0.90, "sense_duty": 0.500, "i1": 5e-6}, {"ctl1": 0.91, "sense_duty": 0.510, "i1": -6e-6}]
    targets = {"sense_duty": 0.5}
    model.lock_estimate(points, "ctl1", "sense_duty", "i1", targets, {"duty_current_limit": 20e-6})
    assert targets["sense_duty"] != 0.5
    targets = {"sense_duty": 0.5}
    model.lock_estimate(points, "ctl1", "sense_duty", "i1", targets, {"duty_current_limit": 8e-6})
    assert targets["sense_duty"] == 0.5


def test_parameter_file_round_trip(tmp_path):
    params = {"fin": 200e6, "duty_target": 0.5012, "path": [(0.6, 1e-10, 1.1e-10, 1e-9, 1.01e-9),
                                                            (0.7, 1e-10, 1.1e-10, 1.2e-9, 1.21e-9)]}
    path = tmp_path / "params.txt"
    model.write_params(params, str(path), "test")
    read = sweep.read_params(str(path))
    assert read["duty_target"] == pytest.approx(0.5012)
    assert read["path"].shape == (2, 5)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("fin = 200e6\nduty_target = half\n")
    with pytest.raises(MeasureError, match="params.txt:2"):
        sweep.read_params(str(path))
