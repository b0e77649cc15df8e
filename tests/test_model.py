"""Tests of the doubler model"""

import cmath
import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "damsel_model"

FIN = 200e6
PERIOD = 1 / FIN

# Direct path 120 ps, delayed path from 700 ps to 2.6 ns over ctl2
PATH = [(0.2, 120e-12, 700e-12), (0.8, 120e-12, 1500e-12), (1.6, 120e-12, 2600e-12)]

# Loop gains for a unity-gain frequency of 1 MHz, f_in / 200, at lock
DUTY_SLOPE = 1.9 / math.pi
DELAY_SLOPE = 2 * (1500e-12 - 700e-12) / 0.6 / PERIOD

SYMMETRIC = {
    "fin": FIN,
    "cycles": 4000,
    "window": 16,
    "limiter_threshold": 0.012,
    "limiter_threshold_slope": -1.9,
    "limiter_ctl1": 0.9,
    "limiter_delay": 150e-12,
    "sense_rise": 60e-12,
    "sense_fall": 60e-12,
    "xor_a_rise": 80e-12,
    "xor_a_fall": 80e-12,
    "xor_b_rise": 80e-12,
    "xor_b_fall": 80e-12,
    "cml_a_rise": 70e-12,
    "cml_a_fall": 70e-12,
    "cml_b_rise": 70e-12,
    "cml_b_fall": 70e-12,
    "cml_inverts": 0,
    "cmos_a_rise": 200e-12,
    "cmos_a_fall": 200e-12,
    "cmos_b_rise": 200e-12,
    "cmos_b_fall": 200e-12,
    "cmos_inverts": 0,
    "duty_gain": -2 * math.pi * 1e6 * 9e-12 / DUTY_SLOPE,
    "duty_target": 0.5,
    "duty_current_limit": 10e-6,
    "duty_capacitance": 9e-12,
    "duty_pole1": 11e-9,
    "duty_pole2": 10e-9,
    "ctl1_start": 0.9,
    "ctl1_min": 0.3,
    "ctl1_max": 1.5,
    "delay_gain": -2 * math.pi * 1e6 * 20e-12 / DELAY_SLOPE,
    "delay_target": 0.5,
    "delay_current_limit": 10e-6,
    "delay_capacitance": 20e-12,
    "delay_pole1": 3e-9,
    "delay_pole2": 3.5e-9,
    "ctl2_start": 0.5,
    "ctl2_min": 0.2,
    "ctl2_max": 1.6,
}


def record_text(values=None, path=None, alternation=0.0):
    """One parameter record, with the delayed path's fall 2 * alternation after its rise."""
    values = {**SYMMETRIC, **(values or {})}
    lines = [f"{key} = {value!r}" for key, value in values.items()]
    for ctl2, direct, delayed in path or PATH:
        lines.append(f"path = {ctl2!r} {direct!r} {direct!r} {delayed!r} {delayed + 2 * alternation!r}")
    return "\n".join(lines) + "\nend\n"


def parse(line):
    fields = dict(field.split("=") for field in line.split())
    return {key: float(value) for key, value in fields.items()}


