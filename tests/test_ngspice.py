"""Tests of the ngspice helpers"""

import numpy as np
import pytest

from measure import ngspice
from measure.waveform import MeasureError


def write_raw(path, names, rows, flags="real", count=None):
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {count or len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = np.asarray(rows)
    if flags == "complex":
        values = np.stack([values.real, values.imag], axis=-1).reshape(len(rows), -1)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def test_read_raw_real_and_complex(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[1e4, 2e-9], [1e5, 1e-9]])
    names, data = ngspice.read_raw(str(path))
    assert names == ["frequency", "onoise_spectrum"]
    assert data[1, 1] == 1e-9 and data[0, 0] == 1e4
    write_raw(path, ["frequency", "transfer"], [[1e4, -3 + 4j], [1e5, 1j]], "complex")
    names, data = ngspice.read_raw(str(path))
    assert data[0, 1] == -3 + 4j and data[1, 0] == 1e5


def test_read_raw_rejects_garbled(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[1e4, 2e-9], [1e5, 1e-9]], count=3)
    with pytest.raises(MeasureError):
        ngspice.read_raw(str(path))
    write_raw(path, ["frequency", "onoise_spectrum"], [[1e4, 2e-9], [1e5, 1e-9]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        ngspice.read_raw(str(path))
    path.write_text("Title: nothing\n")
    with pytest.raises(MeasureError):
        ngspice.read_raw(str(path))
    with pytest.raises(MeasureError):
        ngspice.read_raw(str(tmp_path / "missing.raw"))


NETLIST = """* cells
.subckt cell in out vdd vss
xpair out in
+ tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 $ a comment with tail2
Cwire out vss 8f
.ends cell
.subckt top a b vdd vss
X1 a mid vdd vss cell
X2 mid b vdd vss cell
.ends top
"""


def test_netlist_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    circuits = ngspice.read_netlist(str(path))
    assert circuits["cell"][0] == ["in", "out", "vdd", "vss"]
    assert ("xpair", ["out", "in", "tail", "vss"], "sky130_fd_pr__nfet_01v8") in circuits["cell"][1]
    assert ngspice.net_exists(circuits, "top", "mid")
    assert ngspice.net_exists(circuits, "top", "x1.tail")
    assert ngspice.net_exists(circuits, "top", "X2.OUT")
    assert not ngspice.net_exists(circuits, "top", "x1.tail2")
    assert not ngspice.net_exists(circuits, "top", "x3.tail")
    with pytest.raises(MeasureError):
        ngspice.read_netlist(str(tmp_path / "missing.spice"))


def test_faults_found_and_notes_passed():
    assert ngspice.faults("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 1\n") == []
    assert ngspice.faults("Warning: redefinition of .subckt interp, ignored\n") == []
    assert ngspice.faults("Error: no such vector probe0\n")
    assert ngspice.faults("bogus: no such command available in ngspice\n")
    assert ngspice.faults("Warning: singular matrix:  check node xdut.xcore.xp\n")
    assert ngspice.faults("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
