"""Input-current breakdown"""

import os
import sys

import numpy as np
import pytest

from meas import loss, raw, wave

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import meter_netlist  # noqa: E402

TOP = """\
.subckt top VIN VOUT VSS
XBIAS VIN EN VSS IB bias
XVCTL VIN EN IB VCTL VSS PG vctl
XLIM VIN VOUT VTOP VREF EN IB VSS limiter
XU0 VTOP VOUT VCTL VSS P1H_0 P2H_0 P1_0 P2_0 MODE13 sc_unit
XCO0 VOUT VSS cap_cmim w=72.2u
+ l=72.2u
.ends top
"""


def test_meters_every_rail_pin_once():
    text, meters = meter_netlist.metered(TOP.splitlines(True), "top", "top_metered")
    assert meters == [("VM_XBIAS_VIN", "XBIAS", "VIN"), ("VM_XVCTL_VIN", "XVCTL", "VIN"),
                      ("VM_XVCTL_VCTL", "XVCTL", "VCTL"), ("VM_XLIM_VIN", "XLIM", "VIN"),
                      ("VM_XLIM_VTOP", "XLIM", "VTOP"), ("VM_XU0_VTOP", "XU0", "VTOP"),
                      ("VM_XU0_VCTL", "XU0", "VCTL")]
    assert "XU0 VTOP_XU0 VOUT VCTL_XU0 VSS P1H_0 P2H_0 P1_0 P2_0 MODE13 sc_unit" in text
    assert "XCO0 VOUT VSS cap_cmim w=72.2u l=72.2u" in text
    assert text.startswith(".subckt top_metered VIN VOUT VSS")


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        meter_netlist.metered(TOP.splitlines(True), "whetcap", "x")


def test_breakdown_adds_up_to_the_input():
    currents = {("limiter", "vin"): 560e-6, ("limiter", "vtop"): -545e-6,
                ("control supply", "vin"): 40e-6, ("control supply", "vctl"): -30e-6,
                ("comparator", "vctl"): 11e-6, ("logic", "vctl"): 9e-6, ("power stage", "vctl"): 6e-6,
                ("bias", "vin"): 3e-6}
    rows = dict(loss.breakdown(currents, 603e-6, 1e-3))
    assert rows["half the output current (ideal 2:1)"] == pytest.approx(500)
    assert rows["power stage and shifters on VTOP beyond that"] == pytest.approx(45)
    assert rows["limiter's own current"] == pytest.approx(15)
    assert rows["control supply, stage and bleed"] == pytest.approx(10)
    assert rows["VCTL not accounted for"] == pytest.approx(4)
    assert rows["VIN not accounted for"] == pytest.approx(0, abs=1e-9)


def test_breakdown_with_sign_swapped_source_fails():
    currents = {("limiter", "vin"): 560e-6, ("limiter", "vtop"): 545e-6,
                ("control supply", "vin"): 40e-6, ("control supply", "vctl"): -30e-6}
    with pytest.raises(wave.MeasureError):
        loss.breakdown(currents, 603e-6, 1e-3)


def test_meters_read_from_a_run():
    t = np.linspace(0, 1e-6, 101)
    names = ["time", "i(v.xdut.vm_xu1_vtop)", "i(v.xdut.vm_xu2_vtop)"]
    plot = raw.Raw("t", "Transient Analysis", names,
                   dict(zip(names, [t, np.full_like(t, 1e-4), np.full_like(t, 3e-4)])))
    assert loss.meters(plot, 0, 1e-6) == {("power stage", "vtop"): pytest.approx(4e-4)}


def test_unknown_instance_fails():
    with pytest.raises(wave.MeasureError):
        loss.group_of("xnew")
