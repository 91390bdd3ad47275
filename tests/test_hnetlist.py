"""SPICE netlist of a synthesised block"""

import copy
import json
from pathlib import Path

import pytest

from onelac.writers import clockless_netlist as hnetlist

CASES = Path(__file__).parent / "cases" / "hnetlist"


def design():
    return json.loads((CASES / "pair.json").read_text())


def pins():
    return hnetlist.cell_pins((CASES / "cells.spice").read_text())


def test_pins_follow_the_kit_order():
    assert pins() == {"sg13g2_inv_1": ["Y", "A"], "sg13g2_nand2_1": ["Y", "A", "B"]}


def test_known_netlist():
    text = hnetlist.write(design(), pins(), "pair", "vddd", "vssa")
    assert text.splitlines() == [
        ".subckt pair a b y vddd vssa",
        "x0 both_n a b vddd vssa sg13g2_nand2_1",
        "x1_out_inv y both_n vddd vssa sg13g2_inv_1",
        ".ends pair",
    ]


def test_unknown_cell_fails():
    broken = copy.deepcopy(design())
    broken["modules"]["pair"]["cells"]["\\out_inv"]["type"] = "$_NOT_"
    with pytest.raises(hnetlist.NetlistError, match="not a kit cell"):
        hnetlist.write(broken, pins(), "pair", "vddd", "vssa")


def test_missing_pin_fails():
    broken = copy.deepcopy(design())
    del broken["modules"]["pair"]["cells"]["$abc$1$auto$10"]["connections"]["B"]
    with pytest.raises(hnetlist.NetlistError, match="differ from the kit"):
        hnetlist.write(broken, pins(), "pair", "vddd", "vssa")


def test_constant_port_fails():
    broken = copy.deepcopy(design())
    broken["modules"]["pair"]["ports"]["y"]["bits"] = ["0"]
    with pytest.raises(hnetlist.NetlistError, match="tied to a constant"):
        hnetlist.write(broken, pins(), "pair", "vddd", "vssa")


def test_supplies_not_last_fail():
    with pytest.raises(hnetlist.NetlistError, match="supplies"):
        hnetlist.cell_pins(".subckt sg13g2_inv_1 VDD Y A VSS\n.ends\n")


def test_garbled_design_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"pair": ')
    out = tmp_path / "pair.spice"
    code = hnetlist.main([str(garbled), "--cells", str(CASES / "cells.spice"), "--top", "pair", "--out", str(out)])
    assert code == 1
    assert not out.exists()
