"""Tests of the bench figures read from deck output"""

import numpy as np
import pytest

from measure import post
from measure.waveform import MeasureError
from tests.test_waveform import FIN, PERIOD, doubled, pulses, square


def write(folder, params, columns):
    (folder / "params.txt").write_text("".join(f"{k} {v}\n" for k, v in params.items()))
    time = columns[0]
    rows = np.column_stack([x for column in columns[1:] for x in (time, column)])
    np.savetxt(folder / "wave.txt", rows)


def figures(result):
    named = {}
    for name, value in result:
        named.setdefault(name, []).append(value)
    return named


def test_func_counts_both_outputs(tmp_path):
    time, cmos = pulses(doubled(PERIOD / 4, PERIOD / 4, 24), 24 * PERIOD, high=1.8)
    outd = (cmos / 1.8 - 0.5) * 0.6
    write(tmp_path, {"fin": FIN, "vdd": 1.8, "tstop": 23 * PERIOD, "count": 20,
                     "cml_swing": 0.2}, [time, outd, cmos])
    named = figures(post.func(str(tmp_path)))
    assert named["cycle_ratio"] == [2.0, 2.0]


def test_func_reports_missing_cycles_on_one_output(tmp_path):
    time, cmos = pulses(doubled(PERIOD / 4, PERIOD / 4, 24), 24 * PERIOD, high=1.8)
    # the CML output follows the input frequency only
    _, slow = pulses([(0.1e-9 + k * PERIOD, 0.1e-9 + (k + 0.5) * PERIOD) for k in range(24)],
                     24 * PERIOD)
    outd = (slow - 0.5) * 0.6
    write(tmp_path, {"fin": FIN, "vdd": 1.8, "tstop": 23 * PERIOD, "count": 20,
                     "cml_swing": 0.2}, [time, outd, cmos])
    named = figures(post.func(str(tmp_path)))
    assert named["cml_cycle_ratio"] == [1.0]
    assert named["cmos_cycle_ratio"] == [2.0]


@pytest.mark.parametrize("worse", ["cml", "cmos"])
def test_spur_takes_worse_output(tmp_path, worse):
    width = PERIOD / 4
    time, clean = pulses(doubled(width, width, 20), 20 * PERIOD)
    _, bent = pulses(doubled(width + 0.01 * PERIOD, width - 0.01 * PERIOD, 20), 20 * PERIOD)
    cml, cmos = (bent, clean) if worse == "cml" else (clean, bent)
    write(tmp_path, {"fin": FIN, "tstop": 18 * PERIOD, "count": 16},
          [time, (cml - 0.5) * 0.6, cmos * 1.8])
    named = figures(post.spur(str(tmp_path)))
    assert named["fin_dbc"][0] == pytest.approx(-20 * np.log10(np.pi * 0.02), abs=0.3)
    assert named[f"{worse}_fin_dbc"][0] == named["fin_dbc"][0]


@pytest.mark.parametrize("bent", ["cml", "cmos"])
def test_spur_reads_each_output_4fin(tmp_path, bent):
    time, clean = pulses(doubled(PERIOD / 4, PERIOD / 4, 20), 20 * PERIOD)
    # 1% duty error on both pulses, no alternation
    _, wide = pulses(doubled(0.255 * PERIOD, 0.255 * PERIOD, 20), 20 * PERIOD)
    cml, cmos = (wide, clean) if bent == "cml" else (clean, wide)
    write(tmp_path, {"fin": FIN, "tstop": 18 * PERIOD, "count": 16},
          [time, (cml - 0.5) * 0.6, cmos * 1.8])
    named = figures(post.spur(str(tmp_path)))
    other = "cmos" if bent == "cml" else "cml"
    bent_f4 = named["f4_dbc" if bent == "cmos" else "cml_f4_dbc"][0]
    other_f4 = named["f4_dbc" if other == "cmos" else "cml_f4_dbc"][0]
    assert bent_f4 == pytest.approx(-20 * np.log10(np.pi * 0.01), abs=0.3)
    assert other_f4 > 60


def test_spur_fails_without_cml_column(tmp_path):
    time, clean = pulses(doubled(PERIOD / 4, PERIOD / 4, 20), 20 * PERIOD)
    (tmp_path / "params.txt").write_text(f"fin {FIN}\ntstop {18 * PERIOD}\ncount 16\n")
    np.savetxt(tmp_path / "wave.txt", np.column_stack([time, clean * 1.8]))
    with pytest.raises(MeasureError):
        post.spur(str(tmp_path))


