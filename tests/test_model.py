"""Event model"""

import json
import math

import numpy as np
import pytest

from onelac.lib import model

from onelac.posts import clocked_model as modelbench

START = 10.5e-6


def tone(low, high, frequency, start=START):
    """A sine that starts at its lower peak, with peaks mid-step below T(low) and above T(high)."""
    bottom, top = model.T0 + (low - 0.5) * model.LSB, model.T0 + (high + 0.5) * model.LSB
    middle, amplitude = (top + bottom) / 2, (top - bottom) / 2

    def source(time):
        return middle - amplitude * np.cos(2 * np.pi * frequency * np.clip(time - start, 0, None))
    return source


def park(level):
    return lambda time: np.full(np.shape(time), model.T0 + (level + 0.5) * model.LSB)


def events_per_period(params, low, high, frequency=10e3, periods=2):
    # count from the first upper peak over whole periods
    first = START + 0.5 / frequency
    run = model.simulate(tone(low, high, frequency), params, first + periods / frequency + 2e-6)
    counted = [event for event in run.events if first <= event.time < first + periods / frequency]
    return len(counted) / periods


def check_known_answer(params, pairs=((0, 31), (3, 10), (12, 13), (20, 31))):
    for low, high in pairs:
        assert events_per_period(params, low, high) == 2 * (high - low), (low, high)


def test_known_answer():
    check_known_answer(model.Parameters.ideal())


def test_known_answer_catches_a_halved_lsb():
    params = model.Parameters.ideal()
    params.taps = [model.T0 + j * model.LSB / 2 for j in range(model.TAPS)]
    with pytest.raises(AssertionError):
        check_known_answer(params)


def crossing_time(source, level, after):
    time = np.arange(after, after + 200e-6, 1e-10)
    above = source(time) > model.T0 + level * model.LSB
    return time[np.flatnonzero(above)[0]]


def expected_edges(source, params, events):
    """Each up event lands two edges after the first edge that sees the comparator's output."""
    found, after = [], START
    for event in events:
        crossed = crossing_time(source, event.level, after)
        seen = math.floor((crossed + float(params.delay("up", 0)) - model.FIRST_EDGE) / model.PERIOD) + 1
        found.append(model.FIRST_EDGE + (seen + 2) * model.PERIOD)
        after = crossed
    return found


@pytest.mark.parametrize("delay", [150e-9, 300e-9])
def test_event_time_follows_the_delay(delay):
    source = tone(5, 12, 2e3)
    params = model.Parameters.ideal(delay=delay)
    # a recovery longer than the blanking steps twice
    params.recovery_up = params.recovery_dn = 150e-9
    rising = [event for event in model.simulate(source, params, START + 240e-6).events if event.up]
    assert len(rising) == 8
    assert [event.time for event in rising] == pytest.approx(expected_edges(source, params, rising), abs=1e-12)


def test_expected_edges_catch_a_doubled_delay():
    source = tone(5, 12, 2e3)
    rising = [event for event in model.simulate(source, model.Parameters.ideal(150e-9), START + 240e-6).events
              if event.up]
    doubled = expected_edges(source, model.Parameters.ideal(300e-9), rising)
    assert [event.time for event in rising] != pytest.approx(doubled, abs=1e-12)


def test_stamps_count_from_the_reset_release():
    run = model.simulate(tone(14, 17, 10e3), model.Parameters.ideal(), START + 60e-6)
    # reset released before edge 2, two edges to pass the synchroniser
    for event in run.events:
        assert event.stamp == round((event.time - model.FIRST_EDGE) / model.PERIOD) - 4


def test_wake_loads_the_parked_level_and_arms():
    run = model.simulate(park(20), model.Parameters.ideal(), 9e-6)
    armed = [cycle for cycle in run.cycles if cycle.armed]
    assert armed and armed[0].sel_hi == 20
    assert armed[0].edge == pytest.approx(0.5e-6 + 6.0e-6, abs=0.2e-6)
    assert not run.events


def test_power_down_holds_the_comparators_low():
    run = model.simulate(park(20), model.Parameters.ideal(), 4e-6, pd=((0.0, 1),))
    assert all(cycle.pd_ana and not cycle.armed for cycle in run.cycles)
    assert run.comparators == [(0.0, 0, 0)]


def test_clamps_hold_both_ends():
    run = model.simulate(tone(-3, 34, 10e3), model.Parameters.ideal(), START + 100e-6)
    levels = [event.level for event in run.events]
    assert max(levels) == model.TOP and min(levels) == 0
    assert all(abs(b.level - a.level) == 1 for a, b in zip(run.events, run.events[1:]) if a.up == b.up)


