"""Scrambled start states of the logic"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import scramble_ic  # noqa: E402

NETLIST = """\
.subckt ctrl CLK VCTL VSS
XU1 n21 n20 VCTL VSS sg13g2_inv_1
XU57 n28 clk n74 reset_n VCTL VSS sg13g2_dfrbpq_1
Xgate g clk en VCTL VSS sg13g2_lgcp_1
.ends ctrl
"""


def test_finds_only_stateful_cells():
    found = scramble_ic.instances(NETLIST.splitlines())
    assert found == [("xu57", "sg13g2_dfrbpq_1"), ("xgate", "sg13g2_lgcp_1")]


def test_pairs_are_complementary_and_repeatable():
    found = scramble_ic.instances(NETLIST.splitlines())
    first = scramble_ic.ic_lines(found, 0.95, 7, "xdut.xctrl")
    assert first == scramble_ic.ic_lines(found, 0.95, 7, "xdut.xctrl")
    values = dict(item.split("=") for item in first[0].split()[1:])
    assert float(values["v(xdut.xctrl.xu57.n_1840_334)"]) + float(values["v(xdut.xctrl.xu57.n_1583_191)"]) == \
        pytest.approx(0.95)
    assert float(values["v(xdut.xctrl.xu57.n_324_432)"]) + float(values["v(xdut.xctrl.xu57.n_298_337)"]) == \
        pytest.approx(0.95)


def test_seeds_differ():
    found = [(f"xu{k}", "sg13g2_dfrbpq_1") for k in range(20)]
    assert scramble_ic.ic_lines(found, 1.0, 1, "x") != scramble_ic.ic_lines(found, 1.0, 2, "x")


def test_netlist_without_state_fails(tmp_path):
    path = tmp_path / "ctrl.spice"
    path.write_text(".subckt ctrl A Y VCTL VSS\nXU1 Y A VCTL VSS sg13g2_inv_1\n.ends\n")
    assert scramble_ic.main([str(path)]) == 1


def test_storage_nodes_exist_in_the_built_cells():
    """Every storage node named must be a node of its extracted cell (make all builds them)."""
    library = os.path.join(os.path.dirname(__file__), "..", "build", "ctrl_cells.spice")
    with open(library) as handle:
        text = handle.read()
    for cell, pairs in scramble_ic.STORAGE.items():
        body = text.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]
        nodes = {word for line in body.splitlines()[1:] for word in line.split()[1:5]}
        for pair in pairs:
            for node in pair:
                assert node in nodes, f"{cell}: {node}"

