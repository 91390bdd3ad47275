"""Event decoding, ideal crossings, alignment and bench figures"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from onelac.lib import events as ev
from onelac.lib import stimulus
from onelac.lib import thresholds
from onelac.lib.events import Crossing, Event, threshold
from test_raw import write_raw

ROOT = Path(__file__).resolve().parents[1]
CLOCK = 125e-9
EDGE = 1e-9
FREQUENCY = 10e3
OMEGA = 2 * math.pi * FREQUENCY
FULL_LOW, FULL_HIGH = threshold(-0.5), threshold(31.5)


def trough_sine(low, high, start=0.0):
    centre, amplitude = (high + low) / 2, (high - low) / 2
    return lambda t: np.where(t < start, low, centre - amplitude * np.cos(OMEGA * (t - start)))


def grid(stop, step=10e-9, extra=()):
    return np.union1d(np.arange(0, stop + step / 2, step), np.asarray(extra, dtype=float))


def macro(t, src, t_start, k0, shift=0.0, t0=ev.T0):
    """Events of a tracking macro whose thresholds sit `shift` off, reported 2 to 3 clocks late."""
    crossings = ev.ideal_crossings(t, src, t_start, k0, t0=t0 + shift)
    times = [(math.floor(c.time / CLOCK) + 3) * CLOCK for c in crossings]
    return [Event(time, c.level, c.up, int(time / CLOCK) % 65536, False)
            for time, c in zip(times, crossings)]


def pwl(t, changes, high, edge=EDGE):
    xs, ys, level = [t[0]], [0.0], 0.0
    for time, value in changes:
        if high * value != level:
            xs += [time, time + edge]
            ys += [level, high * value]
            level = high * value
    return np.interp(t, xs + [t[-1]], ys + [level])


def breakpoints(events):
    return [event.time + offset for event in events
            for offset in (0, EDGE / 2, EDGE, 1.5 * EDGE, CLOCK, CLOCK + EDGE)]


def logic_nodes(t, events, vddd, armed=None, loaded=0, hold=None):
    nodes = {"ev_valid": pwl(t, [(change, on) for e in events
                                 for change, on in ((e.time, 1), (e.time + CLOCK, 0))], vddd)}
    fields = {"ev_up": [int(e.up) for e in events], "ev_wrap": [int(e.wrap) for e in events]}
    fields.update({f"ev_level{b}": [e.level >> b & 1 for e in events] for b in range(5)})
    fields.update({f"ev_time{b}": [e.stamp >> b & 1 for e in events] for b in range(16)})
    for name, values in fields.items():
        changes = [(e.time + EDGE / 2, value) for e, value in zip(events, values)]
        if hold is not None:
            changes = sorted(changes + [(e.time + hold, 1 - value) for e, value in zip(events, values)])
        nodes[name] = pwl(t, changes, vddd)
    if armed is not None:
        nodes["armed"] = pwl(t, [(armed, 1)], vddd)
        steps = [(armed - 3 * CLOCK, loaded)] + [(e.time + EDGE / 2, e.level) for e in events if not e.wrap]
        for b in range(5):
            nodes[f"sel_hi{b}"] = pwl(t, [(time, level >> b & 1) for time, level in steps], vddd)
    return nodes


def post(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "onelac.posts.clocked", *map(str, args)], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=120)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            assert "=" not in line, line
    return run, figures


# Thresholds and states

def test_thresholds():
    assert threshold(0) == pytest.approx(0.1)
    assert threshold(1) == pytest.approx(0.1125)
    assert threshold(31) == pytest.approx(0.4875)
    assert threshold(32) == pytest.approx(0.5)
    assert threshold(3, t0=0.2, lsb=0.01) == pytest.approx(0.23)


@pytest.mark.parametrize("v, k, legal", [
    (0.05, 0, True), (0.1124, 0, True), (0.1126, 0, False),
    (0.6, 31, True), (0.4751, 31, True), (0.4749, 31, False),
    (0.2126, 10, True), (0.2124, 10, False), (0.2374, 10, True), (0.2376, 10, False),
])
def test_legal_state(v, k, legal):
    assert ev.legal_state(v, k) is legal


def test_worst_keeps_sign_in_either_order():
    assert ev.worst([0.3, -0.5]) == ev.worst([-0.5, 0.3]) == -0.5
    assert ev.worst([0.5, -0.3]) == ev.worst([-0.3, 0.5]) == 0.5
    assert ev.worst([0.2, -0.2]) == ev.worst([-0.2, 0.2]) == 0.2


# Ideal crossing list

@pytest.mark.parametrize("kmin, kmax", [(0, 31), (5, 12), (14, 15)])
def test_crossings_per_period(kmin, kmax):
    t = grid(3 / FREQUENCY)
    src = trough_sine(threshold(kmin - 0.5), threshold(kmax + 0.5))(t)
    crossings = ev.ideal_crossings(t, src, 0.0, kmin)
    assert len(crossings) == 3 * 2 * (kmax - kmin)

    # check one period's order
    period = [(c.level, c.up) for c in crossings[:2 * (kmax - kmin)]]
    assert period == ([(j, True) for j in range(kmin + 1, kmax + 1)]
                      + [(j, False) for j in range(kmax - 1, kmin - 1, -1)])


def test_full_scale_crossing_times():
    t = grid(1 / FREQUENCY)
    centre, amplitude = (FULL_HIGH + FULL_LOW) / 2, (FULL_HIGH - FULL_LOW) / 2
    crossings = ev.ideal_crossings(t, trough_sine(FULL_LOW, FULL_HIGH)(t), 0.0, 0)
    assert len(crossings) == 62
    for c in crossings:
        phase = math.acos((centre - threshold(c.level)) / amplitude)
        exact = (phase if c.up else 2 * math.pi - phase) / OMEGA
        assert c.time == pytest.approx(exact, abs=1e-9)


def test_clamps():
    t = grid(100e-6)
    src = 0.55 - 0.5 * np.abs(t - 50e-6) / 50e-6
    crossings = ev.ideal_crossings(t, src, 0.0, 0)
    assert [(c.level, c.up) for c in crossings] == ([(j, True) for j in range(1, 32)]
                                                    + [(j, False) for j in range(30, -1, -1)])


def test_window_on_ramp():
    slope = 3.125e3
    t = grid(20e-6)
    src = threshold(2.3) + slope * t
    first, second = ev.ideal_crossings(t, src, 0.0, 2)[:2]
    half, late = 0.00625 / slope, 620e-9 + CLOCK

    # open and close half an LSB either side
    assert (first.level, first.up) == (3, True)
    assert first.time == pytest.approx(0.7 * 4e-6, abs=1e-12)
    assert first.opens == pytest.approx(first.time - half, abs=1e-12)
    assert first.closes == pytest.approx(first.time + half + late, abs=1e-12)
    assert second.opens == pytest.approx(second.time - half, abs=1e-12)

    # clip the opening at the start
    shifted = ev.ideal_crossings(t, src + 0.5 * ev.LSB, 1e-6, 2)[0]
    assert shifted.opens == 1e-6


def test_window_closes_at_turn():
    slope = 3.125e3
    t = grid(20e-6)
    peak = 3.6e-6
    src = threshold(2.3) + slope * np.where(t < peak, t, 2 * peak - t)
    up, down = ev.ideal_crossings(t, src, 0.0, 2)[:2]
    assert (up.level, up.up, down.level, down.up) == (3, True, 2, False)
    assert up.closes == pytest.approx(peak + 620e-9 + CLOCK, abs=1e-12)

    # open the falling crossing on its own band
    v_peak = threshold(2.3) + slope * peak
    assert down.opens == pytest.approx(peak + (v_peak - threshold(2.5)) / slope, abs=1e-12)
    assert down.closes == pytest.approx(down.time + 2e-6 + 620e-9 + CLOCK, abs=1e-12)


# Alignment

@pytest.fixture(scope="module")
def full_period():
    t = grid(1 / FREQUENCY, 5e-9)
    src = trough_sine(FULL_LOW, FULL_HIGH)(t)
    return t, src, ev.ideal_crossings(t, src, 0.0, 0)


@pytest.mark.parametrize("shift", [-5e-3, 0.0, 5e-3])
def test_top_level_with_threshold_shift(full_period, shift):
    t, src, ideal = full_period
    events = macro(t, src, 0.0, 0, shift)
    assert len(events) == 62
    result = ev.align(ideal, events)
    assert (len(result.missed), len(result.extra), len(result.pairs)) == (0, 0, 62)

    # check that the peaks move events by far more than a fixed window allows
    errors = [e.time - c.time for c, e in result.pairs]
    if shift:
        assert max(abs(error) for error in errors) > 0.9e-6
    assert result.worst_error == ev.worst(errors)


def test_one_missed_and_one_doubled(full_period):
    t, src, ideal = full_period
    events = macro(t, src, 0.0, 0)
    dropped = events[:20] + events[21:]
    result = ev.align(ideal, dropped)
    assert (len(result.missed), len(result.extra)) == (1, 0)
    assert result.missed[0] == ideal[20]

    doubled = events[:21] + [events[20]._replace(time=events[20].time + 4 * CLOCK)] + events[21:]
    result = ev.align(ideal, doubled)
    assert (len(result.missed), len(result.extra)) == (0, 1)


def test_swapped_pair(full_period):
    t, src, ideal = full_period
    events = macro(t, src, 0.0, 0)
    events[10], events[11] = events[11], events[10]
    result = ev.align(ideal, events)
    assert (len(result.missed), len(result.extra)) == (1, 1)


def test_wrong_direction(full_period):
    t, src, ideal = full_period
    events = macro(t, src, 0.0, 0)
    events[40] = events[40]._replace(up=not events[40].up)
    result = ev.align(ideal, events)
    assert (len(result.missed), len(result.extra)) == (1, 1)


@pytest.mark.parametrize("where, offset, counts", [
    ("closes", -1e-9, (0, 0)), ("closes", 1e-9, (1, 1)),
    ("opens", 1e-9, (0, 0)), ("opens", -1e-9, (1, 1)),
])
def test_window_edges(full_period, where, offset, counts):
    t, src, ideal = full_period
    events = macro(t, src, 0.0, 0)
    events[30] = events[30]._replace(time=getattr(ideal[30], where) + offset)
    result = ev.align(ideal, events)
    assert (len(result.missed), len(result.extra)) == counts


@pytest.mark.parametrize("errors, expected", [
    ((0.3e-6, -0.5e-6), -0.5e-6), ((-0.5e-6, 0.3e-6), -0.5e-6),
    ((0.5e-6, -0.3e-6), 0.5e-6), ((-0.3e-6, 0.5e-6), 0.5e-6),
])
def test_worst_time_error(errors, expected):
    ideal = [Crossing(10e-6 * (n + 1), n + 1, True, 0.0, 1.0) for n in range(2)]
    events = [Event(c.time + error, c.level, True, 0, False) for c, error in zip(ideal, errors)]
    assert ev.align(ideal, events).worst_error == pytest.approx(expected, abs=1e-15)


def test_empty_lists():
    crossing = Crossing(1e-6, 3, True, 0.0, 2e-6)
    assert ev.align([], []) == ev.Alignment([], [], [], None)
    assert ev.align([crossing], []).missed == [crossing]
    event = Event(1e-6, 3, True, 0, False)
    assert ev.align([], [event]).extra == [event]


# Decoding

@pytest.mark.parametrize("vddd", [1.08, 1.32])
def test_decode(vddd):
    sent = [Event(1.0e-6, 5, True, 8, False), Event(2.5e-6, 4, False, 0xFFFF, False),
            Event(3.0e-6, 0, False, 0, True), Event(4.0e-6, 31, True, 0x8001, False),
            Event(4.5e-6, 17, False, 0x5A5A, False)]
    hold = 0.75 * CLOCK
    t = grid(6e-6, 10e-9, breakpoints(sent) + [e.time + hold + offset for e in sent for offset in (0, EDGE)])
    nodes = logic_nodes(t, sent, vddd, hold=hold)
    events, wraps = ev.decode_events(t, nodes)
    assert [e._replace(time=0) for e in events] == [e._replace(time=0) for e in sent if not e.wrap]
    assert [e.stamp for e in wraps] == [0]
    for got, want in zip(events + wraps, [e for e in sent if not e.wrap] + [sent[2]]):
        assert got.time == pytest.approx(want.time + EDGE / 2, abs=1e-12)


def test_decode_needs_every_bit():
    t = grid(1e-6)
    nodes = logic_nodes(t, [], 1.2)
    del nodes["ev_time7"]
    with pytest.raises(ValueError, match="missing vectors ev_time7"):
        ev.decode_events(t, nodes)


def test_decode_needs_a_high_level():
    t = grid(1e-6)
    with pytest.raises(ValueError, match="never go high"):
        ev.decode_events(t, logic_nodes(t, [], 1.2))


# Ramp thresholds

RAMP_START = 10.5e-6
RAMP_PEAK, RAMP_STOP = stimulus.ramp_times(RAMP_START)
RAMP_LEVELS = [(j, True) for j in range(1, 32)] + [(j, False) for j in range(30, -1, -1)]


def ramp(t):
    rising = stimulus.LOW + stimulus.SLOPE * (t - RAMP_START)
    falling = stimulus.HIGH - stimulus.SLOPE * (t - RAMP_PEAK)
    return np.clip(np.minimum(rising, falling), stimulus.LOW, None)


def ramp_bench(errors, vdda=1.2, vddd=1.2, glitch=None):
    """Comparator edges at T(j) plus the given error, with the bench's select steps."""
    rise, recover = 20e-9, 100e-9
    steps = stimulus.steps(RAMP_START)
    register = [(0.0, 0)] + steps
    edges = [RAMP_START + (threshold(j) + error - stimulus.LOW) / stimulus.SLOPE if up
             else RAMP_PEAK + (stimulus.HIGH - threshold(j) - error) / stimulus.SLOPE
             for (j, up), error in zip(RAMP_LEVELS, errors)]
    extra = [] if glitch is None else [glitch, glitch + 5e-9]
    corners = [edge + offset for edge in edges + extra for offset in (-rise / 2, rise / 2)]
    t = grid(RAMP_STOP, 10e-9, [time + offset for time, _ in steps for offset in (0, 1e-9)] + corners)
    nodes = {"src": ramp(t)}
    nodes["vin"] = nodes["src"]
    for bit in range(5):
        nodes[f"sel_hi{bit}"] = pwl(t, [(time, level >> bit & 1) for time, level in register], vddd)
        nodes[f"sel_lo{bit}"] = pwl(t, [(time, max(level - 1, 0) >> bit & 1) for time, level in register], vddd)

    # each output rises at its threshold and falls after the step that follows
    for name, direction in (("up", True), ("dn", False)):
        changes = [(edge - rise / 2, 1) for edge, (j, up) in zip(edges, RAMP_LEVELS) if up == direction]
        changes += [(time + recover, 0) for time, (j, up) in zip([time for time, _ in steps], RAMP_LEVELS)
                    if up == direction]
        if name == "dn":
            changes = [(0.0, 1), (RAMP_START + (threshold(0) - stimulus.LOW) / stimulus.SLOPE, 0)] + changes[:-1]
        if glitch is not None and name == "up":
            changes += [(glitch, 1), (glitch + 5e-9, 0)]
        nodes[name] = pwl(t, sorted(changes), vdda, edge=rise)
    return t, nodes