def test_settle_duty_errors(tmp_path):
    time, limiter = pulses([(0.1e-9 + k * PERIOD, 0.1e-9 + (k + 0.504) * PERIOD)
                            for k in range(12)], 12 * PERIOD, low=-0.5, high=0.5)
    _, cmos = pulses(doubled(0.49 * PERIOD / 2, 0.49 * PERIOD / 2, 12), 12 * PERIOD, high=1.8)
    write(tmp_path, {"fin": FIN, "vdd": 1.8, "tstop": 11 * PERIOD, "count": 8},
          [time, limiter, cmos])
    named = figures(post.settle(str(tmp_path)))
    assert named["limiter_duty_error_pct"][0] == pytest.approx(0.4, abs=0.01)
    assert named["output_duty_error_pct"][0] == pytest.approx(1.0, abs=0.01)


def drop_traces(cmos_edges, nbias_after=0.55):
    """Limiter at 50.4% duty, CMOS output from cmos_edges, en back at 20 periods, 1 us more."""
    back = 20 * PERIOD
    stop = back + 1e-6
    cycles = int(round(stop / PERIOD)) + 2
    time, limiter = pulses(square(0.504, cycles), stop + 2 * PERIOD, low=-0.5, high=0.5, step=5e-12)
    _, cmos = pulses(cmos_edges(cycles), stop + 2 * PERIOD, high=1.8, step=5e-12)
    outd = (cmos / 1.8 - 0.5) * 0.6
    nbias = np.where(time < back, 0.6, nbias_after)
    params = {"fin": FIN, "vdd": 1.8, "tdrop": 10 * PERIOD, "treturn": back, "tmeasure": stop,
              "count": 8, "cml_swing": 0.25}
    return params, [time, limiter, outd, cmos, nbias]


def test_enable_drop_known_figures(tmp_path):
    params, columns = drop_traces(lambda cycles: doubled(0.49 * PERIOD / 2, 0.49 * PERIOD / 2, cycles))
    write(tmp_path, params, columns)
    named = figures(post.enable_drop(str(tmp_path)))
    assert named["limiter_duty_error_pct"][0] == pytest.approx(0.4, abs=0.01)
    assert named["output_duty_error_pct"][0] == pytest.approx(1.0, abs=0.01)
    assert named["cycle_ratio"] == [2.0, 2.0]
    assert named["nbias_shift_mv"][0] == pytest.approx(-50, abs=0.1)


def test_enable_drop_counts_a_lost_cycle(tmp_path):
    # one output pulse missing 0.5 us after en returns
    lost = 20 * PERIOD + 0.5e-6 + 0.1e-9

    def edges(cycles):
        return [edge for edge in doubled(PERIOD / 4, PERIOD / 4, cycles) if abs(edge[0] - lost) > 1e-12]

    params, columns = drop_traces(edges, nbias_after=0.62)
    write(tmp_path, params, columns)
    named = figures(post.enable_drop(str(tmp_path)))
    assert named["cmos_cycle_ratio"][0] == pytest.approx(2 - 1 / 140, abs=1e-9)
    assert named["cml_cycle_ratio"][0] == pytest.approx(2 - 1 / 140, abs=1e-9)
    assert named["nbias_shift_mv"][0] == pytest.approx(20, abs=0.1)


def test_enable_drop_still_output(tmp_path):
    params, columns = drop_traces(lambda cycles: [])
    write(tmp_path, params, columns)
    named = figures(post.enable_drop(str(tmp_path)))
    assert named["output_duty_error_pct"] == [50.0]
    assert named["cycle_ratio"] == [0.0, 0.0]


def test_enable_drop_fails_without_nbias(tmp_path):
    params, columns = drop_traces(lambda cycles: doubled(PERIOD / 4, PERIOD / 4, cycles))
    write(tmp_path, params, columns[:-1])
    with pytest.raises(MeasureError):
        post.enable_drop(str(tmp_path))


