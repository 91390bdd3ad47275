"""Figures of the clockless variant's whole-circuit posts"""

import numpy as np
import pytest

from onelac.posts import clockless

T = np.linspace(0, 30e-6, 30001)
ARMED = 2e-6


def vectors(moves_at=25e-6, switch=None):
    """Every watched node flat, the input parked until moves_at, one node switching at switch."""
    found = {name: np.zeros_like(T) for name in clockless.CONTROL_INPUTS + clockless.CONTROL_OUTPUTS}
    found["src"] = np.where(T < moves_at, 0.29375, 0.3)
    found["i(vvddd)"] = np.full_like(T, -20e-9)
    if switch is not None:
        found["xdut.start"] = np.where(T > switch, 1.2, 0.0)
    return found


def figures(capsys):
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_quiet_counts_an_edge_in_the_window(tmp_path, capsys):
    clockless.quiet(T, vectors(switch=10e-6), 0.6, ARMED, 20e-6, "cells", tmp_path)
    found = figures(capsys)
    assert found["quiet_edges"] == "1"
    assert float(found["quiet_vddd_na"]) == pytest.approx(20, rel=1e-3)


def test_the_arming_handshake_is_left_out(tmp_path, capsys):
    clockless.quiet(T, vectors(switch=ARMED + 10e-9), 0.6, ARMED, 20e-6, "cells", tmp_path)
    assert figures(capsys)["quiet_edges"] == "0"


def test_a_net_of_the_control_counts_at_the_mixed_level(tmp_path, capsys):
    (tmp_path / "onelac_hctrl.vcd").write_text(
        "$timescale 1ps $end\n$var wire 1 ! rest $end\n$enddefinitions $end\n#0\n0!\n#12000000\n1!\n")
    clockless.quiet(T, vectors(), 0.6, ARMED, 20e-6, "mixed", tmp_path)
    assert figures(capsys)["quiet_edges"] == "1"


def test_a_missing_dump_fails_at_the_mixed_level(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        clockless.quiet(T, vectors(), 0.6, ARMED, 20e-6, "mixed", tmp_path)


def test_a_short_park_prints_no_quiet_figure(tmp_path, capsys):
    clockless.quiet(T, vectors(moves_at=5e-6), 0.6, ARMED, 20e-6, "cells", tmp_path)
    assert "quiet_edges" not in figures(capsys)