def ramp_errors(big_first):
    errors = [1e-3 * ((3 * n) % 7 - 3) / 1.5 for n in range(62)]
    errors[0], errors[-1] = (4.6e-3, -4.2e-3) if big_first else (-4.2e-3, 4.6e-3)
    return errors


@pytest.mark.parametrize("big_first", [True, False])
def test_ramp_thresholds(big_first):
    errors = ramp_errors(big_first)
    t, nodes = ramp_bench(errors)
    result = thresholds.ramp_thresholds(t, nodes, RAMP_START)
    assert [(item.level, item.up) for item in result.thresholds] == RAMP_LEVELS
    assert [item.error for item in result.thresholds] == pytest.approx(errors, abs=2e-6)
    assert result.spurious == 0


def test_ramp_glitch_is_counted_not_measured():
    errors = ramp_errors(True)
    glitch = RAMP_PEAK + 20e-6
    t, nodes = ramp_bench(errors, glitch=glitch)
    result = thresholds.ramp_thresholds(t, nodes, RAMP_START)
    assert result.spurious == 1
    assert [item.error for item in result.thresholds] == pytest.approx(errors, abs=2e-6)


def test_ramp_missing_edge():
    t, nodes = ramp_bench([0.0] * 62)
    late = (t > RAMP_PEAK + 40e-6) & (t < RAMP_PEAK + 50e-6)
    nodes["dn"] = np.where(late, 0.0, nodes["dn"])
    with pytest.raises(ValueError, match="no rising edge of dn for level"):
        thresholds.ramp_thresholds(t, nodes, RAMP_START)


