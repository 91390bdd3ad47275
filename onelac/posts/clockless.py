"""Figures of the clockless variant from a raw file"""

import argparse
import sys
from pathlib import Path

import numpy as np

from onelac.lib import cosim

from onelac.lib import raw

from onelac.lib import vcd
from onelac.lib.events import LEVEL_BITS, Event, bus, edges, ideal_crossings, legal_state, match, require
from onelac.lib.report import figure, progress

SELECT = [f"xdut.sel_hi{bit}" for bit in range(5)]
HANDSHAKE = ["ev_req", "ev_ack", "ev_up", "ev_lost", "armed"] + LEVEL_BITS
LOOP = ["xdut.start", "xdut.inc", "xdut.dec", "xdut.en_up", "xdut.en_dn"]
FAULT = "xdut.xctrl.timing_fault"
CONTROL_INPUTS = ["rst_n", "pd_req", "xdut.inc", "xdut.dec", "xdut.done", "xdut.wake_done", "ev_ack",
                  "xdut.grant_step", "xdut.grant_watch", "xdut.grant_offer", "xdut.grant_release"]
CONTROL_OUTPUTS = (SELECT + [f"xdut.sel_lo{bit}" for bit in range(5)] + LOOP[:1] + LOOP[3:]
                   + ["xdut.offer", "xdut.release_req", "xdut.step", "xdut.watch", "xdut.wake_start", "xdut.pd_ana"]
                   + HANDSHAKE)
# The quiet window opens this long after armed rises, once the arming
# handshake has settled: its last edge came 2.7 ns after armed at tt
ARMING = 50e-9
# the host stamps an event on ev_req, and a crossing counts if its event is
# delivered within this time of the window that ideal_crossings gives it
LATENCY = 1e-6


def half_supply(vectors):
    high = max(vectors[name].max() for name in ("ev_req", "armed", "xdut.start"))
    if high < 0.5:
        raise ValueError(f"the control never switched (highest output {high:.3f} V)")
    return high / 2


def load(path, level, more=()):
    """The vectors of a run; at the mixed level also the monitors' flag, printed as a figure."""
    names = ["src"] + HANDSHAKE + SELECT + LOOP + list(more)
    if level == "mixed":
        names += [FAULT] + CONTROL_INPUTS
    names = list(dict.fromkeys(names))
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
        # reset holds the control until rst_n rises, so input edges before that change nothing
        released = edges(t, vectors["rst_n"], half)
        cosim.check(t, vectors, CONTROL_INPUTS, half, log, float(released[0]) if len(released) else 0.0)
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
    watched = ["i(vvddd)"] + CONTROL_INPUTS + CONTROL_OUTPUTS if args.quiet else []
    t, vectors, half = load(args.raw, args.level, watched)
    armed, level = armed_at(t, vectors, half)
    progress(f"armed at {armed * 1e6:.3f} us on level {level}")
    if args.quiet:
        quiet(t, vectors, half, armed, args.quiet, args.level, Path(args.raw).parent)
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


