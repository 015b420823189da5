"""ngspice raw reader"""

import os
import shutil
import subprocess

import numpy as np
import pytest

from meas import raw

CASES = os.path.join(os.path.dirname(__file__), "cases")


def binary_raw(names, table, plotname="Transient Analysis"):
    header = [f"Title: test", "Date: none", f"Plotname: {plotname}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    for i, name in enumerate(names):
        header.append(f"\t{i}\t{name}\tvoltage")
    header.append("Binary:")
    return ("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes()


def test_binary_known_values(tmp_path):
    table = np.array([[0.0, 1.0, 2.0], [1e-9, 1.5, 2.5], [2e-9, 0.5, -1.0]])
    path = tmp_path / "a.raw"
    path.write_bytes(binary_raw(["time", "v(a)", "v(B)"], table))
    plot = raw.read_tran(str(path))
    assert plot.time == pytest.approx([0, 1e-9, 2e-9])
    assert plot["v(b)"] == pytest.approx([2.0, 2.5, -1.0])
    assert plot["V(A)"] == pytest.approx([1.0, 1.5, 0.5])


def test_truncated_data_fails(tmp_path):
    table = np.arange(12, dtype=float).reshape(4, 3)
    path = tmp_path / "a.raw"
    path.write_bytes(binary_raw(["time", "v(a)", "v(b)"], table)[:-8])
    with pytest.raises(raw.RawError):
        raw.read(str(path))


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: x\nthis is not a header line\nBinary:\n")
    with pytest.raises(raw.RawError):
        raw.read(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        raw.read(str(tmp_path / "none.raw"))


def test_missing_vector_fails(tmp_path):
    table = np.array([[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]])
    path = tmp_path / "a.raw"
    path.write_bytes(binary_raw(["time", "v(a)"], table))
    with pytest.raises(KeyError):
        raw.read_tran(str(path))["v(b)"]


def test_time_going_back_fails(tmp_path):
    table = np.array([[0.0, 1.0], [2e-9, 2.0], [1e-9, 3.0]])
    path = tmp_path / "a.raw"
    path.write_bytes(binary_raw(["time", "v(a)"], table))
    with pytest.raises(raw.RawError):
        raw.read_tran(str(path))


def test_ngspice_rc_step(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(os.path.join(CASES, "rc.sp"), tmp_path)
    subprocess.run([ngspice, "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    plot = raw.read_tran(str(tmp_path / "rc.raw"))
    t = plot.time
    out = plot["v(out)"]
    # tau = 1 ns after a 1 ns ramp: 1 - (e^1 - 1) e^-(t/1ns) for t >= 1 ns
    at = 4e-9
    expected = 1 - (np.e - 1) * np.exp(-at / 1e-9)
    assert np.interp(at, t, out) == pytest.approx(expected, abs=0.01)