def test_ramp_swapped_outputs():
    t, nodes = ramp_bench([0.0] * 62)
    nodes["up"], nodes["dn"] = nodes["dn"], nodes["up"]
    with pytest.raises(ValueError, match="no rising edge of up for level 1"):
        thresholds.ramp_thresholds(t, nodes, RAMP_START)


def test_ramp_lower_select_must_follow():
    t, nodes = ramp_bench([0.0] * 62)
    nodes["sel_lo2"] = np.zeros_like(t)
    with pytest.raises(ValueError, match="does not follow upper select"):
        thresholds.ramp_thresholds(t, nodes, RAMP_START)


# Command line

def sine_half(tmp_path, shift=5e-3, drop=None):
    """Parked below T(0), then the full-scale sine from its trough to mid-scale past the peak."""
    start = 10e-6
    source = trough_sine(FULL_LOW, FULL_HIGH, start)
    t = grid(start + 0.75 / FREQUENCY)
    events = macro(t, source(t), start, 0, shift)
    if drop is not None:
        del events[drop]
    t = grid(t[-1], 10e-9, breakpoints(events))
    nodes = logic_nodes(t, events, 1.2)
    path = write_raw(tmp_path / "sine_half.raw", {"time": t, "v(src)": source(t), **nodes})
    return path, t, source(t), events