def quiet(t, vectors, half, armed, length, level, folder):
    """Edges on any control node while the input is parked for length after armed, and the vddd current."""
    parked = vectors["src"][0]
    moves = np.nonzero(np.abs(vectors["src"] - parked) > 1e-6)[0]
    moving = t[moves[0]] if len(moves) else t[-1]
    armed += ARMING
    end = armed + length
    if end > moving:
        # the run has no such park, and no quiet figure is printed
        progress(f"quiet not counted: the input moves at {moving * 1e6:.3f} us, before {length * 1e6:.1f} us "
                 f"of quiet from {armed * 1e6:.3f} us")
        return
    found = []
    for name in CONTROL_INPUTS + CONTROL_OUTPUTS:
        for rising in (True, False):
            at = edges(t, vectors[name], half, rising)
            found += [(float(x), name) for x in at[(at > armed) & (at <= end)]]
    nodes = len(CONTROL_INPUTS + CONTROL_OUTPUTS)
    if level == "mixed":
        # every net of the netlist in Icarus, from its value-change dump
        dump = vcd.read(Path(folder) / "onelac_hctrl.vcd")
        nodes += len(dump)
        found += [(at, f"control net {name}") for name, times in dump.items() for at in times if armed < at <= end]
    for at, name in sorted(found)[:10]:
        progress(f"quiet: {name} switched at {at * 1e6:.4f} us")
    progress(f"{nodes} control nodes watched from {armed * 1e6:.3f} us, {ARMING * 1e9:.0f} ns after armed, "
             f"to {end * 1e6:.3f} us")
    figure("quiet_edges", len(found))
    inside = (t > armed) & (t <= end)
    figure("quiet_vddd_na", -float(np.trapezoid(vectors["i(vvddd)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])) * 1e9)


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


def judge_host(t, vectors, half, opened, closed, level, events, lost, label):
    """Delivered events between opened and closed against the loop's trace: counts of each fault."""
    ideal = [crossing for crossing in ideal_crossings(t, vectors["src"], opened, level) if crossing.time <= closed]

    # the loop itself keeps tracking
    trace = [step for step in steps(t, vectors, half) if opened < step.time <= closed]
    missed, extra, _ = compare(ideal, trace, f"{label}level trace")

    # delivered events are the trace's steps, in order, with the gaps flagged
    flags = {id(event): flag for event, flag in zip(events, lost)}
    events = [event for event in events if opened < event.time <= closed]

    def same(step, event):
        return step.level == event.level and step.up == event.up and step.time <= event.time
    _, wrong, pairs = match(trace, events, same)
    for event in wrong:
        progress(f"{label}wrong {'up' if event.up else 'down'} to {event.level} at {event.time * 1e6:.3f} us")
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
            progress(f"{label}gap before {event.level} at {event.time * 1e6:.3f} us without ev_lost")
        if flag and not gap and previous is not None:
            flagged_without_gap += 1
            progress(f"{label}ev_lost on {event.level} at {event.time * 1e6:.3f} us without a gap")
        previous = index
    return {"trace_missed": len(missed), "trace_extra": len(extra), "wrong_events": len(wrong), "gaps": gaps,
            "unflagged_gaps": unflagged, "false_flags": flagged_without_gap, "delivered_events": len(events)}


def slow_host(args):
    """Every gap in the delivered events flagged on the event after it, and no flag without a gap."""
    t, vectors, half = load(args.raw, args.level)
    armed, level = armed_at(t, vectors, half)
    events, lost = requests(t, vectors, half)
    found = judge_host(t, vectors, half, armed, t[-1], level, events, lost, "")
    for name in ["trace_missed", "trace_extra", "wrong_events", "gaps", "unflagged_gaps", "false_flags",
                 "delivered_events"]:
        figure(name, found[name])


def power_down(args):
    """Power-down with a handshake open: that handshake ends, no event until armed again, events right on both sides."""
    t, vectors, half = load(args.raw, args.level, ["pd_req"])
    armed, level = armed_at(t, vectors, half)
    asserted = edges(t, vectors["pd_req"], half)
    released = edges(t, vectors["pd_req"], half, rising=False)
    asserted, released = asserted[asserted > armed], released[released > armed]
    if not len(asserted) or not len(released) or released[0] < asserted[0]:
        raise ValueError("power-down is not asserted and released after the macro first arms")
    asserted, released = float(asserted[0]), float(released[0])
    progress(f"armed at {armed * 1e6:.3f} us on level {level}; power-down from {asserted * 1e6:.3f} "
             f"to {released * 1e6:.3f} us")

    # the case needs a handshake open as power-down is asserted
    request = np.interp(asserted, t, vectors["ev_req"]) > half
    acknowledged = np.interp(asserted, t, vectors["ev_ack"]) > half
    if not request or acknowledged:
        raise ValueError(f"no handshake open at {asserted * 1e6:.3f} us: ev_req "
                         f"{'high' if request else 'low'}, ev_ack {'high' if acknowledged else 'low'}")
    ack = edges(t, vectors["ev_ack"], half)
    ack = ack[ack > asserted]
    fall = edges(t, vectors["ev_req"], half, rising=False)
    fall = fall[fall > ack[0]] if len(ack) else fall[:0]
    # ev_req falls within a few gate delays of the acknowledge
    ended = len(ack) > 0 and len(fall) > 0 and fall[0] - ack[0] < 100e-9
    if ended:
        progress(f"the open handshake: ev_ack at {ack[0] * 1e6:.4f} us, ev_req low "
                 f"{(fall[0] - ack[0]) * 1e9:.2f} ns later")
    figure("request_left_high", 0 if ended else 1)

    # armed again, and nothing delivered in between
    again = edges(t, vectors["armed"], half)
    again = again[again > released]
    if not len(again):
        raise ValueError("armed does not rise again after the release")
    again = float(again[0])
    figure("rearm_us", (again - released) * 1e6)
    events, lost = requests(t, vectors, half)
    between = [event for event in events if asserted < event.time <= again]
    for event in between:
        progress(f"event while powered down or waking: {event.level} at {event.time * 1e6:.3f} us")

    # events on both sides, as the slow host's are judged
    before = judge_host(t, vectors, half, armed, asserted, level, events, lost, "before: ")
    after = judge_host(t, vectors, half, again, t[-1], bus(t, vectors, SELECT, again, half), events, lost,
                       "after: ")
    progress(f"delivered {before['delivered_events']} events before power-down and {after['delivered_events']} after")
    if not after["delivered_events"]:
        raise ValueError("no event delivered after the macro armed again")
    figure("wrong_events", before["wrong_events"] + after["wrong_events"] + len(between))
    figure("unflagged_gaps", before["unflagged_gaps"] + after["unflagged_gaps"])
    figure("false_flags", before["false_flags"] + after["false_flags"])
    figure("trace_missed", before["trace_missed"] + after["trace_missed"])


def power(args):
    """vdda and reference power over one period of the input, and the tracking figures of the same run."""
    tracking(args)
    t, vectors = raw.read(args.raw, ["src", "i(vvdda)", "i(vrh)", "v(vdda)"])
    require(vectors, ["src", "i(vvdda)", "i(vrh)", "v(vdda)"])
    moves = np.nonzero(np.abs(vectors["src"] - vectors["src"][0]) > 1e-6)[0]
    if not len(moves):
        raise ValueError("the input never moves")
    opened = t[moves[0]]
    closed = opened + args.period
    if closed > t[-1]:
        raise ValueError(f"the run ends at {t[-1] * 1e6:.3f} us, before one period from {opened * 1e6:.3f} us")
    inside = (t >= opened) & (t <= closed)

    def mean(values):
        return float(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    # the sources' currents flow into their positive nodes, as ngspice gives them
    supply = -mean(vectors["v(vdda)"] * vectors["i(vvdda)"])
    reference = -mean(args.vrefh * vectors["i(vrh)"])
    progress(f"from {opened * 1e6:.3f} to {closed * 1e6:.3f} us: vdda {supply * 1e6:.2f} uW, "
             f"vrefh {reference * 1e6:.2f} uW")
    figure("power_uw", (supply + reference) * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelac.posts.clockless", description=__doc__)
    kinds = parser.add_subparsers(dest="kind", required=True)
    command = kinds.add_parser("tracking")
    command.add_argument("raw")
    command.add_argument("--quiet", type=float, default=0,
                         help="count edges on the control's nodes for this long after armed, where the run "
                              "parks the input that long")
    command.set_defaults(run=tracking)
    command = kinds.add_parser("wake")
    command.add_argument("raw")
    command.add_argument("--release", type=float, required=True, help="power-down release, s")
    command.add_argument("--parked", action="store_true", help="the input crosses no threshold")
    command.set_defaults(run=wake)
    command = kinds.add_parser("slowhost")
    command.add_argument("raw")
    command.set_defaults(run=slow_host)
    command = kinds.add_parser("powerdown")
    command.add_argument("raw")
    command.set_defaults(run=power_down)
    command = kinds.add_parser("power")
    command.add_argument("raw")
    command.add_argument("--period", type=float, default=100e-6, help="the input's period, s")
    command.add_argument("--vrefh", type=float, default=0.5, help="the upper reference's source, V")
    command.add_argument("--quiet", type=float, default=0)
    command.set_defaults(run=power)
    for command in kinds.choices.values():
        command.add_argument("--level", choices=["mixed", "cells"], required=True,
                             help="the control as the annotated netlist in Icarus, or as the kit's transistor cells")
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except ValueError as error:
        print(f"onelac.posts.clockless {args.kind}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
