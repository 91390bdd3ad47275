"""Ramp stimulus with the tree selects stepped by the testbench"""

import argparse
from pathlib import Path

from onelac.lib.events import TOP, threshold

LOW = threshold(-1)
HIGH = threshold(TOP + 1)
SLOPE = 3.125e3
EDGE = 1e-9


def ramp_times(start):
    peak = start + (HIGH - LOW) / SLOPE
    return peak, peak + (HIGH - LOW) / SLOPE


def steps(start):
    """Times at which the level register k changes, with its new value."""
    peak = ramp_times(start)[0]
    rising = [(start + (threshold(level + 0.5) - LOW) / SLOPE, level) for level in range(1, TOP + 1)]
    falling = [(peak + (HIGH - threshold(level - 0.5)) / SLOPE, level) for level in range(TOP - 1, -1, -1)]
    return rising + falling


def logic(value):
    return "{vddd}" if value else "0"


def bit_source(name, node, bit, changes):
    # each bit keeps its value until the next step that moves it
    value = changes[0][1] >> bit & 1
    points = ["0", logic(value)]
    for time, code in changes[1:]:
        new = code >> bit & 1
        if new != value:
            points += [f"{time:.9g}", logic(value), f"{time + EDGE:.9g}", logic(new)]
            value = new
    pairs = [" ".join(points[index:index + 2]) for index in range(0, len(points), 2)]
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {' '.join(pairs[index:index + 4])}" for index in range(0, len(pairs), 4)]
    return "\n".join(lines) + ")"


def source_at(time, start):
    peak, stop = ramp_times(start)
    points = [(0.0, LOW), (start, LOW), (peak, HIGH), (stop, LOW)]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return LOW


def ramp_deck(start, resume=0.0):
    """Source and select sources of the ramp; resume continues it from that time,
    parked until start, so that the whole ramp is the case resume = 0."""
    # Step k half an LSB past each threshold, so that every comparator has
    # 2 us to fire before the step and 2 us to recover after it.
    peak, stop = ramp_times(start)
    shift = start - resume if resume else 0.0
    park = source_at(resume, start)
    register = [(0.0, 0)] + steps(start)
    held = [level for time, level in register if time <= resume][-1]
    register = [(0.0, held)] + [(time + shift, level) for time, level in register if time > resume]
    lower = [(time, max(level - 1, 0)) for time, level in register]
    source = [(0.0, park), (start, park)]
    source += [(time + shift, value) for time, value in ((peak, HIGH), (stop, LOW)) if time > resume]
    points = " ".join(f"{time:.9g} {value:.6g}" for time, value in source)
    text = ["* Ramp and tree selects, written by python3 -m onelac.lib.stimulus; do not edit",
            f"vsrc src 0 pwl({points})"]
    for bit in range(5):
        text.append(bit_source(f"vselhi{bit}", f"sel_hi{bit}", bit, register))
        text.append(bit_source(f"vsello{bit}", f"sel_lo{bit}", bit, lower))
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelac.lib.stimulus",
                                     description="Write the ramp's source and select sources.")
    parser.add_argument("out")
    parser.add_argument("--start", type=float, default=3e-6, help="ramp start, s")
    args = parser.parse_args(argv)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(ramp_deck(args.start))
    print(f"wrote {args.out}: {2 * TOP} steps from {args.start * 1e6:.3f} us")


if __name__ == "__main__":
    main()