def test_post_events(tmp_path):
    path, t, src, events = sine_half(tmp_path)
    run, figures = post("events", path, "--start", 10e-6, "--level", 0)
    assert run.returncode == 0, run.stderr
    expected = ev.align(ev.ideal_crossings(t, src, 10e-6, 0),
                        [e._replace(time=e.time + EDGE / 2) for e in events])
    assert figures == pytest.approx({"missed_events": 0, "extra_events": 0, "event_count": 46,
                                     "worst_time_error_us": expected.worst_error * 1e6}, abs=1e-4)
    assert expected.worst_error > 0.9e-6


def test_post_events_missed(tmp_path):
    path = sine_half(tmp_path, drop=45)[0]
    run, figures = post("events", path, "--start", 10e-6, "--level", 0)
    assert run.returncode == 0, run.stderr
    assert (figures["missed_events"], figures["extra_events"], figures["event_count"]) == (1, 0, 45)
    assert "missed down to 16" in run.stdout


def wake_bench(tmp_path, loaded, double=False, arms=True):
    """Parked near T(24.5) and falling 0.5 LSB/us from the release, armed at 5.5 us."""
    armed = 5.5e-6
    source = lambda t: threshold(24.45) - 0.5 * ev.LSB * t / 1e-6
    t = grid(20e-6)
    events = macro(t, source(t), armed + EDGE / 2, loaded)
    if double:
        events.insert(2, events[1]._replace(time=events[1].time + 4 * CLOCK))
    t = grid(20e-6, 10e-9, breakpoints(events) + [armed, armed + EDGE, armed - 3 * CLOCK])
    nodes = logic_nodes(t, events, 1.2, armed, loaded)
    if not arms:
        nodes["armed"] = np.zeros_like(t)
    return write_raw(tmp_path / "wake.raw", {"time": t, "v(src)": source(t), **nodes}), events


