"""Tests of the jitter estimate's arithmetic"""

import numpy as np
import pytest

from measure import jitter
from measure.waveform import MeasureError

NOISE_LOG = """
onoise_total = 7.213594e-04
onoise_total.m.xdut.xd1.xm1.msky130_fd_pr__nfet_01v8 = 3.0e-04
onoise_total.m.xdut.xd1.xm1.msky130_fd_pr__nfet_01v8.id = 2.8e-04
onoise_total.m.xdut.xd2.xm1.msky130_fd_pr__nfet_01v8 = 9.0e-04
onoise_total_r.xdut.xd1.xr1.rbody = 4.0e-04
onoise_total_r.xdut.xd1.xr1.rbody_thermal = 4.0e-04
onoise_total_r.xdut.xd1.xr1.rhead = 0.0
onoise_total_rsource = 5.0e-03
"""


def test_crossing_slope_of_triangle():
    time = np.linspace(0, 40e-9, 40001)
    period = 5e-9
    # triangle of 1 V peak: slope 4 V / period on both edges
    value = 2 * np.abs(2 * ((time / period) % 1) - 1) - 1
    assert jitter.crossing_slope(time, value, 0.0, 10e-9, 40e-9) == pytest.approx(4 / period, rel=1e-3)


def test_crossing_slope_needs_crossings():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        jitter.crossing_slope(time, time * 0 + 1, 0.0, 0, 1e-9)


def test_device_noise_sums_own_devices_only():
    lines = NOISE_LOG.splitlines()
    assert jitter.device_noise(lines, ("xd1.",)) == pytest.approx(5.0e-4)
    assert jitter.device_noise(lines, ("xd2.",)) == pytest.approx(9.0e-4)
    assert jitter.device_noise(lines, ("xd3.",)) == 0.0


def test_device_noise_rejects_garbled():
    with pytest.raises(MeasureError):
        jitter.device_noise(["onoise_total.m.xdut.xd1.xm1 = abc"], ("xd1.",))
    with pytest.raises(MeasureError):
        jitter.device_noise(["no noise here"], ("xd1.",))


def test_added_jitter_paths():
    stage = {name: 0.0 for name, _, _ in jitter.STAGES}
    stage["direct"] = 300e-15
    stage["d3"] = 400e-15
    total, direct, delayed = jitter.added_jitter(stage)
    assert direct == pytest.approx(300e-15)
    assert delayed == pytest.approx(400e-15)
    assert total == pytest.approx(np.sqrt((300e-15 ** 2 + 400e-15 ** 2) / 2))
    stage["direct"], stage["d3"] = 400e-15, 300e-15
    assert jitter.added_jitter(stage)[0] == pytest.approx(total)


def test_added_jitter_needs_every_stage():
    stage = {name: 1e-15 for name, _, _ in jitter.STAGES}
    del stage["xor"]
    with pytest.raises(MeasureError):
        jitter.added_jitter(stage)
