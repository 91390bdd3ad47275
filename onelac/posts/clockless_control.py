"""The handshake control alone: its transistor cells (T) against its annotated netlist (M)

benches/control.sp drives two copies of the control with the same stimulus and
the same transistor latch, mutexes, delays and host. Every node of the control
must switch the same way in both copies, and each interval below, from a cause
to the control's answer, is compared copy against copy:

    error = |interval_M - interval_T| / interval_T
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from onelac.lib import cosim

from onelac.lib import raw
from onelac.lib.events import edges
from onelac.lib.report import figure, progress

SELECTS = [f"sel_{side}{bit}" for side in ("hi", "lo") for bit in range(5)]
LEVELS = [f"ev_level{bit}" for bit in range(5)]
# the control's nodes whose edges must match, copy against copy
CONTROL = (["inc", "dec", "step", "grant_step", "start", "done", "en_up", "en_dn", "offer", "grant_offer",
            "release_req", "grant_release", "ev_req", "ev_ack", "armed", "ev_up", "ev_lost"] + SELECTS + LEVELS)
# the inputs of the annotated netlist, which a step back of the co-simulation can delay
INPUTS = ["rst_n", "pd", "inc", "dec", "done", "wake_done", "ev_ack", "grant_step", "grant_watch",
          "grant_offer", "grant_release"]
FAULT = "xm.timing_fault"
COPIES = ("t", "m")


def node(copy, name):
    """The raw file's name of a node of one copy: the comparators' wires are inside its rig."""
    return f"xr{copy}.{name}" if name in ("upbuf", "dnbuf") else f"{copy}_{name}"


class Copy:
    """The rising and falling edges of every node of one copy."""

    def __init__(self, t, vectors, copy, half, after=0.0):
        self.t, self.vectors, self.copy, self.half, self.after = t, vectors, copy, half, after
        self.cache = {}

    def edges(self, name, rising):
        key = name, rising
        if key not in self.cache:
            found = edges(self.t, self.vectors[node(self.copy, name)], self.half, rising)
            self.cache[key] = found[found > self.after]
        return self.cache[key]

    def any_edge(self, names):
        found = [self.edges(name, rising) for name in names for rising in (True, False)]
        return np.sort(np.concatenate(found))

    def level(self, names, at):
        return sum(int(np.interp(at, self.t, self.vectors[node(self.copy, name)]) > self.half) << bit
                   for bit, name in enumerate(names))


def next_after(times, at):
    later = times[times > at]
    return float(later[0]) if len(later) else None


def pairs(causes, effects):
    """Each cause with the first effect after it, the cause's time and the interval."""
    found = []
    for cause in causes:
        effect = next_after(effects, cause)
        if effect is not None:
            found.append((float(cause), effect - cause))
    return found


def intervals(copy):
    """The control's intervals of one copy, by name, each a list of (cause time, interval)."""
    inc, dec = copy.edges("inc", True), copy.edges("dec", True)
    decisions = np.sort(np.concatenate([inc, dec]))
    selects = copy.any_edge(SELECTS)
    offers = copy.edges("grant_offer", True)
    enables = np.sort(np.concatenate([copy.edges("en_up", True), copy.edges("en_dn", True)]))

    # the select edge that answers each decision, and the offer that follows it
    first_selects = [decision + interval for decision, interval in pairs(decisions, selects)]

    # An offer that found the release granted waits for it: from the release's
    # grant, the control withdraws its release request, and the mutex then
    # grants the offer
    waited = []
    release_rise, release_fall = copy.edges("grant_release", True), copy.edges("grant_release", False)
    for request in copy.edges("offer", True):
        began = release_rise[release_rise < request]
        if not len(began):
            continue
        ended = next_after(release_fall, began[-1])
        if ended is not None and ended > request:
            grant = next_after(offers, ended)
            if grant is not None:
                waited.append((float(began[-1]), grant - began[-1]))

    return {
        "comparator_to_inc": pairs(copy.edges("upbuf", True), inc),
        "comparator_to_dec": pairs(copy.edges("dnbuf", True), dec),
        "decision_to_select": pairs(decisions, selects),
        "select_to_offer": pairs(np.array(first_selects), offers),
        "release_to_offer": waited,
        "done_to_enables": pairs(copy.edges("done", True), enables),
        "ack_to_request_fall": pairs(copy.edges("ev_ack", True), copy.edges("ev_req", False)),
    }


