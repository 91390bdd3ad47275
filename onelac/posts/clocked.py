"""Bench figures from a raw file"""

import argparse
import sys
from pathlib import Path

import numpy as np

from onelac.lib import raw
from onelac.lib.events import (EVENT_NODES, SELECT_BITS, TOP, align, armed_level, decode_events,
                               ideal_crossings, legal_state, worst)
from onelac.lib.report import figure, progress
from onelac.lib.thresholds import RAMP_NODES, ramp_thresholds, write_table


def load(path, names):
    progress(f"reading {path}")

    # ngspice runs on with every logic output at zero when the library does not load
    log = Path(path).with_name("run.log")
    if log.exists() and "d_cosim failed to load" in log.read_text(errors="replace"):
        raise ValueError(f"{log}: the control logic library did not load")
    t, vectors = raw.read(path, names)
    events, wraps = decode_events(t, vectors)
    progress(f"{len(t)} points to {t[-1] * 1e6:.3f} us, {len(events)} events and {len(wraps)} wraps")
    return t, vectors, events


def compare(t, vectors, events, t_start, k0):
    ideal = ideal_crossings(t, vectors["src"], t_start, k0)
    progress(f"{len(ideal)} ideal crossings from {t_start * 1e6:.3f} us at level {k0}")
    result = align(ideal, events)
    for crossing in result.missed:
        progress(f"missed {'up' if crossing.up else 'down'} to {crossing.level} at {crossing.time * 1e6:.3f} us")
    for event in result.extra:
        progress(f"extra {'up' if event.up else 'down'} to {event.level} at {event.time * 1e6:.3f} us")
    return result


def run_events(args):
    t, vectors, events = load(args.raw, ["src"] + EVENT_NODES)
    result = compare(t, vectors, events, args.start, args.level)
    figure("missed_events", len(result.missed))
    figure("extra_events", len(result.extra))
    figure("event_count", len(events))
    if result.worst_error is None:
        raise ValueError("no event matched a crossing, so there is no time error")
    figure("worst_time_error_us", result.worst_error * 1e6)


def run_wake(args):
    t, vectors, events = load(args.raw, ["src", "armed"] + EVENT_NODES + SELECT_BITS)
    armed, k = armed_level(t, vectors)
    source = float(np.interp(armed, t, vectors["src"]))
    legal = legal_state(source, k)
    progress(f"armed at {armed * 1e6:.3f} us with level {k}, source {source:.4f} V, "
          f"{'legal' if legal else 'not a legal state'}")
    result = compare(t, vectors, events, armed, k)
    wrong = len(result.extra) + (0 if legal else 1)
    figure("wrong_events", wrong)
    figure("missed_events", len(result.missed))
    if not result.pairs:
        raise ValueError("no correct event after the release")
    figure("first_event_us", (result.pairs[0][1].time - args.release) * 1e6)


def run_ramp(args):
    progress(f"reading {args.raw}")
    t, vectors = raw.read(args.raw, RAMP_NODES)
    result = ramp_thresholds(t, vectors, args.start)
    progress(f"{len(result.thresholds)} thresholds from {args.start * 1e6:.3f} us")

    # write the table for the mismatch sweep
    if args.table:
        write_table(args.table, result.thresholds)
        progress(f"wrote {args.table}")

    errors = [item.error for item in result.thresholds]
    figure("threshold_error_mv", max(abs(error) for error in errors) * 1e3)
    figure("worst_error_mv", worst(errors) * 1e3)
    for up, name in ((True, "up"), (False, "dn")):
        mean = np.mean([item.error for item in result.thresholds if item.up == up])
        figure(f"offset_{name}_mv", float(mean) * 1e3)
    figure("spurious_edges", result.spurious)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelac.posts.clocked",
                                     description="Print a bench's figures from its raw file.")
    kinds = parser.add_subparsers(dest="kind", required=True)
    command = kinds.add_parser("events")
    command.add_argument("raw")
    command.add_argument("--start", type=float, required=True, help="stimulus start, s")
    command.add_argument("--level", type=int, required=True, help="parked level")
    command.set_defaults(run=run_events)
    command = kinds.add_parser("ramp")
    command.add_argument("raw")
    command.add_argument("--start", type=float, required=True, help="ramp start, s")
    command.add_argument("--table", help="CSV of every threshold")
    command.set_defaults(run=run_ramp)
    command = kinds.add_parser("wake")
    command.add_argument("raw")
    command.add_argument("--release", type=float, required=True, help="power-down release, s")
    command.set_defaults(run=run_wake)
    args = parser.parse_args(argv)

    # check the parked level
    if getattr(args, "level", 0) not in range(TOP + 1):
        parser.error(f"level {args.level} is outside 0 to {TOP}")
    try:
        args.run(args)
    except ValueError as error:
        print(f"onelac.posts.clocked {args.kind}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
