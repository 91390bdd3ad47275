"""Inputs that the co-simulated control took late"""

import numpy as np
import pytest

from onelac.lib import cosim

T = np.linspace(0, 10e-9, 1001)


def step(at):
    return {"a": np.where(T > at, 1.2, 0.0)}


def test_an_edge_inside_several_steps_back_counts_once_with_the_longest_lag():
    windows = [(4.9e-9, 5.05e-9), (4.95e-9, 5.2e-9)]
    late = cosim.late_inputs(T, step(5e-9), ["a"], 0.6, windows)
    assert len(late) == 1
    assert late[0][2] == pytest.approx(0.2e-9, abs=0.02e-9)


def test_edges_before_the_start_are_left_out():
    windows = [(0.9e-9, 1.2e-9)]
    assert cosim.late_inputs(T, step(1e-9), ["a"], 0.6, windows, start=2e-9) == []
    assert len(cosim.late_inputs(T, step(1e-9), ["a"], 0.6, windows)) == 1