def sequence_mismatches(copies):
    """Nodes whose edges differ in number or direction between the copies."""
    found = []
    for name in CONTROL:
        counts = [(len(copy.edges(name, True)), len(copy.edges(name, False))) for copy in copies]
        if counts[0] != counts[1]:
            found.append(f"{name}: {counts[0][0]} rising and {counts[0][1]} falling edges as transistors, "
                         f"{counts[1][0]} and {counts[1][1]} in the netlist")
    return found


def deliveries(copy):
    """The level of each delivered event, read halfway from ev_req rising to ev_ack rising."""
    acks = copy.edges("ev_ack", True)
    found = []
    for rise in copy.edges("ev_req", True):
        ack = next_after(acks, rise)
        middle = (rise + (ack if ack is not None else copy.t[-1])) / 2
        found.append((copy.level(LEVELS, middle), copy.level(["ev_up"], middle), copy.level(["ev_lost"], middle)))
    return found


def compare(folder):
    path = Path(folder) / "control.raw"
    progress(f"reading {path}")
    names = ["vddd", FAULT] + [node(copy, name) for copy in COPIES
                               for name in CONTROL + ["upbuf", "dnbuf", "rst_n", "pd", "wake_done", "grant_watch"]]
    t, vectors = raw.read(path, names)
    supply = float(np.median(vectors["vddd"]))
    half = supply / 2
    progress(f"{len(t)} points to {t[-1] * 1e9:.1f} ns, supply {supply:.3f} V")
    # Compare from the release of reset: before it the netlist's outputs come
    # up from Icarus's initial state while the transistors start from their
    # operating point
    releases = [edges(t, vectors[node(copy, "rst_n")], half) for copy in COPIES]
    if any(len(release) != 1 for release in releases):
        raise ValueError(f"each copy's reset must be released once: {[len(release) for release in releases]} edges")
    after = max(float(release[0]) for release in releases)
    progress(f"compared from the release of reset at {after * 1e9:.2f} ns")
    copies = [Copy(t, vectors, copy, half, after) for copy in COPIES]

    armed = [copy.edges("armed", True) for copy in copies]
    if any(len(edge) != 1 for edge in armed):
        raise ValueError(f"each copy must arm once: {[len(edge) for edge in armed]} arming edges")
    progress(f"armed at {armed[0][0] * 1e9:.2f} ns as transistors, {armed[1][0] * 1e9:.2f} ns in the netlist")

    mismatches = sequence_mismatches(copies)
    for line in mismatches:
        progress(f"edges differ on {line}")
    delivered = [deliveries(copy) for copy in copies]
    progress(f"delivered (level, up, lost) as transistors {delivered[0]}")
    if delivered[0] != delivered[1]:
        progress(f"delivered (level, up, lost) in the netlist {delivered[1]}")
        mismatches.append("delivered events")
    if mismatches:
        raise ValueError("the two copies of the control did not switch alike, so their intervals do not pair")
    if not delivered[0]:
        raise ValueError("no event was delivered")

    # pair each interval of T with the same one of M
    found = [intervals(copy) for copy in copies]
    worst, count = 0.0, 0
    for name in found[0]:
        own, other = found[0][name], found[1][name]
        if not own:
            raise ValueError(f"the bench shows no {name.replace('_', ' ')} interval")
        if len(own) != len(other):
            raise ValueError(f"{len(own)} {name} intervals as transistors and {len(other)} in the netlist")
        for (at, t_interval), (_, m_interval) in zip(own, other):
            error = abs(m_interval - t_interval) / t_interval * 100
            progress(f"{name} at {at * 1e9:8.2f} ns: {t_interval * 1e9:8.3f} ns as transistors, "
                     f"{m_interval * 1e9:8.3f} ns in the netlist, {error:5.1f} %")
            worst = max(worst, error)
            count += 1

    fault = vectors[FAULT]
    fired = edges(t, fault, half)
    if len(fired) or fault[0] > half:
        progress(f"a flip-flop's timing check fired at {(fired[0] if len(fired) else 0) * 1e9:.2f} ns (see run.log)")
    figure("intervals", count)
    figure("worst_error_pct", worst)
    figure("events", len(delivered[0]))
    figure("timing_faults", int(len(fired) > 0 or fault[0] > half))
    cosim.check(t, vectors, [node("m", name) for name in INPUTS], half, Path(folder) / "run.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("compare", help="figures of one run of benches/control.sp")
    one.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        compare(args.folder)
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