@pytest.mark.parametrize("loaded, double, wrong, first", [
    (22, False, 0, 7.25), (21, False, 0, 9.25), (20, False, 1, 5.875), (22, True, 1, 7.25),
])
def test_post_wake(tmp_path, loaded, double, wrong, first):
    path, events = wake_bench(tmp_path, loaded, double)
    run, figures = post("wake", path, "--release", 0)
    assert run.returncode == 0, run.stderr
    assert figures == pytest.approx({"wrong_events": wrong, "missed_events": 0,
                                     "first_event_us": first + EDGE / 2 * 1e6}, abs=1e-6)


def test_post_wake_never_armed(tmp_path):
    path = wake_bench(tmp_path, 22, arms=False)[0]
    run, figures = post("wake", path, "--release", 0)
    assert run.returncode == 1 and "armed never rises" in run.stderr


@pytest.mark.parametrize("big_first", [True, False])
def test_post_ramp(tmp_path, big_first):
    t, nodes = ramp_bench(ramp_errors(big_first), vdda=1.14, vddd=1.32)
    path = write_raw(tmp_path / "ramp.raw", {"time": t, **{f"v({name})": value for name, value in nodes.items()}})
    run, figures = post("ramp", path, "--start", RAMP_START, "--table", tmp_path / "thresholds.csv")
    assert run.returncode == 0, run.stderr
    assert figures["threshold_error_mv"] == pytest.approx(4.6, abs=2e-3)
    assert figures["worst_error_mv"] == pytest.approx(4.6, abs=2e-3)
    assert figures["spurious_edges"] == 0
    table = (tmp_path / "thresholds.csv").read_text().splitlines()
    assert table[0] == "level,direction,time_us,error_mv" and len(table) == 63
    assert table[1].startswith("1,up,") and table[-1].startswith("0,down,")


