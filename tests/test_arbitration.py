"""Liberty constraints, flip-flop margins and outcomes of the arbitration testbench"""

import numpy as np
import pytest

from onelac.posts import clockless_arbitration as arbitration

KIT_CELLS = arbitration.STDCELL / "spice" / "sg13g2_stdcell.spice"
SUPPLY = 1.2
EDGE = 50e-12

LIBRARY = """
library (small) {
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5");
    index_2 ("0.02, 0.5");
  }
  lu_table_template (SWAPPED_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.5");
    index_2 ("0.02, 0.5");
  }
  cell (flop) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ( "-0.05, 0.01", "-0.2, -0.1" );
        }
        fall_constraint (SWAPPED_2x2) {
          values ( "0.0, 0.3", "0.1, 0.4" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ( "0.1, 0.05", \\
                   "0.3, 0.2" );
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ( "0.12, 0.02", "0.3, 0.15" );
        }
      }
    }
  }
  cell (latch) {
    pin (D) {
      direction : "input";
    }
  }
}
"""


def library(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(LIBRARY)
    return path


def edge_wave(t, changes, start=0.0):
    """A logic wave with straight edges of EDGE, each change given as (time of 50 %, new level)."""
    xs, ys, level = [t[0]], [start], start
    for at, value in changes:
        xs += [at - EDGE / 2, at + EDGE / 2]
        ys += [level, value * SUPPLY]
        level = value * SUPPLY
    return np.interp(t, xs + [t[-1]], ys + [level])


def test_constraints_read_at_the_grid_and_between(tmp_path):
    print("reading a two-by-two Liberty")
    found = arbitration.constraints(library(tmp_path), "flop")
    assert found["setup", True].at(0.02e-9, 0.02e-9) == pytest.approx(0.1e-9)
    assert found["setup", True].at(0.5e-9, 0.5e-9) == pytest.approx(0.2e-9)
    assert found["setup", False].at(0.26e-9, 0.02e-9) == pytest.approx(0.21e-9)
    assert found["hold", True].at(0.02e-9, 0.5e-9) == pytest.approx(0.01e-9)


def test_swapped_template_is_transposed(tmp_path):
    found = arbitration.constraints(library(tmp_path), "flop")
    # variable_1 is the clock here, so the second row belongs to a slow clock
    assert found["hold", False].at(0.02e-9, 0.5e-9) == pytest.approx(0.1e-9)
    assert found["hold", False].at(0.5e-9, 0.02e-9) == pytest.approx(0.3e-9)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(ValueError, match="lacks setup rise"):
        arbitration.constraints(library(tmp_path), "latch")
    with pytest.raises(ValueError, match="no cell"):
        arbitration.constraints(library(tmp_path), "absent")


def test_nearest_supply_is_chosen(tmp_path, monkeypatch):
    (tmp_path / "lib").mkdir()
    for name in ("slow_1p08V_125C", "slow_1p35V_125C", "fast_1p32V_m40C"):
        (tmp_path / "lib" / f"sg13g2_stdcell_{name}.lib").write_text("")
    monkeypatch.setattr(arbitration, "STDCELL", tmp_path)
    assert arbitration.liberty_path("ss", 1.08).name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert arbitration.liberty_path("ss", 1.3).name == "sg13g2_stdcell_slow_1p35V_125C.lib"
    assert arbitration.liberty_path("ff", 1.32).name == "sg13g2_stdcell_fast_1p32V_m40C.lib"
    with pytest.raises(ValueError, match="no typ Liberty"):
        arbitration.liberty_path("tt", 1.2)
    with pytest.raises(ValueError, match="process sf"):
        arbitration.liberty_path("sf", 1.2)


@pytest.mark.skipif(not KIT_CELLS.exists(), reason="the kit is not installed")
def test_kit_flop_has_every_table():
    print("reading the kit's typical Liberty")
    found = arbitration.constraints(arbitration.liberty_path("tt", 1.2), "sg13g2_dfrbpq_1")
    for table in found.values():
        assert abs(table.at(50e-12, 50e-12)) < 1e-9


@pytest.mark.skipif(not KIT_CELLS.exists(), reason="the kit is not installed")
def test_grant_flops_are_found(tmp_path):
    netlist = tmp_path / "register.spice"
    netlist.write_text(".subckt register a grant_offer q vddd vssa\n"
                       "x0 q grant_offer d rst_n vddd vssa sg13g2_dfrbpq_1\n"
                       "x1 d a vddd vssa sg13g2_inv_1\n"
                       "x2 p other d rst_n vddd vssa sg13g2_dfrbpq_1\n"
                       ".ends register\n")
    assert arbitration.grant_flops(netlist, KIT_CELLS) == [("x0", "sg13g2_dfrbpq_1", "grant_offer", "d")]


def test_margins_against_flat_tables():
    flat = arbitration.Table(np.array([0.0, 1e-9]), np.array([0.0, 1e-9]), np.full((2, 2), 0.1e-9))
    tables = {"flop": {"setup": {True: flat, False: flat}, "hold": {True: flat, False: flat}}}
    t = np.linspace(0, 20e-9, 20001)
    vectors = {"clk": edge_wave(t, [(10e-9, 1), (15e-9, 0)]),
               "d": edge_wave(t, [(9.5e-9, 1), (10.3e-9, 0)])}
    margins = arbitration.check_flops(t, vectors, SUPPLY, [("x0", "flop", "clk", "d")], tables, 1e-9)
    found = {kind: margin for kind, *_, margin in margins}
    assert found["setup"] == pytest.approx(0.4e-9, abs=2e-12)
    assert found["hold"] == pytest.approx(0.2e-9, abs=2e-12)



def test_clock_edge_inside_a_reset_is_left_out():
    flat = arbitration.Table(np.array([0.0, 1e-9]), np.array([0.0, 1e-9]), np.full((2, 2), 0.1e-9))
    tables = {"flop": {"setup": {True: flat, False: flat}, "hold": {True: flat, False: flat}}}
    t = np.linspace(0, 20e-9, 20001)
    # the data moves 50 ps before the clock, a setup violation were the flop not held in reset
    vectors = {"clk": edge_wave(t, [(10e-9, 1), (15e-9, 0)]),
               "d": edge_wave(t, [(9.95e-9, 1)])}
    flops = [("x0", "flop", "clk", "d")]
    assert arbitration.check_flops(t, vectors, SUPPLY, flops, tables, 1e-9)[0][4] < 0
    assert arbitration.check_flops(t, vectors, SUPPLY, flops, tables, 1e-9, [(9.5e-9, 10.5e-9)]) == []


def test_deliveries_read_each_request():
    t = np.linspace(0, 20e-9, 20001)
    vectors = {"ev_req": edge_wave(t, [(2e-9, 1), (3e-9, 0), (8e-9, 1), (9e-9, 0)]),
               "ev_ack": edge_wave(t, [(3e-9, 1), (4e-9, 0), (9e-9, 1), (10e-9, 0)]),
               "ev_up": edge_wave(t, [(1e-9, 1), (6e-9, 0)]),
               "ev_lost": edge_wave(t, [(7e-9, 1)])}
    for bit in range(5):
        vectors[f"ev_level{bit}"] = edge_wave(t, [(1e-9, bit == 4), (6e-9, bit != 4)])
    found = arbitration.deliveries(t, vectors, SUPPLY, 0.0, 20e-9)
    assert found == [(16, True, False), (15, False, True)]
    assert arbitration.judge(0, found, {"loaded": [(16, True, False), (15, False, False)]}) is None


def test_bits_changing_under_the_request_are_not_an_event():
    t = np.linspace(0, 10e-9, 10001)
    vectors = {"ev_req": edge_wave(t, [(2e-9, 1), (5e-9, 0)]),
               "ev_ack": edge_wave(t, [(4e-9, 1)]),
               "ev_up": edge_wave(t, [(3e-9, 1)]),
               "ev_lost": edge_wave(t, [])}
    for bit in range(5):
        vectors[f"ev_level{bit}"] = edge_wave(t, [])
    assert arbitration.deliveries(t, vectors, SUPPLY, 0.0, 10e-9) == [None]
