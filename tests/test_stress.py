"""Thin-oxide stress figure"""

import os

import numpy as np
import pytest

from meas import netlist, stress

CASES = os.path.join(os.path.dirname(__file__), "cases")


def devices():
    subckts, top = netlist.parse([os.path.join(CASES, "two_level.spice")])
    return netlist.flatten(subckts, top)


def test_flatten_names_and_models():
    found = {path: (model, nodes) for path, model, nodes in devices()}
    assert set(found) == {"xdut.x1.xm1", "xdut.x1.xm2"}
    assert found["xdut.x1.xm1"] == ("sg13_lv_nmos", ["n1", "xdut.mid", "n2", "0"])
    assert found["xdut.x1.xm2"] == ("sg13_lv_pmos", ["n2", "xdut.mid", "n1", "0"])


def waves(n1, mid, n2):
    t = np.linspace(0, 1e-9, len(n1))
    return {"time": t, "n1": np.asarray(n1, float), "xdut.mid": np.asarray(mid, float),
            "n2": np.asarray(n2, float)}


def test_worst_gate_source():
    # xm1: gate mid, source n2; |Vgs| peaks at 1.25 V at the second point
    value, device, pair, when = stress.worst(devices(), waves([0, 0, 0], [0, 1.25, 0.5], [0, 0, 0.2]))
    assert value == pytest.approx(1.25)
    assert pair in ("gs", "gd")
    assert when == pytest.approx(0.5e-9)


def test_worst_picks_larger_in_both_orders():
    # drain-source across n1 and n2; first n1 high, then n2 high by more
    a = stress.worst(devices(), waves([1.1, 0, 0], [0.5, 0.5, 0.5], [0, 0, 1.3]))
    b = stress.worst(devices(), waves([1.3, 0, 0], [0.5, 0.5, 0.5], [0, 0, 1.1]))
    assert a[0] == pytest.approx(1.3) and a[2] == "ds" and a[3] == pytest.approx(1e-9)
    assert b[0] == pytest.approx(1.3) and b[2] == "ds" and b[3] == pytest.approx(0.0)


def test_ground_node_counts():
    subckts, top = netlist.parse([os.path.join(CASES, "two_level.spice")])
    top.instances = [("xdut", ["n1", "0", "0"], "top")]
    found = netlist.flatten(subckts, top)
    t = np.linspace(0, 1, 3)
    value, *_ = stress.worst(found, {"time": t, "n1": np.array([0, 1.4, 0]), "xdut.mid": np.zeros(3)})
    assert value == pytest.approx(1.4)


def test_missing_node_fails():
    w = waves([0, 1, 0], [0, 0, 0], [0, 0, 0])
    del w["xdut.mid"]
    with pytest.raises(stress.StressError):
        stress.worst(devices(), w)


def test_no_device_fails():
    with pytest.raises(stress.StressError):
        stress.worst([], waves([0], [0], [0]))


def test_unclosed_subckt_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt a x y\nXM1 x y x x sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(netlist.NetlistError):
        netlist.parse([str(path)])


def test_port_count_mismatch_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt a x y\nXM1 x y x x sg13_lv_nmos w=1u l=0.13u\n.ends\nX1 n1 a\n")
    subckts, top = netlist.parse([str(path)])
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(subckts, top)


def test_missing_include_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".include nothere.spice\n")
    with pytest.raises(netlist.NetlistError):
        netlist.parse([str(path)])


def test_save_lines_cover_every_node():
    lines = stress.save_lines(devices(), per_line=2)
    named = " ".join(lines)
    for node in ("n1", "n2", "xdut.mid"):
        assert f"v({node})" in named
    assert "v(0)" not in named
