"""Event model of the converter"""

import bisect
import json
import math
from dataclasses import dataclass, asdict
from pathlib import Path
from typing import NamedTuple

import numpy as np

T0 = 0.1
LSB = 0.0125
TAPS = 33
TOP = 31
PERIOD = 125e-9
FIRST_EDGE = 62.5e-9

BLANK_CYCLES = 3
SETTLE_CYCLES = 20
TRIAL_CYCLES = 4
FIRST_TRIAL = 16
STAMP_WRAP = 1 << 16

OFF, SETTLE, ACQUIRE, TRACK = range(4)


class ParameterError(ValueError):
    pass


@dataclass
class Parameters:
    """Block figures at one corner. Voltages in V, times in s, slopes in V/s."""
    corner: str
    taps: list
    offset_up: list
    offset_dn: list
    slopes: list
    delay_up: list
    delay_dn: list
    recovery_up: float
    recovery_dn: float
    coupling_up: float
    coupling_dn: float
    vdda: float

    @classmethod
    def ideal(cls, delay=150e-9, corner="ideal", vdda=1.2):
        taps = [T0 + j * LSB for j in range(TAPS)]
        return cls(corner, taps, [0.0] * TAPS, [0.0] * TAPS, [1e3, 1e6], [delay] * 2, [delay] * 2,
                   delay, delay, 0.0, 0.0, vdda)

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: {error}") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path}: not a table of parameters")
        names = set(cls.__dataclass_fields__)
        missing, unknown = names - set(data), set(data) - names
        if missing or unknown:
            raise ParameterError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        parameters = cls(**data)
        parameters.check(path)
        return parameters

    def save(self, path):
        self.check(path)
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    def check(self, where="parameters"):
        def numbers(name, length=None):
            value = getattr(self, name)
            values = value if isinstance(value, list) else [value]
            if length is not None and (not isinstance(value, list) or len(value) != length):
                raise ParameterError(f"{where}: {name} must hold {length} numbers")
            for item in values:
                if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                    raise ParameterError(f"{where}: {name} holds {item!r}, not a finite number")

        for name in ("taps", "offset_up", "offset_dn"):
            numbers(name, TAPS)
        numbers("slopes", len(self.slopes) if isinstance(self.slopes, list) else -1)
        for name in ("delay_up", "delay_dn"):
            numbers(name, len(self.slopes))
        for name in ("recovery_up", "recovery_dn", "coupling_up", "coupling_dn", "vdda"):
            numbers(name)

        # reject figures that no working block gives
        if len(self.slopes) < 1 or any(b <= a for a, b in zip(self.slopes, self.slopes[1:])) or self.slopes[0] <= 0:
            raise ParameterError(f"{where}: slopes must be positive and rising")
        if any(b <= a for a, b in zip(self.taps, self.taps[1:])):
            raise ParameterError(f"{where}: taps must rise")
        delays = self.delay_up + self.delay_dn + [self.recovery_up, self.recovery_dn]
        if min(delays) <= 0 or max(delays) > 10e-6:
            raise ParameterError(f"{where}: comparator delays must lie between 0 and 10 us")
        if not 0.5 < self.vdda < 2:
            raise ParameterError(f"{where}: vdda of {self.vdda} V")

    def delay(self, side, slope):
        """Comparator delay at the input slope, interpolated in log slope and held at the ends."""
        delays = self.delay_up if side == "up" else self.delay_dn
        return np.interp(np.log(np.maximum(np.abs(slope), 1.0)), np.log(self.slopes), delays)