def power_up_traces(cmos_edges):
    """Limiter at 50.4% duty, CMOS output from cmos_edges, en up at 40 periods, 1.5 us more."""
    enable = 40 * PERIOD
    supply = enable + 1.5e-6
    cycles = int(round(supply / PERIOD)) + 2
    time, limiter = pulses(square(0.504, cycles), supply + 2 * PERIOD, low=-0.5, high=0.5, step=5e-12)
    _, cmos = pulses(cmos_edges(cycles), supply + 2 * PERIOD, high=1.8, step=5e-12)
    outd = (cmos / 1.8 - 0.5) * 0.6
    # both controls ramp from 0 V, ctl1 to 0.9 V and ctl2 to 0.8 V at twice enable's time
    ctl1 = np.clip(time / (2 * enable), 0, 1) * 0.9
    ctl2 = np.clip(time / (2 * enable), 0, 1) * 0.8
    # the current steps from 17 mA to 15 mA 1.2 us after enable
    idd = np.where(time < enable + 1.2e-6, -17e-3, -15e-3)
    params = {"fin": FIN, "vdd": 1.8, "tramp": 2e-8, "thold": enable - 2e-8, "ten": enable,
              "tduty": enable + 1e-6, "tsupply": supply, "count": 8, "supply_count": 16}
    return params, [time, limiter, outd, cmos, ctl1, ctl2, idd]


def test_power_up_known_figures(tmp_path):
    params, columns = power_up_traces(lambda cycles: doubled(0.49 * PERIOD / 2, 0.49 * PERIOD / 2, cycles))
    write(tmp_path, params, columns)
    named = figures(post.power_up(str(tmp_path)))
    assert named["ctl1_at_enable_v"][0] == pytest.approx(0.45, abs=1e-3)
    assert named["ctl2_at_enable_v"][0] == pytest.approx(0.4, abs=1e-3)
    assert named["limiter_duty_error_pct"][0] == pytest.approx(0.4, abs=0.01)
    assert named["output_duty_error_pct"][0] == pytest.approx(1.0, abs=0.01)
    assert named["cml_duty_error_pct"][0] == pytest.approx(1.0, abs=0.01)
    assert named["idd_ma"][0] == pytest.approx(15.0, abs=1e-3)


def test_power_up_still_output(tmp_path):
    params, columns = power_up_traces(lambda cycles: [])
    write(tmp_path, params, columns)
    named = figures(post.power_up(str(tmp_path)))
    assert named["output_duty_error_pct"] == [50.0]
    assert named["cml_duty_error_pct"] == [50.0]


def test_power_up_fails_without_current(tmp_path):
    params, columns = power_up_traces(lambda cycles: doubled(PERIOD / 4, PERIOD / 4, cycles))
    write(tmp_path, params, columns[:-1])
    with pytest.raises(MeasureError):
        post.power_up(str(tmp_path))


def test_supply_mean_current(tmp_path):
    time = np.linspace(0, 20 * PERIOD, 4001)
    current = -12e-3 - 3e-3 * np.sin(2 * np.pi * FIN * time)
    write(tmp_path, {"fin": FIN, "tstop": 20 * PERIOD, "count": 16}, [time, current])
    assert post.supply(str(tmp_path)) == [("idd_ma", pytest.approx(12.0, abs=1e-3))]


def test_missing_params_fail(tmp_path):
    time = np.linspace(0, 20 * PERIOD, 401)
    write(tmp_path, {"fin": FIN, "count": 16}, [time, time * 0])
    with pytest.raises(MeasureError):
        post.supply(str(tmp_path))


def test_garbled_params_fail(tmp_path):
    (tmp_path / "params.txt").write_text("fin 2e8\ncount sixteen\n")
    with pytest.raises(MeasureError):
        post.read_params(str(tmp_path))


def test_missing_wave_fails(tmp_path):
    (tmp_path / "params.txt").write_text("fin 2e8\ntstop 1e-7\ncount 16\n")
    with pytest.raises(MeasureError):
        post.supply(str(tmp_path))


def test_main_exits_nonzero_on_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "spur"]) == 1
    assert "measure error" in capsys.readouterr().err
    assert post.main(["post", "nobench"]) == 2


def test_step_reports_overshoot_and_drift(tmp_path):
    time = np.linspace(0, 2e-6, 20001)
    ctl2 = np.where(time < 1.01e-6, 0.75, 0.77)
    write(tmp_path, {"period": PERIOD, "tstep": 1e-6, "tstop": 2e-6, "window": 100e-9}, [time, ctl2])
    named = figures(post.BENCHES["delay_step"](str(tmp_path)))
    assert named["overshoot_pct"] == [pytest.approx(0.0, abs=1e-9)]
    assert named["pre_step_drift_pct"] == [pytest.approx(0.0, abs=1e-6)]
    assert named["final_slope_pct_per_us"] == [pytest.approx(0.0, abs=1e-6)]
