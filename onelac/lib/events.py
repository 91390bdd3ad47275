"""Macro events against the ideal crossing list"""

from typing import NamedTuple, Optional

import numpy as np

T0 = 0.1
LSB = 0.0125
TOP = 31
LATENCY = 620e-9
PERIOD = 125e-9
# reject a run whose logic never switched, as vddd is never below 1.08 V
MIN_HIGH = 0.5

LEVEL_BITS = [f"ev_level{bit}" for bit in range(5)]
TIME_BITS = [f"ev_time{bit}" for bit in range(16)]
SELECT_BITS = [f"sel_hi{bit}" for bit in range(5)]
EVENT_NODES = ["ev_valid", "ev_up", "ev_wrap"] + LEVEL_BITS + TIME_BITS
LOGIC_NODES = EVENT_NODES + ["armed"] + SELECT_BITS


class Event(NamedTuple):
    time: float
    level: int
    up: bool
    stamp: int
    wrap: bool


class Crossing(NamedTuple):
    time: float
    level: int
    up: bool
    opens: float
    closes: float


class Alignment(NamedTuple):
    missed: list
    extra: list
    pairs: list
    worst_error: Optional[float]


def threshold(level, t0=T0, lsb=LSB):
    return t0 + level * lsb


def legal_state(v, k, t0=T0, lsb=LSB, top=TOP):
    above = k == 0 or v > threshold(k - 1, t0, lsb)
    below = k == top or v < threshold(k + 1, t0, lsb)
    return above and below


def worst(values):
    """Value of largest magnitude, sign kept; a tie goes to the positive one."""
    return max(values, key=lambda value: (abs(value), value))


def edges(t, v, level, rising=True):
    above = v > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def require(vectors, names):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(f"missing vectors {', '.join(missing)} (the bench must save them)")


def logic_half(vectors):
    high = max(vectors[name].max() for name in LOGIC_NODES if name in vectors)
    if high < MIN_HIGH:
        raise ValueError(f"logic outputs never go high (highest {high:.3f} V)")
    return high / 2


def bus(t, vectors, names, at, half):
    return sum(int(np.interp(at, t, vectors[name]) > half) << bit for bit, name in enumerate(names))


def decode_events(t, vectors):
    require(vectors, EVENT_NODES)
    half = logic_half(vectors)
    valid = vectors["ev_valid"]
    rises = edges(t, valid, half)
    falls = edges(t, valid, half, rising=False)

    # sample each strobe mid-pulse
    events, wraps = [], []
    for rise in rises:
        later = falls[falls > rise]
        middle = (rise + (later[0] if len(later) else t[-1])) / 2
        event = Event(
            time=float(rise),
            level=bus(t, vectors, LEVEL_BITS, middle, half),
            up=bool(bus(t, vectors, ["ev_up"], middle, half)),
            stamp=bus(t, vectors, TIME_BITS, middle, half),
            wrap=bool(bus(t, vectors, ["ev_wrap"], middle, half)),
        )
        (wraps if event.wrap else events).append(event)
    return events, wraps


def armed_level(t, vectors):
    require(vectors, ["armed"] + SELECT_BITS)
    half = logic_half(vectors)
    rises = edges(t, vectors["armed"], half)
    if not len(rises):
        raise ValueError("armed never rises")
    return float(rises[0]), bus(t, vectors, SELECT_BITS, rises[0], half)


def crossing_time(t, v, index, level):
    if index == 0 or v[index] == v[index - 1]:
        return t[index]
    share = (level - v[index - 1]) / (v[index] - v[index - 1])
    return t[index - 1] + min(max(share, 0.0), 1.0) * (t[index] - t[index - 1])


def ideal_crossings(t, src, t_start, k0, t0=T0, lsb=LSB, top=TOP,
                    latency=LATENCY, period=PERIOD):
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"start {t_start * 1e6:.3f} us lies outside the data")
    keep = np.flatnonzero(t > t_start)
    keep = keep[np.diff(t[keep], prepend=t_start) > 0]
    v = np.concatenate([[np.interp(t_start, t, src)], src[keep]])
    t = np.concatenate([[t_start], t[keep]])

    # walk the hysteretic state
    found, k = [], k0
    for index in range(len(t)):
        while True:
            if k < top and v[index] > threshold(k + 1, t0, lsb):
                k, up = k + 1, True
            elif k > 0 and v[index] < threshold(k - 1, t0, lsb):
                k, up = k - 1, False
            else:
                break
            found.append((index, k, up))

    # add acceptance windows
    crossings, previous, half = [], (0, t[0]), lsb / 2
    for index, level, up in found:
        level_v = threshold(level, t0, lsb)
        time = crossing_time(t, v, index, level_v)
        sign = 1 if up else -1
        to_go = sign * (level_v - v)

        # open on entry into the half-LSB band
        first, start_time = previous
        inside = np.flatnonzero(to_go[first:index + 1] <= half)
        entry = first + inside[0]
        opens = max(crossing_time(t, to_go, entry, half), start_time)

        # close half an LSB past or at the turn
        past = np.flatnonzero(to_go[index:] <= -half)
        turn = np.flatnonzero(sign * np.diff(v[index:]) <= 0)
        ends = [crossing_time(t, to_go, index + past[0], -half)] if len(past) else []
        ends += [t[index + turn[0]]] if len(turn) else []
        closes = min(ends, default=t[-1]) + latency + period

        crossings.append(Crossing(float(time), level, up, float(opens), float(closes)))
        previous = (index, time)
    return crossings


def match(reference, candidate, fits):
    """In-order alignment with the fewest unmatched items, pairing only items that fit.

    Returns the unmatched of each list and the pairs, each in order."""
    # count edits, a pair costing nothing
    rows, columns = len(reference), len(candidate)
    cost = [[i + j if i == 0 or j == 0 else 0 for j in range(columns + 1)] for i in range(rows + 1)]
    for i in range(1, rows + 1):
        for j in range(1, columns + 1):
            cost[i][j] = min(cost[i - 1][j] + 1, cost[i][j - 1] + 1)
            if fits(reference[i - 1], candidate[j - 1]):
                cost[i][j] = min(cost[i][j], cost[i - 1][j - 1])

    # trace back
    alone, extra, pairs = [], [], []
    i, j = rows, columns
    while i or j:
        if i and j and fits(reference[i - 1], candidate[j - 1]) and cost[i][j] == cost[i - 1][j - 1]:
            pairs.append((reference[i - 1], candidate[j - 1]))
            i, j = i - 1, j - 1
        elif i and cost[i][j] == cost[i - 1][j] + 1:
            alone.append(reference[i - 1])
            i -= 1
        else:
            extra.append(candidate[j - 1])
            j -= 1
    return alone[::-1], extra[::-1], pairs[::-1]


def align(ideal, events):
    def fits(crossing, event):
        return (crossing.level == event.level and crossing.up == event.up
                and crossing.opens <= event.time <= crossing.closes)

    missed, extra, pairs = match(ideal, events, fits)
    errors = [event.time - crossing.time for crossing, event in pairs]
    return Alignment(missed, extra, pairs, worst(errors) if errors else None)