def run(model, text, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(text)
    result = subprocess.run([str(model), str(params)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    print(*lines, sep="\n")
    return [parse(line) for line in lines]


def fail(model, text, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(text)
    result = subprocess.run([str(model), str(params)], capture_output=True, text=True, timeout=60)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1 and "params.txt" in result.stderr
    return result.stderr


def pulse_train_dbc(pulses):
    """Carrier to f_in spur of unit pulses (start, width) per input period, in units of T."""
    def coefficient(order):
        return abs(sum(cmath.exp(-2j * math.pi * order * start)
                       - cmath.exp(-2j * math.pi * order * (start + width))
                       for start, width in pulses)) / (2 * math.pi * order)
    return 20 * math.log10(coefficient(2) / coefficient(1))


@pytest.fixture(scope="module")
def model():
    assert shutil.which("verilator"), "verilator is not on PATH"
    print("building the model with make model")
    result = subprocess.run(["make", "-C", str(ROOT), "model"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return BINARY


def test_zero_offsets_give_no_fin_spur(model, tmp_path):
    (result,) = run(model, record_text(), tmp_path)
    assert result["fin_dbc"] == math.inf or result["fin_dbc"] > 150
    assert result["cml_fin_dbc"] == math.inf or result["cml_fin_dbc"] > 150
    assert result["settled"] == 1 and result["clipped"] == 0
    assert result["limiter_duty"] == pytest.approx(0.5, abs=1e-9)
    assert result["cmos_duty"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("delta", [30e-12, -30e-12, 4e-12])
def test_pulse_width_alternation(model, tmp_path, delta):
    (result,) = run(model, record_text(alternation=delta), tmp_path)
    width = 0.25 - delta / PERIOD
    expected = pulse_train_dbc([(0.0, width), (0.5, 0.5 - width)])
    print(f"delta {delta * 1e12:+.0f} ps: closed form {expected:.4f} dBc")
    assert result["settled"] == 1
    assert result["cmos_duty"] == pytest.approx(0.5, abs=1e-5)
    assert result["cmos_fin_dbc"] == pytest.approx(expected, abs=0.1)
    assert result["cml_fin_dbc"] == pytest.approx(expected, abs=0.1)
    assert result["fin_dbc"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("error", [0.005, -0.005, 0.0008])
def test_limiter_duty_error(model, tmp_path, error):
    (result,) = run(model, record_text({"duty_target": 0.5 + error}), tmp_path)
    expected = pulse_train_dbc([(0.0, 0.25), (0.5 + error, 0.25)])
    print(f"error {error:+.4f}: closed form {expected:.4f} dBc")
    assert result["settled"] == 1
    assert result["limiter_duty"] == pytest.approx(0.5 + error, abs=1e-6)
    assert result["sense_duty"] == pytest.approx(0.5 + error, abs=1e-6)
    assert result["fin_dbc"] == pytest.approx(expected, abs=0.1)


def test_fin_spur_takes_worse_output(model, tmp_path):
    # Widen only the CML output's pulses, which lowers its carrier and leaves the loops alone
    widen = 400e-12
    changes = {"cml_a_rise": 70e-12, "cml_a_fall": 70e-12, "cml_b_rise": 70e-12 + widen,
               "cml_b_fall": 70e-12 + widen}
    (result,) = run(model, record_text(changes, alternation=10e-12), tmp_path)
    width = 0.25 - 10e-12 / PERIOD
    cmos = pulse_train_dbc([(0.0, width), (0.5, 0.5 - width)])
    cml = pulse_train_dbc([(0.0, width + widen / PERIOD), (0.5, 0.5 - width + widen / PERIOD)])
    print(f"closed form {cml:.4f} dBc on CML, {cmos:.4f} dBc on CMOS")
    assert result["cml_fin_dbc"] == pytest.approx(cml, abs=0.1)
    assert result["cmos_fin_dbc"] == pytest.approx(cmos, abs=0.1)
    assert result["fin_dbc"] == result["cml_fin_dbc"] < result["cmos_fin_dbc"]
    assert result["cml_duty"] == pytest.approx(0.5 + 2 * widen / PERIOD, abs=1e-5)


def test_xor_takes_either_input_first(model, tmp_path):
    # Hold ctl2 with flat paths, so that B lags A by T/4 or leads it by T/4
    hold = {"delay_gain": 0.0, "xor_b_fall": 95e-12}
    lag = [(0.2, 120e-12, 1370e-12), (1.6, 120e-12, 1370e-12)]
    lead = [(0.2, 1370e-12, 120e-12), (1.6, 1370e-12, 120e-12)]
    lagging, leading = run(model, record_text(hold, lag) + record_text(hold, lead), tmp_path)
    late = 15e-12 / PERIOD
    assert lagging["cmos_duty"] == pytest.approx(0.5 + late, abs=1e-9)
    assert leading["cmos_duty"] == pytest.approx(0.5 - late, abs=1e-9)
    assert lagging["fin_dbc"] == pytest.approx(pulse_train_dbc([(0.0, 0.25), (0.5, 0.25 + late)]), abs=0.1)
    assert leading["fin_dbc"] == pytest.approx(
        pulse_train_dbc([(0.0, 0.25), (0.5 + late, 0.25 - late)]), abs=0.1)


def test_inverting_outputs(model, tmp_path):
    hold = {"delay_gain": 0.0, "cmos_inverts": 1, "cml_inverts": 1}
    path = [(0.2, 120e-12, 1000e-12), (1.6, 120e-12, 1000e-12)]
    (result,) = run(model, record_text(hold, path), tmp_path)
    assert result["cmos_duty"] == pytest.approx(1 - 2 * 880e-12 / PERIOD, abs=1e-9)
    assert result["cml_duty"] == pytest.approx(result["cmos_duty"], abs=1e-9)


def test_limiter_clip_is_flagged(model, tmp_path):
    (result,) = run(model, record_text({"ctl1_start": 0.3, "duty_gain": 0.0}), tmp_path)
    assert result["clipped"] == 1
    assert result["settled"] == 0
    assert result["limiter_duty"] < 1e-3


def test_delay_loop_on_its_clamp_is_not_settled(model, tmp_path):
    (result,) = run(model, record_text({"delay_gain": -SYMMETRIC["delay_gain"]}), tmp_path)
    assert result["ctl2"] == 0.2
    assert result["settled"] == 0


def test_records_from_stdin(model):
    text = record_text() + record_text({"duty_target": 0.505}).replace("end\n", "")
    result = subprocess.run([str(model), "-"], input=text, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    print(*lines, sep="\n")
    assert [line.split()[0] for line in lines] == ["record=1", "record=2"]
    assert parse(lines[1])["limiter_duty"] == pytest.approx(0.505, abs=1e-6)


def test_missing_file(model, tmp_path):
    result = subprocess.run([str(model), str(tmp_path / "none.txt")], capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "none.txt" in result.stderr and "cannot open" in result.stderr


def test_garbled_number(model, tmp_path):
    message = fail(model, record_text().replace("fin = 200000000.0", "fin = 2OOe6"), tmp_path)
    assert ":1: fin:" in message and "number" in message


@pytest.mark.parametrize("value", ["inf", "nan", "1e999", ""])
def test_number_that_is_not_finite(model, tmp_path, value):
    message = fail(model, record_text().replace("= 0.012", f"= {value}"), tmp_path)
    assert "limiter_threshold" in message


def test_unknown_key(model, tmp_path):
    message = fail(model, "ctl3 = 0.5\n" + record_text(), tmp_path)
    assert ":1: ctl3:" in message and "unknown" in message


def test_key_given_twice(model, tmp_path):
    message = fail(model, "duty_gain = 0\n" + record_text(), tmp_path)
    assert "duty_gain" in message and "twice" in message


def test_missing_key(model, tmp_path):
    text = record_text().replace("delay_pole2 = 3.5e-09\n", "")
    message = fail(model, text, tmp_path)
    assert "delay_pole2" in message and "missing" in message


def test_path_out_of_order(model, tmp_path):
    path = [(0.2, 120e-12, 700e-12), (0.8, 120e-12, 1500e-12), (0.8, 120e-12, 1600e-12)]
    message = fail(model, record_text(path=path), tmp_path)
    assert "path" in message and "increasing" in message


@pytest.mark.parametrize("points", [1, 17])
def test_path_length(model, tmp_path, points):
    path = [(0.1 * i, 120e-12, 700e-12 + 100e-12 * i) for i in range(points)]
    message = fail(model, record_text(path=path), tmp_path)
    assert "path" in message and "points" in message


@pytest.mark.parametrize("changes, key", [({"cycles": 4000.5}, "cycles"), ({"window": 0}, "window"),
                                          ({"window": 4000}, "window"), ({"cycles": -1}, "cycles")])
def test_counts(model, tmp_path, changes, key):
    message = fail(model, record_text(changes), tmp_path)
    assert f" {key}:" in message
