"""Netlist writer tests on a two-cell design."""

import json
import pathlib
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).resolve().parents[2] / "scripts" / "yosys_to_spice.py"

LIBRARY = """\
* two cells
.subckt cell_inv Y A VDD VSS
XP Y A VDD VDD pmos_model
XN Y A VSS VSS nmos_model
.ends
.subckt cell_flop Q Q_N CLK D VDD VSS
XP1 Q D VDD VDD pmos_model
XN1 Q D VSS VSS nmos_model
XN2 Q_N CLK VSS VSS nmos_model
.ends
.subckt cell_spare Y A VDD VSS
XN Y A VSS VSS nmos_model
.ends
"""


def design(flop_d=4, extra_port=None, cell_type="cell_flop"):
    """Inverter into a flip-flop: A (bit 2) -> n (bit 4) -> Q[1:0] (bits 5, 6)."""
    ports = {
        "CLK": {"direction": "input", "bits": [3]},
        "A": {"direction": "input", "bits": [2]},
        "Q": {"direction": "output", "bits": [5, 6]},
    }
    if extra_port:
        ports[extra_port] = {"direction": "input", "bits": [9]}
    cells = {
        "$abc$1": {"hide_name": 1, "type": "cell_inv",
                   "connections": {"A": [2], "Y": [4]}},
        "flop": {"hide_name": 0, "type": cell_type,
                 "connections": {"CLK": [3], "D": [flop_d], "Q": [5]}},
        "$abc$2": {"hide_name": 1, "type": "cell_inv",
                   "connections": {"A": [5], "Y": [6]}},
    }
    netnames = {
        "CLK": {"hide_name": 0, "bits": [3]},
        "A": {"hide_name": 0, "bits": [2]},
        "Q": {"hide_name": 0, "bits": [5, 6]},
        "$abc$n": {"hide_name": 1, "bits": [4]},
    }
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": netnames}}}


def run(tmp_path, netlist, ports="A CLK Q0 Q1 VDDX GND"):
    source = tmp_path / "design.json"
    library = tmp_path / "cells.spice"
    output = tmp_path / "top.spice"
    source.write_text(json.dumps(netlist))
    library.write_text(LIBRARY)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(source), str(library), str(output),
         "--top", "top", "--ports", ports, "--power", "VDDX", "--ground", "GND"],
        capture_output=True, text=True)
    text = output.read_text() if output.exists() else ""
    return result, text


def test_ports_pins_and_cells(tmp_path):
    result, text = run(tmp_path, design())
    assert result.returncode == 0, result.stderr
    lines = text.splitlines()

    # Ports in the order asked for, not the order in the netlist
    assert ".subckt top A CLK Q0 Q1 VDDX GND" in lines

    # Pins in each cell's own order, with supplies and an open Q_N
    assert "XU1 n4 A VDDX GND cell_inv" in lines
    assert "Xflop Q0 unconnected_flop_Q_N CLK n4 VDDX GND cell_flop" in lines
    assert "XU2 Q1 Q0 VDDX GND cell_inv" in lines

    # Only the cells used are copied
    assert text.count(".subckt cell_inv") == 1
    assert text.count(".subckt cell_flop") == 1
    assert ".subckt cell_spare" not in text

    # Three cells, 2 + 3 + 2 transistors
    assert "top: 3 cells, 7 transistors" in result.stdout


def test_port_order_does_not_hide_missing_port(tmp_path):
    result, _ = run(tmp_path, design(), ports="A CLK Q0 VDDX GND")
    assert result.returncode != 0
    assert "differ" in result.stderr


def test_extra_port_in_netlist_fails(tmp_path):
    result, _ = run(tmp_path, design(extra_port="B"))
    assert result.returncode != 0


def test_constant_on_pin_fails(tmp_path):
    result, _ = run(tmp_path, design(flop_d="1"))
    assert result.returncode != 0
    assert "constant" in result.stderr


def test_unknown_cell_fails(tmp_path):
    result, _ = run(tmp_path, design(cell_type="cell_missing"))
    assert result.returncode != 0
    assert "cell_missing" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    source = tmp_path / "design.json"
    source.write_text("{ not json")
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(source), str(library), str(tmp_path / "out.spice"),
         "--top", "top", "--ports", "A"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
