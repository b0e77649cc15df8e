"""Tests of the datasheet curves' readers"""

import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "curves")

spec = importlib.util.spec_from_file_location("curves", os.path.join(ROOT, "doc", "curves.py"))
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)


def test_delay_log_gives_sweep_and_thresholds():
    fraction, delay, levels = curves.read_delay_log(os.path.join(CASE, "delay.log"))
    assert list(fraction) == [0.36, 0.46, 0.56, 0.66]
    assert delay[0] == pytest.approx(968.161e-12)
    assert delay[-1] == pytest.approx(2574.1535e-12)

    # the first operating point counts, not a later one
    assert levels["vdd"] == 1.8
    assert levels["th1"] == pytest.approx(0.733333)
    assert levels["th4"] == pytest.approx(1.13333)
    assert levels["preset"] == 0.8


def test_delay_log_with_garbled_row_fails(tmp_path):
    text = open(os.path.join(CASE, "delay.log")).read().replace("1.4691610000e-09", "1.46916x0e-09")
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(curves.CurveError, match="unparsed"):
        curves.read_delay_log(str(path))


def test_delay_log_with_missing_row_fails(tmp_path):
    lines = open(os.path.join(CASE, "delay.log")).read().splitlines()
    path = tmp_path / "run.log"
    path.write_text("\n".join(line for line in lines if not line.startswith("1\t")) + "\n")
    with pytest.raises(curves.CurveError, match="indices"):
        curves.read_delay_log(str(path))


def test_delay_log_without_table_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("vdd 1.8\nlow_end_deg = 69.7\n")
    with pytest.raises(curves.CurveError, match="no table"):
        curves.read_delay_log(str(path))


def test_jitter_log_gives_terms_and_total():
    terms, added = curves.read_jitter_log(os.path.join(CASE, "jitter.log"))
    assert terms == [("limiter1", 747.0), ("limiter1_duty_loop", 163.2), ("d1", 295.2), ("node_nbias", 513.6)]
    assert added == 1457.0


def test_jitter_log_with_garbled_term_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(open(os.path.join(CASE, "jitter.log")).read().replace("= 295.2", "= nan"))
    with pytest.raises(curves.CurveError, match="unparsed"):
        curves.read_jitter_log(str(path))


def test_jitter_log_without_total_fails(tmp_path):
    path = tmp_path / "command.log"
    text = open(os.path.join(CASE, "jitter.log")).read().replace("added_fs = 1457\n", "")
    path.write_text(text)
    with pytest.raises(curves.CurveError, match="added_fs"):
        curves.read_jitter_log(str(path))


def write_sweep(path, fins, samples, header=None, unsettled=0):
    rows = [",".join(header or curves.SWEEP_HEADER)]
    for fin in fins:
        for sample in range(samples):
            settled = 0 if sample < unsettled else 1
            spur = 30 + sample % 17
            rows.append(f"tt,{fin:g},{sample + 1},{spur},{spur},{spur + 5},40,{settled}")
    path.write_text("\n".join(rows) + "\n")


def test_sweep_leaves_out_unsettled_samples(tmp_path):
    path = tmp_path / "tt.csv"
    fins = np.linspace(125e6, 200e6, 16)
    write_sweep(path, fins, 1000, unsettled=3)
    spurs, unsettled = curves.read_sweep(str(path))
    assert sorted(spurs) == list(fins)
    assert all(len(values) == 997 for values in spurs.values())
    assert min(spurs[125e6]) == 30 and unsettled[200e6] == 3


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "tt.csv"
    write_sweep(path, np.linspace(125e6, 200e6, 16), 999)
    with pytest.raises(curves.CurveError, match="at least 1000"):
        curves.read_sweep(str(path))
    write_sweep(path, np.linspace(125e6, 200e6, 15), 1000)
    with pytest.raises(curves.CurveError, match="at least 16"):
        curves.read_sweep(str(path))


def test_sweep_with_wrong_header_fails(tmp_path):
    path = tmp_path / "tt.csv"
    header = list(curves.SWEEP_HEADER)
    header[3], header[4] = header[4], header[3]
    write_sweep(path, np.linspace(125e6, 200e6, 16), 1000, header=header)
    with pytest.raises(curves.CurveError, match="header"):
        curves.read_sweep(str(path))


def test_cycle_duty_of_known_square():
    period = 5e-9
    time = np.linspace(0, 20 * period, 20001)

    # alternate 40% and 45% high, starting high, so the first whole cycle ends at the second rise
    high = np.where((time // period) % 2 == 0, 0.40, 0.45) * period
    value = np.where((time % period) < high, 1.0, -1.0)
    ends, duty = curves.cycle_duty(time, value, 0.0)
    assert len(ends) == 18
    assert ends[0] == pytest.approx(2 * period, abs=3e-12)
    assert duty == pytest.approx(np.tile([45.0, 40.0], 9), abs=0.15)


def test_settled_time_is_after_last_excursion():
    time = np.arange(10.0)
    duty = np.array([60, 40, 52, 49.6, 50.7, 50.2, 49.9, 50.1, 50.0, 50.0])
    assert curves.settled_from(time, duty, 1.0) == 3.0
    assert curves.settled_from(time, duty, 0.5) == 5.0
    with pytest.raises(curves.CurveError):
        curves.settled_from(time, np.append(duty[:-1], 52.0), 1.0)


def test_include_names_sources_from_their_clone(tmp_path):
    clone = tmp_path / "clone"
    (clone / "signoff").mkdir(parents=True)
    (clone / "signoff" / "damsel.toml").write_text("")
    run = clone / "build" / "signoff" / "damsel"
    run.mkdir(parents=True)
    path = tmp_path / "curves.rst"
    curves.write_include(path, [(None, "A caption.")], [curves.project_path(str(run.resolve()))])
    first = path.read_text().splitlines()[0]
    print(first)
    assert first == ".. Generated by doc/curves.py from build/signoff/damsel; do not edit."
    assert str(tmp_path) not in path.read_text()


def test_source_outside_a_clone_fails(tmp_path):
    with pytest.raises(curves.SourceError, match="lies in no clone of the project"):
        curves.project_path(str(tmp_path))
