"""The extracted standard-cell library: pin order, transistor count, node names"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import stdcell_netlist  # noqa: E402

KIT = """\
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
"""

DRAWN = """\
* NGSPICE file created from sg13g2_inv_1.ext - technology: ihp-sg13g2

.subckt sg13g2_inv_1 Y A VSS VDD
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p w=0.74u l=0.13u
X1 Y a_12_34# VDD VDD sg13_lv_pmos ad=0.3808p w=1.12u l=0.13u
C0 Y a_12_34# 0.07236f
C1 a_12_34# VSS 0.2f **FLOATING
.ends
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def run(tmp_path, kit, drawn):
    kit_path = write(tmp_path, "kit.spice", kit)
    (tmp_path / "x").mkdir()
    write(tmp_path / "x", "sg13g2_inv_1.spice", drawn)
    out = str(tmp_path / "out.spice")
    sys.argv = ["stdcell_netlist", kit_path, str(tmp_path / "x"), out, "sg13g2_inv_1"]
    stdcell_netlist.main()
    return open(out).read()


def test_kit_pin_order_and_plain_nodes(tmp_path):
    text = run(tmp_path, KIT, DRAWN)
    assert ".subckt sg13g2_inv_1 Y A VDD VSS" in text
    assert "X1 Y n_12_34 VDD VDD sg13_lv_pmos" in text
    assert "C0 VSS n_12_34 0.2f" in text
    assert "C1 Y n_12_34 0.07236f" in text
    assert "#" not in text and "FLOATING" not in text


def test_capacitor_order_does_not_follow_the_extraction(tmp_path):
    # the same capacitors in another order, with their nodes swapped, give the same file
    swapped = DRAWN.replace("C0 Y a_12_34# 0.07236f\nC1 a_12_34# VSS 0.2f **FLOATING",
                            "C0 VSS a_12_34# 0.2f\nC1 a_12_34# Y 0.07236f")
    assert swapped != DRAWN
    for name in "abc":
        (tmp_path / name).mkdir()
    first = run(tmp_path / "a", KIT, DRAWN)
    second = run(tmp_path / "b", KIT, swapped)
    assert first == second
    # a different value is not taken for the same capacitor
    changed = run(tmp_path / "c", KIT, DRAWN.replace("0.2f", "0.4f"))
    assert changed != first


def test_missing_pin_fails(tmp_path):
    with pytest.raises(SystemExit):
        run(tmp_path, KIT, DRAWN.replace(" VSS VDD\n", " VSS VDD2\n", 1))


def test_transistor_count_mismatch_fails(tmp_path):
    with pytest.raises(SystemExit):
        run(tmp_path, KIT, DRAWN.replace("X1 Y a_12_34# VDD VDD sg13_lv_pmos ad=0.3808p w=1.12u l=0.13u\n", ""))


def test_missing_extraction_fails(tmp_path):
    kit_path = write(tmp_path, "kit.spice", KIT)
    (tmp_path / "x").mkdir()
    sys.argv = ["stdcell_netlist", kit_path, str(tmp_path / "x"), str(tmp_path / "o"), "sg13g2_inv_1"]
    with pytest.raises(SystemExit):
        stdcell_netlist.main()