class Control:
    """Cycle model of onelac_ctrl: one call per rising clock edge."""

    def __init__(self):
        self.reset()
        self.reset_sync = [0, 0]

    def reset(self):
        self.pd_sync, self.up_sync, self.dn_sync = [1, 1], [0, 0], [0, 0]
        self.state, self.level, self.blank, self.count = OFF, 0, 0, 0
        self.searching, self.trial_bit, self.result = 0, 0, 0
        self.wrap_pending, self.stamp = 0, 0
        self.pd_ana, self.armed = 1, 0
        self.sel_hi, self.sel_lo = FIRST_TRIAL - 1, FIRST_TRIAL - 2
        self.ev_valid, self.ev_up, self.ev_level, self.ev_time, self.ev_wrap = 0, 0, 0, 0, 0

    def outputs(self):
        return dict(pd_ana=self.pd_ana, armed=self.armed, sel_hi=self.sel_hi, sel_lo=self.sel_lo,
                    ev_valid=self.ev_valid, ev_up=self.ev_up, ev_level=self.ev_level,
                    ev_time=self.ev_time, ev_wrap=self.ev_wrap)

    def edge(self, rst_n, pd, up, dn):
        # hold everything in reset until the release has passed two flops
        if not rst_n:
            self.reset_sync = [0, 0]
            self.reset()
            return self.outputs()
        running = self.reset_sync[1]
        self.reset_sync = [1, self.reset_sync[0]]
        if not running:
            return self.outputs()

        pd_s, up_s, dn_s = self.pd_sync[1], self.up_sync[1], self.dn_sync[1]
        self.pd_sync, self.up_sync, self.dn_sync = [pd, self.pd_sync[0]], [up, self.up_sync[0]], [dn, self.dn_sync[0]]

        # decode the window
        unblanked = self.blank == 0
        up_seen = up_s and self.level != TOP
        dn_seen = dn_s and self.level != 0
        step_up = unblanked and up_seen and not dn_s
        step_dn = unblanked and dn_seen and not up_s
        quiet = unblanked and not up_seen and not dn_seen
        wrap_due = self.wrap_pending or self.stamp == 0

        state, level, count = self.state, self.level, self.count
        blank = self.blank - 1 if self.blank else 0
        searching, trial_bit, result = self.searching, self.trial_bit, self.result

        # sequence the wake-up and step the level
        if self.state == OFF:
            searching, level, blank, count = 0, 0, 0, 0
            if not pd_s:
                state = SETTLE
        elif self.state == SETTLE:
            count = (count + 1) % 32
            if self.count == SETTLE_CYCLES - 1:
                state, searching, trial_bit, result, count = ACQUIRE, 1, 4, 0, 0
        elif self.state == ACQUIRE and self.searching:
            count = (count + 1) % 32
            if self.count == TRIAL_CYCLES - 1:
                count = 0
                if up_s:
                    result = self.result | (1 << self.trial_bit)
                if self.trial_bit == 0:
                    searching, level, blank = 0, result, BLANK_CYCLES
                else:
                    trial_bit = self.trial_bit - 1
        elif self.state == ACQUIRE:
            if step_up or step_dn:
                level = self.level + (1 if step_up else -1)
                blank, count = BLANK_CYCLES, 0
            elif quiet:
                count = (count + 1) % 32
                if self.count == BLANK_CYCLES - 1:
                    state, count = TRACK, 0
            else:
                count = 0
        elif self.state == TRACK and (step_up or step_dn):
            level = self.level + (1 if step_up else -1)
            blank = BLANK_CYCLES

        # hold a wrap marker back behind a level event
        stepped = self.state == TRACK and (step_up or step_dn)
        wrap_pending = wrap_due if stepped else 0
        if pd_s:
            state = OFF

        # select the trial tap, park on the first one, or follow the level
        if state == ACQUIRE and searching:
            select = (result | (1 << trial_bit)) - 1
        elif state in (OFF, SETTLE):
            select = FIRST_TRIAL - 1
        else:
            select = level

        # emit an event
        self.ev_valid = 0
        if self.state == TRACK and not pd_s:
            if step_up or step_dn:
                self.ev_valid, self.ev_up, self.ev_level, self.ev_time, self.ev_wrap = 1, int(step_up), level, self.stamp, 0
            elif wrap_due:
                self.ev_valid, self.ev_up, self.ev_level, self.ev_time, self.ev_wrap = 1, 0, self.level, self.stamp, 1

        self.state, self.level, self.blank, self.count = state, level, blank, count
        self.searching, self.trial_bit, self.result = searching, trial_bit, result
        self.wrap_pending = int(wrap_pending)
        self.stamp = (self.stamp + 1) % STAMP_WRAP
        self.pd_ana, self.armed = int(state == OFF), int(state == TRACK)
        self.sel_hi, self.sel_lo = select, max(select - 1, 0)
        return self.outputs()


class Cycle(NamedTuple):
    edge: float
    rst_n: int
    pd: int
    up: int
    dn: int
    pd_ana: int
    armed: int
    sel_hi: int
    sel_lo: int
    ev_valid: int
    ev_up: int
    ev_level: int
    ev_time: int
    ev_wrap: int


class Event(NamedTuple):
    stamp: int
    up: bool
    level: int
    wrap: bool
    time: float


class Run(NamedTuple):
    cycles: list
    comparators: list
    events: list


def level_at(changes, time):
    """Level of a list of (time, level) changes just before time."""
    index = bisect.bisect_left(changes, time, key=lambda change: change[0])
    return changes[index - 1][1] if index else changes[0][1]


class Comparator:
    """One continuous-time comparator: its decision, delayed by the block's own delay."""

    def __init__(self, side, params):
        self.side, self.params = side, params
        self.changes = [(0.0, 0)]
        self.decision = 0

    def threshold(self, tap, vdda):
        offset = (self.params.offset_up if self.side == "up" else self.params.offset_dn)[tap]
        coupling = self.params.coupling_up if self.side == "up" else self.params.coupling_dn
        return self.params.taps[tap] + offset + coupling * (vdda - self.params.vdda)

    def decide(self, time, vin, slope, threshold, powered):
        """Decisions over one cycle of the grid; each change reaches the output one delay later."""
        above = vin > threshold if self.side == "up" else vin < threshold
        above = above & powered
        before = np.concatenate([[self.decision], above[:-1]])
        for index in np.flatnonzero(above != before):
            # a step of the threshold or of the bias acts at the cycle's start
            if index == 0:
                delay = self.params.recovery_up if self.side == "up" else self.params.recovery_dn
            else:
                delay = float(self.params.delay(self.side, slope[index]))
            bisect.insort(self.changes, (time[index] + delay, int(above[index])))
        self.decision = int(above[-1])

    def at(self, time):
        return level_at(self.changes, time)


