"""Figures of the clockless variant from a raw file"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import cosim, raw
from .events import LEVEL_BITS, Event, bus, edges, ideal_crossings, legal_state, match, require
from .post import figure, progress

SELECT = [f"xdut.sel_hi{bit}" for bit in range(5)]
HANDSHAKE = ["ev_req", "ev_ack", "ev_up", "ev_lost", "armed"] + LEVEL_BITS
LOOP = ["xdut.start", "xdut.inc", "xdut.dec", "xdut.en_up", "xdut.en_dn"]
FAULT = "xdut.xctrl.timing_fault"
CONTROL_INPUTS = ["rst_n", "pd_req", "xdut.inc", "xdut.dec", "xdut.done", "xdut.wake_done", "ev_ack",
                  "xdut.grant_step", "xdut.grant_watch", "xdut.grant_offer", "xdut.grant_release"]
# the host stamps an event on ev_req, and a crossing counts if its event is
# delivered within this time of the window that ideal_crossings gives it
LATENCY = 1e-6


def half_supply(vectors):
    high = max(vectors[name].max() for name in ("ev_req", "armed", "xdut.start"))
    if high < 0.5:
        raise ValueError(f"the control never switched (highest output {high:.3f} V)")
    return high / 2


def load(path, level):
    """The vectors of a run; at the mixed level also the monitors' flag, printed as a figure."""
    names = ["src"] + HANDSHAKE + SELECT + LOOP
    if level == "mixed":
        names += [FAULT] + [name for name in CONTROL_INPUTS if name not in names]
    progress(f"reading {path} ({level} level)")

    # ngspice runs on with every output of the control at zero when Icarus does not load
    log = Path(path).with_name("run.log")
    if level == "mixed":
        if not log.exists():
            raise ValueError(f"no log {log} to check that the control loaded")
        text = log.read_text(errors="replace")
        if "d_cosim failed to load" in text or "Cannot open shared library" in text:
            raise ValueError(f"{log}: the control's simulation did not load")
    t, vectors = raw.read(path, names)
    require(vectors, names)
    progress(f"{len(t)} points to {t[-1] * 1e6:.3f} us")
    half = half_supply(vectors)
    if level == "mixed":
        faults = edges(t, vectors[FAULT], half)
        if len(faults):
            progress(f"a flip-flop's timing check fired at {faults[0] * 1e6:.4f} us (see run.log)")
        figure("timing_faults", int(len(faults) > 0 or vectors[FAULT][0] > half))
        cosim.check(t, vectors, CONTROL_INPUTS, half, log)
    return t, vectors, half


def requests(t, vectors, half):
    """Delivered events, each read halfway between ev_req rising and ev_ack rising, and its lost flag."""
    rises = edges(t, vectors["ev_req"], half)
    acks = edges(t, vectors["ev_ack"], half)
    events, lost = [], []
    for rise in rises:
        later = acks[acks > rise]
        middle = (rise + (later[0] if len(later) else t[-1])) / 2
        events.append(Event(float(rise), bus(t, vectors, LEVEL_BITS, middle, half),
                            bool(bus(t, vectors, ["ev_up"], middle, half)), 0, False))
        lost.append(bool(bus(t, vectors, ["ev_lost"], middle, half)))
    return events, lost


def steps(t, vectors, half):
    """Loop steps: each start edge, with the level that it set, read when start falls."""
    rises = edges(t, vectors["xdut.start"], half)
    falls = edges(t, vectors["xdut.start"], half, rising=False)
    found, previous = [], None
    for rise in rises:
        later = falls[falls > rise]
        at = later[0] if len(later) else t[-1]
        level = bus(t, vectors, SELECT, at, half)
        before = bus(t, vectors, SELECT, rise - 1e-9, half) if previous is None else previous
        found.append(Event(float(rise), level, level > before, 0, False))
        previous = level
    return found


def armed_at(t, vectors, half):
    rises = edges(t, vectors["armed"], half)
    if not len(rises):
        raise ValueError("armed never rises")
    return float(rises[0]), bus(t, vectors, SELECT, rises[0], half)


def compare(ideal, events, label):
    def fits(crossing, event):
        return (crossing.level == event.level and crossing.up == event.up
                and crossing.opens <= event.time <= crossing.closes + LATENCY)

    missed, extra, pairs = match(ideal, events, fits)
    for crossing in missed:
        progress(f"{label}: missed {'up' if crossing.up else 'down'} to {crossing.level} at {crossing.time * 1e6:.3f} us")
    for event in extra:
        progress(f"{label}: extra {'up' if event.up else 'down'} to {event.level} at {event.time * 1e6:.3f} us")
    return missed, extra, pairs


