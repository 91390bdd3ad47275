"""The control's value-change dump"""

from pathlib import Path

import pytest

from onelac.lib import vcd

CASES = Path(__file__).parent / "cases"


def test_changes_leave_out_each_net_first_value():
    changes = vcd.read(CASES / "dump.vcd")
    assert changes["armed"] == [pytest.approx(1e-9)]
    assert changes["start"] == [pytest.approx(2e-6), pytest.approx(2.003e-6)]
    assert changes["level"] == [pytest.approx(2e-6)]


def test_dump_without_definitions_fails(tmp_path):
    path = tmp_path / "cut.vcd"
    path.write_text("$timescale 1ps $end\n$var wire 1 ! armed $end\n")
    with pytest.raises(vcd.VcdError, match="enddefinitions"):
        vcd.read(path)


def test_unknown_code_fails(tmp_path):
    path = tmp_path / "bad.vcd"
    path.write_text((CASES / "dump.vcd").read_text() + "#3000000\n1%\n")
    with pytest.raises(vcd.VcdError, match="no declared net"):
        vcd.read(path)


def test_missing_dump_fails(tmp_path):
    with pytest.raises(vcd.VcdError, match="cannot read"):
        vcd.read(tmp_path / "none.vcd")