def simulate(source, params, stop, pd=((0.0, 1), (0.5e-6, 0)), rst_n=((0.0, 0), (200e-9, 1)),
             comparators=None, vdda=None, step=1e-9):
    """Run the loop on a source waveform; comparators, if given, replaces the analog model."""
    pd, rst_n = sorted(pd), sorted(rst_n)
    control, cycles = Control(), []
    upper, lower = Comparator("up", params), Comparator("dn", params)
    outputs = control.outputs()

    # run the grid one clock cycle at a time, as the thresholds follow the logic
    count = int(math.floor((stop - FIRST_EDGE) / PERIOD)) + 1
    edges = FIRST_EDGE + PERIOD * np.arange(count)
    bounds = np.concatenate([[0.0], edges])
    for index, edge in enumerate(edges):
        if comparators is None:
            time = np.arange(bounds[index], edge, step)
            vin = np.asarray(source(time), dtype=float)
            slope = np.gradient(vin, time) if len(time) > 1 else np.zeros(1)
            supply = params.vdda if vdda is None else np.asarray(vdda(time), dtype=float)
            powered = np.full(len(time), not outputs["pd_ana"])
            upper.decide(time, vin, slope, upper.threshold(outputs["sel_hi"] + 1, supply), powered)
            lower.decide(time, vin, slope, lower.threshold(outputs["sel_lo"], supply), powered)
            up, dn = upper.at(edge), lower.at(edge)
        else:
            _, up, dn = comparators[bisect.bisect_left(comparators, edge, key=lambda item: item[0]) - 1]

        inputs = dict(rst_n=level_at(rst_n, edge), pd=level_at(pd, edge), up=up, dn=dn)
        outputs = control.edge(**inputs)
        cycles.append(Cycle(edge=float(edge), **inputs, **outputs))

    if comparators is None:
        comparators = merge(upper.changes, lower.changes, stop)
    events = [Event(cycle.ev_time, bool(cycle.ev_up), cycle.ev_level, bool(cycle.ev_wrap), cycle.edge)
              for cycle in cycles if cycle.ev_valid]
    return Run(cycles, list(comparators), events)


def merge(upper, lower, stop):
    """Both comparators' changes as one list of (time, up, dn)."""
    times = sorted({time for time, _ in upper + lower if time < stop} | {0.0})
    merged, last = [], None
    for time in times:
        state = (level_at(upper, time + 1e-15), level_at(lower, time + 1e-15))
        if state != last:
            merged.append((time, *state))
            last = state
    return merged


def natural_spline(x, y, at):
    """Natural cubic spline through (x, y), evaluated at the points at."""
    x, y, at = np.asarray(x, float), np.asarray(y, float), np.asarray(at, float)
    if len(x) < 3 or np.any(np.diff(x) <= 0):
        raise ValueError("a spline needs three or more points in rising order")
    h = np.diff(x)
    slope = np.diff(y) / h

    # solve for the second derivatives, zero at both ends
    size = len(x) - 2
    system = np.zeros((size, size))
    rows = np.arange(size)
    system[rows, rows] = 2 * (h[:-1] + h[1:])
    system[rows[1:], rows[:-1]] = h[1:-1]
    system[rows[:-1], rows[1:]] = h[1:-1]
    curvature = np.concatenate([[0.0], np.linalg.solve(system, 6 * np.diff(slope)), [0.0]])

    index = np.clip(np.searchsorted(x, at) - 1, 0, len(h) - 1)
    left, right = at - x[index], x[index + 1] - at
    width = h[index]
    return (curvature[index] * right ** 3 / (6 * width) + curvature[index + 1] * left ** 3 / (6 * width)
            + (y[index] / width - curvature[index] * width / 6) * right
            + (y[index + 1] / width - curvature[index + 1] * width / 6) * left)


def sinad_db(samples, frequency, rate):
    """Sine-fit signal to noise and distortion of uniform samples over whole periods."""
    samples = np.asarray(samples, float)
    time = np.arange(len(samples)) / rate
    basis = np.column_stack([np.sin(2 * np.pi * frequency * time), np.cos(2 * np.pi * frequency * time),
                             np.ones(len(time))])
    fit, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ fit
    signal = (fit[0] ** 2 + fit[1] ** 2) / 2
    noise = np.mean(residual ** 2)
    return float(10 * np.log10(signal / noise)) if noise > 0 else math.inf


def reconstruct(events, start, stop, rate):
    """Uniform samples of the spline through the nominal level of each event, placed at its time stamp."""
    points = [(event.stamp * PERIOD, T0 + event.level * LSB) for event in events if not event.wrap]
    if len(points) < 3:
        raise ValueError(f"{len(points)} events are too few to reconstruct")
    times, levels = zip(*points)
    at = start + np.arange(int(round((stop - start) * rate))) / rate
    return natural_spline(times, levels, at)