def loop_cycle(t, vectors, half):
    """Worst latch decision to re-enable: inc or dec to start, and start to the enables back high."""
    starts = edges(t, vectors["xdut.start"], half)
    decisions = np.sort(np.concatenate([edges(t, vectors["xdut.inc"], half), edges(t, vectors["xdut.dec"], half)]))
    enables = np.sort(np.concatenate([edges(t, vectors["xdut.en_up"], half), edges(t, vectors["xdut.en_dn"], half)]))
    worst = 0.0
    for decision in decisions:
        start = starts[starts >= decision]
        if not len(start):
            continue
        enable = enables[enables > start[0]]
        if len(enable):
            worst = max(worst, enable[0] - decision)
    return worst


def tracking(args):
    t, vectors, half = load(args.raw, args.level)
    armed, level = armed_at(t, vectors, half)
    progress(f"armed at {armed * 1e6:.3f} us on level {level}")
    ideal = ideal_crossings(t, vectors["src"], armed, level)
    events, lost = requests(t, vectors, half)
    events = [event for event in events if event.time > armed]
    progress(f"{len(ideal)} ideal crossings, {len(events)} delivered events")
    missed, extra, pairs = compare(ideal, events, "events")
    figure("missed_events", len(missed))
    figure("extra_events", len(extra))
    figure("event_count", len(events))
    figure("lost_flags", sum(lost))
    if not pairs:
        raise ValueError("no event matched a crossing")
    figure("latency_ns", max(event.time - crossing.time for crossing, event in pairs) * 1e9)
    figure("loop_cycle_ns", loop_cycle(t, vectors, half) * 1e9)


def wake(args):
    t, vectors, half = load(args.raw, args.level)
    armed, level = armed_at(t, vectors, half)
    source = float(np.interp(armed, t, vectors["src"]))
    legal = legal_state(source, level)
    progress(f"armed at {armed * 1e6:.3f} us on level {level}, source {source:.4f} V, "
             f"{'legal' if legal else 'not a legal state'}")
    figure("armed_us", (armed - args.release) * 1e6)
    events, _ = requests(t, vectors, half)
    early = [event for event in events if event.time <= armed]
    events = [event for event in events if event.time > armed]
    missed, extra, pairs = compare(ideal_crossings(t, vectors["src"], armed, level), events, "events")
    figure("wrong_events", len(extra) + len(early) + (0 if legal else 1))
    figure("missed_events", len(missed))
    if args.parked:
        return
    if not pairs:
        raise ValueError("no correct event after the release")
    figure("first_event_us", (pairs[0][1].time - args.release) * 1e6)


def slow_host(args):
    """Every gap in the delivered events flagged on the event after it, and no flag without a gap."""
    t, vectors, half = load(args.raw, args.level)
    armed, level = armed_at(t, vectors, half)
    ideal = ideal_crossings(t, vectors["src"], armed, level)

    # the loop itself keeps tracking
    trace = [step for step in steps(t, vectors, half) if step.time > armed]
    missed, extra, _ = compare(ideal, trace, "level trace")
    figure("trace_missed", len(missed))
    figure("trace_extra", len(extra))

    # delivered events are the trace's steps, in order, with the gaps flagged
    events, lost = requests(t, vectors, half)
    flags = {id(event): flag for event, flag in zip(events, lost)}
    events = [event for event in events if event.time > armed]

    def same(step, event):
        return step.level == event.level and step.up == event.up and step.time <= event.time
    _, wrong, pairs = match(trace, events, same)
    figure("wrong_events", len(wrong))
    for event in wrong:
        progress(f"wrong {'up' if event.up else 'down'} to {event.level} at {event.time * 1e6:.3f} us")
    position = {id(step): index for index, step in enumerate(trace)}
    gaps = unflagged = flagged_without_gap = 0
    previous = None
    for step, event in pairs:
        index = position[id(step)]
        gap = previous is not None and index != previous + 1
        flag = flags[id(event)]
        gaps += gap
        if gap and not flag:
            unflagged += 1
            progress(f"gap before {event.level} at {event.time * 1e6:.3f} us without ev_lost")
        if flag and not gap and previous is not None:
            flagged_without_gap += 1
            progress(f"ev_lost on {event.level} at {event.time * 1e6:.3f} us without a gap")
        previous = index
    figure("gaps", gaps)
    figure("unflagged_gaps", unflagged)
    figure("false_flags", flagged_without_gap)
    figure("delivered_events", len(events))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelac.clockless", description=__doc__)
    kinds = parser.add_subparsers(dest="kind", required=True)
    command = kinds.add_parser("tracking")
    command.add_argument("raw")
    command.set_defaults(run=tracking)
    command = kinds.add_parser("wake")
    command.add_argument("raw")
    command.add_argument("--release", type=float, required=True, help="power-down release, s")
    command.add_argument("--parked", action="store_true", help="the input crosses no threshold")
    command.set_defaults(run=wake)
    command = kinds.add_parser("slowhost")
    command.add_argument("raw")
    command.set_defaults(run=slow_host)
    for command in kinds.choices.values():
        command.add_argument("--level", choices=["mixed", "cells"], required=True,
                             help="the control as the annotated netlist in Icarus, or as the kit's transistor cells")
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except ValueError as error:
        print(f"onelac.clockless {args.kind}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
