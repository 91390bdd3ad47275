"""Comparator thresholds on the ramp with bench-stepped selects"""

from typing import NamedTuple

import numpy as np

from onelac.lib.events import LSB, MIN_HIGH, T0, TOP, edges, require, threshold

UPPER_BITS = [f"sel_hi{bit}" for bit in range(5)]
LOWER_BITS = [f"sel_lo{bit}" for bit in range(5)]
RAMP_NODES = ["src", "vin", "up", "dn"] + UPPER_BITS + LOWER_BITS


class Threshold(NamedTuple):
    level: int
    up: bool
    time: float
    error: float


class RampResult(NamedTuple):
    thresholds: list
    spurious: int


def codes(vectors, names, half):
    bits = np.column_stack([vectors[name] > half for name in names])
    return bits.astype(int) @ (1 << np.arange(len(names)))


def ramp_levels(top=TOP):
    """The 62 thresholds in the order in which the ramp meets them."""
    return [(level, True) for level in range(1, top + 1)] + [(level, False) for level in range(top - 1, -1, -1)]


def ramp_thresholds(t, vectors, t_start, expected=None, t0=T0, lsb=LSB, top=TOP):
    """Each comparator's threshold against ideal, for the expected (level, up) pairs in ramp order."""
    require(vectors, RAMP_NODES)
    high = max(vectors[name].max() for name in UPPER_BITS + LOWER_BITS)
    if high < MIN_HIGH:
        raise ValueError(f"select bits never go high (highest {high:.3f} V)")
    upper = codes(vectors, UPPER_BITS, high / 2)
    lower = codes(vectors, LOWER_BITS, high / 2)
    peak = t[np.argmax(vectors["src"])]
    half = max(vectors["up"].max(), vectors["dn"].max()) / 2

    # sort each rising output edge by the threshold selected at the time
    found, spurious = {}, 0
    for node, up in (("up", True), ("dn", False)):
        for time in edges(t, vectors[node], half):
            if time <= t_start:
                continue
            index = min(np.searchsorted(t, time), len(t) - 1)
            k = int(upper[index])
            if int(lower[index]) != max(k - 1, 0):
                raise ValueError(f"lower select {lower[index]} does not follow upper select {k} "
                                 f"at {time * 1e6:.3f} us")

            # clamped ends, which the logic ignores
            if (up and k == top) or (not up and k == 0):
                continue
            if up != (time < peak):
                spurious += 1
                continue
            level = k + 1 if up else k - 1
            found.setdefault((level, up), []).append(time)

    # keep the last edge, after which the output stays high until the step
    result = []
    for level, up in ramp_levels(top) if expected is None else expected:
        times = found.pop((level, up), None)
        if not times:
            raise ValueError(f"no rising edge of {'up' if up else 'dn'} for level {level}")
        spurious += len(times) - 1
        error = float(np.interp(times[-1], t, vectors["vin"])) - threshold(level, t0, lsb)
        result.append(Threshold(level, up, float(times[-1]), error))
    return RampResult(result, spurious)


def write_table(path, thresholds):
    with open(path, "w") as stream:
        stream.write("level,direction,time_us,error_mv\n")
        for item in thresholds:
            stream.write(f"{item.level},{'up' if item.up else 'down'},{item.time * 1e6:.4f},{item.error * 1e3:.4f}\n")
