"""The comp_cal bench's d_cosim instance against the Verilog wrapper it loads.

d_cosim joins the instance's input and output lists to the module's ports by
order alone, so a reordered list would feed DEC into EN or read T0 as CAL without
any message from ngspice.
"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def module_ports(text):
    """Input and output port names of the one module in text, in order."""
    header = re.search(r"\bmodule\s+\w+\s*\((.*?)\);", text, re.S)
    if header is None:
        raise ValueError("no module header")
    inputs, outputs = [], []
    for direction, name in re.findall(r"\b(input|output)\s+(?:wire\s+|logic\s+)?(\w+)", header.group(1)):
        (inputs if direction == "input" else outputs).append(name)
    if not inputs or not outputs:
        raise ValueError("module has no inputs or no outputs")
    return inputs, outputs


def instance_ports(deck, name):
    """Digital input and output node lists of the d_cosim instance NAME, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", deck)
    for line in joined.splitlines():
        if line.split()[:1] == [name]:
            lists = re.findall(r"\[([^\]]*)\]", line)
            if len(lists) != 2:
                raise ValueError(f"{name}: expected an input and an output list")
            return lists[0].split(), lists[1].split()
    raise ValueError(f"no instance {name}")


def check_order(inputs, outputs, nodes_in, nodes_out):
    """Each node must be its port's name in lower case with the suffix _d."""
    want_in = [p.lower() + "_d" for p in inputs]
    want_out = [p.lower() + "_d" for p in outputs]
    if nodes_in != want_in or nodes_out != want_out:
        raise ValueError(f"instance {nodes_in} {nodes_out} against ports {want_in} {want_out}")


def test_comp_cal_instance_matches_wrapper():
    inputs, outputs = module_ports((ROOT / "benches/ctrl_cosim.v").read_text())
    nodes_in, nodes_out = instance_ports((ROOT / "benches/comp_cal.sp").read_text(), "ALOGIC")
    assert inputs == ["CLK", "EN", "PG", "DEC", "MODE13"]
    assert outputs == ["CAL", "T0", "T1", "T2", "T3", "T4", "T5", "READY"]
    check_order(inputs, outputs, nodes_in, nodes_out)


def test_swapped_nodes_fail():
    with pytest.raises(ValueError):
        check_order(["A", "B"], ["Y"], ["b_d", "a_d"], ["y_d"])
    with pytest.raises(ValueError):
        check_order(["A"], ["Y", "Z"], ["a_d"], ["z_d", "y_d"])


def test_continuation_line_is_read():
    deck = "ALOGIC [a_d b_d]\n+ [y_d] logic\n"
    assert instance_ports(deck, "ALOGIC") == (["a_d", "b_d"], ["y_d"])


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        instance_ports("XCTRL a b ctrl\n", "ALOGIC")
    with pytest.raises(ValueError):
        instance_ports("ALOGIC [a_d b_d] logic\n", "ALOGIC")
    with pytest.raises(ValueError):
        module_ports("wire x;\n")
    with pytest.raises(ValueError):
        module_ports("module m (input A);\nendmodule\n")