def test_post_ramp_missing_select(tmp_path):
    t, nodes = ramp_bench([0.0] * 62)
    del nodes["sel_lo4"]
    path = write_raw(tmp_path / "ramp.raw", {"time": t, **nodes})
    run, figures = post("ramp", path, "--start", RAMP_START)
    assert run.returncode == 1 and "missing vectors sel_lo4" in run.stderr and not figures


def test_post_bad_raw(tmp_path):
    path = sine_half(tmp_path)[0]
    path.write_bytes(path.read_bytes()[:-100])
    run, figures = post("events", path, "--start", 10e-6, "--level", 0)
    assert run.returncode == 1 and "truncated" in run.stderr and not figures

    write_raw(path, {"time": np.linspace(0, 1e-6, 11), "v(src)": np.zeros(11)})
    run, figures = post("events", path, "--start", 0, "--level", 0)
    assert run.returncode == 1 and "missing vectors ev_valid" in run.stderr


def test_post_bad_level(tmp_path):
    run, figures = post("events", tmp_path / "none.raw", "--start", 0, "--level", 32)
    assert run.returncode != 0 and "outside 0 to 31" in run.stderr


# Ramp stimulus and its resumed runs

def pwl_points(text, name):
    line = " ".join(part.strip("+ ") for part in text.split(f"{name} ")[1].split(")")[0].split("\n"))
    numbers = [float(item) if "{" not in item else 1.0 for item in line.split("(", 1)[1].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_ramp_deck_whole():
    text = stimulus.ramp_deck(RAMP_START)
    expected = [(0, stimulus.LOW), (RAMP_START, stimulus.LOW), (RAMP_PEAK, stimulus.HIGH), (RAMP_STOP, stimulus.LOW)]
    assert np.allclose(pwl_points(text, "vsrc"), expected, rtol=1e-6, atol=1e-12)
    assert text.count("pwl(") == 11


@pytest.mark.parametrize("index", [5, 40])
def test_ramp_deck_resumed(index):
    steps = stimulus.steps(RAMP_START)
    resume, held = steps[index]
    shift = RAMP_START - resume
    text = stimulus.ramp_deck(RAMP_START, resume)

    # parked where the whole ramp stood, then the same ramp moved in time
    source = pwl_points(text, "vsrc")
    assert source[0] == pytest.approx((0, stimulus.source_at(resume, RAMP_START)))
    assert source[1][0] == pytest.approx(RAMP_START)
    assert source[-1] == pytest.approx((RAMP_STOP + shift, stimulus.LOW))
    assert abs(source[0][1] - threshold(held + (0.5 if index < 31 else -0.5))) < 1e-9

    # the first select edge after the park is the next step of the whole ramp
    bits = [pwl_points(text, f"vselhi{bit}") for bit in range(5)]
    assert sum(int(points[0][1] > 0.5) << bit for bit, points in enumerate(bits)) == held
    edges = sorted(time for points in bits for time, _ in points[1:] if time > 0)
    assert edges[0] == pytest.approx(steps[index + 1][0] + shift)


def test_ramp_bench_deck(monkeypatch, tmp_path):
    from onelac.posts import clocked_ramp as rampbench
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.08")
    lines = rampbench.deck_text(tmp_path / "ramp1.inc", 150e-6, "35n", 20).splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {tmp_path / 'ramp1.inc'}" in lines
    assert not any("$ROOT" in line for line in lines)
    assert ".subckt onelac_analog" in " ".join(lines)
    assert "tran 10n 0.00015 0 35n uic" in lines and ".options trtol=20" in lines
    assert lines[-1] == ".param vdd=1.14 vddd=1.08"


def test_ramp_bench_needs_signoff(monkeypatch, capsys):
    from onelac.posts import clocked_ramp as rampbench
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rampbench.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