def test_supply_coupling_moves_the_threshold():
    params = model.Parameters.ideal()
    params.coupling_up = 0.1
    upper = model.Comparator("up", params)
    assert upper.threshold(16, params.vdda + 0.05) - upper.threshold(16, params.vdda) == pytest.approx(5e-3)


def shifted(events, by):
    return [event._replace(stamp=event.stamp + shift) for event, shift in zip(events, by)]


def test_compare_counts_and_stamps():
    run = model.simulate(tone(14, 17, 10e3), model.Parameters.ideal(), START + 60e-6)
    events = run.events
    assert modelbench.compare(events, events) == (0, 0, 0)
    assert modelbench.compare(events, shifted(events, [1] * len(events)))[1] == 1
    assert modelbench.compare(events, events[:-1]) == (1, 0, 1)


def test_compare_picks_the_worst_in_both_orders():
    run = model.simulate(tone(14, 17, 10e3), model.Parameters.ideal(), START + 60e-6)
    events = run.events
    offsets = [0] * len(events)
    offsets[1], offsets[3] = 1, -3
    moved = shifted(events, offsets)
    assert modelbench.compare(events, moved)[1] == 3
    assert modelbench.compare(moved, events)[1] == 3
    offsets[1], offsets[3] = -3, 1
    assert modelbench.compare(events, shifted(events, offsets))[1] == 3


def test_compare_rejects_lists_with_nothing_in_common():
    up = [model.Event(10, True, 5, False, 1e-6)]
    down = [model.Event(10, False, 5, False, 1e-6)]
    with pytest.raises(ValueError):
        modelbench.compare(up, down)


def test_spline_reproduces_a_line_and_a_slow_sine():
    x = np.linspace(0, 1, 12)
    at = np.linspace(0, 1, 101)
    assert model.natural_spline(x, 3 * x - 1, at) == pytest.approx(3 * at - 1)
    x = np.linspace(0, 1, 200)
    at = np.linspace(0.1, 0.9, 333)
    assert model.natural_spline(x, np.sin(2 * np.pi * x), at) == pytest.approx(np.sin(2 * np.pi * at), abs=1e-5)
    with pytest.raises(ValueError):
        model.natural_spline([0, 1, 1], [0, 1, 2], at)


def test_sinad_of_known_signals():
    rate, frequency = 1e6, 1e3
    time = np.arange(4000) / rate
    sine = 0.2 * np.sin(2 * np.pi * frequency * time + 0.3) + 0.29
    assert model.sinad_db(sine + 0.002 * np.sin(2 * np.pi * 3 * frequency * time), frequency, rate) == pytest.approx(40, abs=0.01)
    noise = np.random.default_rng(5).normal(0, 0.2 / math.sqrt(2) / 100, len(time))
    assert model.sinad_db(sine + noise, frequency, rate) == pytest.approx(40, abs=0.3)


def test_sndr_of_the_ideal_model():
    db = modelbench.sndr(model.Parameters.ideal())
    assert 40 < db < 90


def test_parameters_round_trip(tmp_path):
    params = model.Parameters.ideal()
    params.save(tmp_path / "good.json")
    assert model.Parameters.load(tmp_path / "good.json") == params


def garble(tmp_path, change):
    data = json.loads(json.dumps(model.Parameters.ideal().__dict__))
    change(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda data: data.pop("delay_up"),
    lambda data: data.update(extra=1),
    lambda data: data.update(taps=data["taps"][:-1]),
    lambda data: data["offset_up"].__setitem__(3, "x"),
    lambda data: data.update(recovery_dn=float("nan")),
    lambda data: data.update(delay_dn=[150e-9, -1e-9]),
    lambda data: data.update(slopes=[1e6, 1e3]),
    lambda data: data.update(vdda=12),
])
def test_garbled_parameters_are_rejected(tmp_path, change):
    with pytest.raises(model.ParameterError):
        model.Parameters.load(garble(tmp_path, change))


def test_missing_or_truncated_parameters_are_rejected(tmp_path):
    with pytest.raises(model.ParameterError):
        model.Parameters.load(tmp_path / "none.json")
    model.Parameters.ideal().save(tmp_path / "cut.json")
    text = (tmp_path / "cut.json").read_text()
    (tmp_path / "cut.json").write_text(text[:len(text) // 2])
    with pytest.raises(model.ParameterError):
        model.Parameters.load(tmp_path / "cut.json")
