"""Tests of the 3 sigma f_in spur over mismatch samples"""

import math

import pytest

from measure import mismatch
from measure.waveform import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def values_csv(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return str(path)


def test_alternation_of_known_spur():
    # a 1% alternation of ideal pulses gives -20 log10(pi 0.01), about 30.06 dBc
    assert mismatch.alternation(30.0568) == pytest.approx(0.01, rel=1e-4)


def test_equal_samples_lose_exactly_three_times():
    spur, sigma = mismatch.three_sigma_dbc([40.0, 40.0, 40.0])
    assert spur == pytest.approx(40.0 - 20 * math.log10(3), abs=1e-9)
    assert sigma == pytest.approx(10 ** -2 / math.pi)


@pytest.mark.parametrize("values", [[30.0, 50.0], [50.0, 30.0]])
def test_unequal_samples_in_either_order(values):
    spur, _ = mismatch.three_sigma_dbc(values)
    rms = math.sqrt((10 ** -3 + 10 ** -5) / 2) / math.pi
    assert spur == pytest.approx(-20 * math.log10(3 * math.pi * rms), abs=1e-9)
    # the worse sample dominates, so the result lies near 30 - 9.54 + 3.0 dB
    assert 23.0 < spur < 24.0


def test_one_sample_is_refused():
    with pytest.raises(MeasureError):
        mismatch.three_sigma_dbc([40.0])


def test_reads_only_the_sampled_row(tmp_path):
    path = values_csv(tmp_path, [
        "fin_spur,tt fin=200000000.0 temp=27.0 sample 10001,41.5,dBc,schematic",
        "fin_spur,tt fin=200000000.0 temp=27.0 sample 10002,36.25,dBc,schematic",
        "f4_spur,tt fin=200000000.0 temp=27.0,48.0,dBc,schematic",
        "fin_spur,ss_cold fin=200000000.0 temp=-40.0 sample 10001,33.0,dBc,schematic",
    ])
    found = mismatch.read_samples(path, "fin_spur")
    assert found == {"tt": [(10001, 41.5), (10002, 36.25)], "ss_cold": [(10001, 33.0)]}


def test_missing_samples_fail(tmp_path):
    with pytest.raises(MeasureError, match="1 samples gave no figure"):
        mismatch.summary("tt", [(10001, 41.5)], 2)


def test_summary_names_the_worst_sample():
    lines = mismatch.summary("tt", [(10001, 41.5), (10002, 36.25)], 2)
    assert "  worst sample: 36.25 dBc (sample 10002)" in lines


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        mismatch.read_samples(str(tmp_path / "none.csv"), "fin_spur")


def test_garbled_value_fails(tmp_path):
    path = values_csv(tmp_path, ["fin_spur,tt fin=200000000.0 sample 10001,forty,dBc,schematic"])
    with pytest.raises(MeasureError):
        mismatch.read_samples(path, "fin_spur")


def test_main_fails_without_figures(tmp_path, capsys):
    path = values_csv(tmp_path, ["f4_spur,tt fin=200000000.0,48.0,dBc,schematic"])
    assert mismatch.main(["mismatch", "fin_spur", "2", path]) == 1
    assert "no sampled figure" in capsys.readouterr().out
