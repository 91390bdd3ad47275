"""Figures of the offer mutex's arbitration testbench"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from onelac.lib import raw
from onelac.lib.events import edges
from onelac.writers.clockless_delays import _group as liberty_group
from onelac.writers.clockless_netlist import NetlistError, cell_pins
from onelac.lib.report import figure, progress

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
GRANTS = ("grant_offer", "grant_release")
LEVEL_BITS = [f"ev_level{bit}" for bit in range(5)]
NODES = ["vddd", "rst_n", "level_clock", "r1", "r2", "race_ack", "grant_offer", "grant_release", "ev_req",
         "ev_ack", "ev_up", "ev_lost", "xreg.full"] + LEVEL_BITS + [f"level{bit}" for bit in range(5)]
LIBERTY_KINDS = {"tt": "typ", "ss": "slow", "ff": "fast"}
# the raced step goes up to 16 and the next one back down to 15
RACED = (16, True)
NEXT = (15, False)
# Each request's arrival at the mutex is timed where it crosses this fraction
# of the supply, below the NAND inputs' switching point: at half the supply
# the deciding mutex's kickback slowed the losing request's edge, so the
# offset measured there moved up to 7.1 ps for a planned 4 ps at fast_hot,
# where at 30 % it moved 3.3 to 5.4 ps at every corner run.
ARRIVAL = 0.3
# a sampled bit must lie outside this band of the supply
BAND = (0.2, 0.8)
# the swept offset steps by 5 ps, and a step this much longer is a gap
STEP_TOLERANCE = 0.5e-12


class Table:
    """One Liberty constraint table, indexed by the data and the clock transition."""

    def __init__(self, data_index, clock_index, values):
        self.data_index, self.clock_index, self.values = data_index, clock_index, values

    def at(self, data_slew, clock_slew):
        rows = [np.interp(clock_slew, self.clock_index, row) for row in self.values]
        return float(np.interp(data_slew, self.data_index, rows))


def numbers(text):
    return np.array([float(word) for word in re.split(r"[,\s]+", text.strip()) if word])


def body(text, start):
    """The text inside the braces that open at text[start]."""
    try:
        return liberty_group(text, start)[0]
    except NetlistError as error:
        raise ValueError(str(error)) from None


def groups(text, kind):
    for match in re.finditer(rf"\b{kind}\s*\(\s*\"?([^\")]*?)\"?\s*\)\s*\{{", text):
        yield match.group(1), body(text, match.end() - 1)


def attribute(text, name):
    match = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", text)
    return match.group(1).strip() if match else None


def liberty_path(process, supply):
    """The kit's Liberty of the corner's process whose supply is nearest the run's."""
    kind = LIBERTY_KINDS.get(process)
    if kind is None:
        raise ValueError(f"no Liberty of the kit for process {process}")
    found = {}
    for path in (STDCELL / "lib").glob(f"sg13g2_stdcell_{kind}_*.lib"):
        match = re.fullmatch(rf"sg13g2_stdcell_{kind}_(\d+)p(\d+)V_m?\d+C\.lib", path.name)
        if match:
            found[path] = float(f"{match[1]}.{match[2]}")
    if not found:
        raise ValueError(f"no {kind} Liberty in {STDCELL / 'lib'}")
    return min(found, key=lambda path: abs(found[path] - supply))


def constraints(path, cell):
    """Setup and hold tables of a flip-flop's D against its rising CLK, in seconds, by D's direction."""
    text = Path(path).read_text()
    if attribute(text, "time_unit") != "1ns":
        raise ValueError(f"{path}: time unit {attribute(text, 'time_unit')}, not 1ns")
    templates = {name: inner for name, inner in groups(text, "lu_table_template")}
    cells = {name: inner for name, inner in groups(text, "cell") if name == cell}
    if cell not in cells:
        raise ValueError(f"{path}: no cell {cell}")
    pins = {name: inner for name, inner in groups(cells[cell], "pin") if name == "D"}
    if "D" not in pins:
        raise ValueError(f"{path}: {cell} has no pin D")

    # read both directions of setup_rising and hold_rising
    found = {}
    for _, timing in groups(pins["D"], "timing"):
        kind = attribute(timing, "timing_type")
        if attribute(timing, "related_pin") != "CLK" or kind not in ("setup_rising", "hold_rising"):
            continue
        for direction in ("rise", "fall"):
            for template, inner in groups(timing, f"{direction}_constraint"):
                found[kind.split("_")[0], direction == "rise"] = table(inner, templates.get(template), path)
    missing = [f"{kind} {'rise' if rising else 'fall'}" for kind in ("setup", "hold") for rising in (True, False)
               if (kind, rising) not in found]
    if missing:
        raise ValueError(f"{path}: {cell} pin D lacks {', '.join(missing)}")
    return found


def table(inner, template, path):
    variables = [attribute(template or "", f"variable_{axis}") for axis in (1, 2)]
    index = {}
    for axis in (1, 2):
        match = re.search(rf"\bindex_{axis}\s*\(\s*\"([^\"]*)\"", inner) or \
            re.search(rf"\bindex_{axis}\s*\(\s*\"([^\"]*)\"", template or "")
        if not match:
            raise ValueError(f"{path}: a constraint table has no index_{axis}")
        index[axis] = numbers(match.group(1)) * 1e-9
    values = re.search(r"\bvalues\s*\((.*?)\)\s*;", inner, re.S)
    if not values:
        raise ValueError(f"{path}: a constraint table has no values")
    rows = np.array([numbers(row) for row in re.findall(r"\"([^\"]*)\"", values.group(1))]) * 1e-9
    if rows.shape != (len(index[1]), len(index[2])):
        raise ValueError(f"{path}: a constraint table is {rows.shape}, its indices {len(index[1])} by {len(index[2])}")
    if variables == ["constrained_pin_transition", "related_pin_transition"]:
        return Table(index[1], index[2], rows)
    if variables == ["related_pin_transition", "constrained_pin_transition"]:
        return Table(index[2], index[1], rows.T)
    raise ValueError(f"{path}: constraint table variables {variables}")


def grant_flops(netlist, cells_spice):
    """The flip-flops of the register that a grant clocks: instance, cell, clock net and data net."""
    pins = cell_pins(Path(cells_spice).read_text())
    instances = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell = words[-1]
        if cell not in pins:
            raise ValueError(f"{netlist}: {words[0]} is a {cell}, which is not a kit cell")
        instances.append((words[0], cell, dict(zip(pins[cell], words[1:]))))

    # follow each grant through its clock buffers
    roots = {grant: grant for grant in GRANTS}
    grown = True
    while grown:
        grown = False
        for _, cell, nodes in instances:
            if cell.startswith("sg13g2_buf_") and nodes.get("A") in roots and nodes.get("X") not in roots:
                roots[nodes["X"]] = roots[nodes["A"]]
                grown = True

    flops = [(instance, cell, nodes["CLK"], nodes["D"]) for instance, cell, nodes in instances
             if "CLK" in nodes and "D" in nodes and nodes["CLK"] in roots]
    if not flops:
        raise ValueError(f"{netlist}: no flip-flop is clocked by a grant")
    return flops


def crossing_after(t, v, level, after, rising=True):
    found = edges(t, v, level, rising)
    found = found[found > after]
    if not len(found):
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after * 1e9:.3f} ns")
    return float(found[0])


def transition(t, v, supply, at, rising):
    """The 20 to 80 % time of the edge that crosses half the supply at the given time."""
    low = edges(t, v, BAND[0] * supply, rising)
    high = edges(t, v, BAND[1] * supply, rising)
    before, after = (low, high) if rising else (high, low)
    before, after = before[before <= at], after[after >= at]
    if not len(before) or not len(after):
        raise ValueError(f"the edge at {at * 1e9:.3f} ns does not span 20 to 80 % of the supply")
    return float(after[0] - before[-1])


def sample(t, vectors, at, supply):
    """The event on the bus at a time, or None where a bit lies between the logic levels."""
    bits = []
    for name in LEVEL_BITS + ["ev_up", "ev_lost"]:
        value = np.interp(at, t, vectors[name]) / supply
        if BAND[0] < value < BAND[1]:
            return None
        bits.append(bool(value > 0.5))
    level = sum(int(bit) << index for index, bit in enumerate(bits[:5]))
    return level, bits[5], bits[6]


def deliveries(t, vectors, supply, start, end):
    """Each request that rises in a window, read as it rises and again as it is acknowledged."""
    half = supply / 2
    requests = edges(t, vectors["ev_req"], half)
    acknowledges = edges(t, vectors["ev_ack"], half)
    found = []
    for rise in requests[(requests >= start) & (requests < end)]:
        later = acknowledges[acknowledges > rise]
        read = min(float(later[0]) if len(later) else t[-1], end)
        first, last = sample(t, vectors, rise, supply), sample(t, vectors, read, supply)
        found.append(first if first == last else None)
    return found


def judge(case, found, expected_sets):
    for name, expected in expected_sets.items():
        if found == expected:
            return name
    progress(f"case {case}: delivered {found}, which is neither outcome")
    return None


def check_flops(t, vectors, supply, flops, tables, start, held=()):
    """Setup and hold margins of each grant-clocked flip-flop at every rising clock edge after reset.

    Clock edges inside a held window (a reset, which clears the flops whatever
    their clock and data) are left out.
    """
    half = supply / 2
    margins = []
    for instance, cell, clock, data in flops:
        clock_edges = edges(t, vectors[clock], half)
        clock_edges = [edge for edge in clock_edges[clock_edges > start]
                       if not any(low <= edge <= high for low, high in held)]
        data_rises = edges(t, vectors[data], half)
        data_falls = edges(t, vectors[data], half, rising=False)
        data_edges = sorted([(float(at), True) for at in data_rises if at > start] +
                            [(float(at), False) for at in data_falls if at > start])
        setup, hold = tables[cell]["setup"], tables[cell]["hold"]
        for edge in clock_edges:
            clock_slew = transition(t, vectors[clock], supply, edge, True)
            before = [item for item in data_edges if item[0] <= edge]
            after = [item for item in data_edges if item[0] > edge]
            if before:
                at, rising = before[-1]
                need = setup[rising].at(transition(t, vectors[data], supply, at, rising), clock_slew)
                margins.append(("setup", instance, data, float(edge), edge - at - need))
            if after:
                at, rising = after[0]
                need = hold[rising].at(transition(t, vectors[data], supply, at, rising), clock_slew)
                margins.append(("hold", instance, data, float(edge), at - edge - need))
    return margins


def run(args):
    path = Path(args.folder) / "arbitration.raw"
    progress(f"reading {path}")
    flops = grant_flops(args.netlist, STDCELL / "spice" / "sg13g2_stdcell.spice")
    inner = {net: net if net in GRANTS else f"xreg.{net}" for _, _, clock, data in flops for net in (clock, data)}
    t, vectors = raw.read(path, NODES + sorted(set(inner.values()) - set(NODES)))
    supply = float(np.median(vectors["vddd"]))
    half = supply / 2
    progress(f"{len(t)} points to {t[-1] * 1e9:.2f} ns, supply {supply:.3f} V")

    # read the Liberty of the nearest corner
    library = liberty_path(args.process, args.supply)
    progress(f"setup and hold from {library.name}")
    tables = {}
    for cell in sorted({cell for _, cell, _, _ in flops}):
        found = constraints(library, cell)
        tables[cell] = {kind: {rising: found[kind, rising] for rising in (True, False)} for kind in ("setup", "hold")}
    flops = [(instance, cell, inner[clock], inner[data]) for instance, cell, clock, data in flops]
    progress(f"{len(flops)} flip-flops clocked by a grant: {', '.join(instance for instance, *_ in flops)}")

    # Split the run into cases at their resets. Each case fills the register
    # with its first step, races the acknowledge against its second step's
    # offer, and offers a third step.
    resets = edges(t, vectors["rst_n"], half)
    clocks = edges(t, vectors["level_clock"], half)
    races = edges(t, vectors["race_ack"], half)
    cases = len(races)
    if cases == 0 or len(resets) != cases or len(clocks) != 3 * cases:
        raise ValueError(f"{len(resets)} resets, {len(clocks)} level steps and {cases} acknowledges, where each "
                         "case needs one reset and three steps")
    reset = float(resets[0])
    bounds = [clocks[3 * case + 1] for case in range(cases)]
    # a case ends where the next reset begins, whose release request the
    # parity bits make while they clear
    falls = edges(t, vectors["rst_n"], half, rising=False)
    ends = [float(falls[falls > resets[case]][0]) for case in range(cases - 1)] + [t[-1]]

    # each case's first step must fill the register
    wrong = 0
    for case in range(cases):
        first = deliveries(t, vectors, supply, resets[case], bounds[case])
        if first != [NEXT + (False,)]:
            progress(f"case {case}: the first step delivered {first}, not {NEXT + (False,)}")
            wrong += 1

    # judge each case and time its offset at the mutex
    offsets, outcomes = [], []
    for case in range(cases):
        start, end = bounds[case], ends[case]
        offer = crossing_after(t, vectors["r1"], ARRIVAL * supply, start)
        release = crossing_after(t, vectors["r2"], ARRIVAL * supply, races[case])
        offset = release - offer
        found = deliveries(t, vectors, supply, start, end)
        outcome = judge(case, found, {"loaded": [RACED + (False,), NEXT + (False,)],
                                      "dropped": [NEXT + (True,)]})
        inside = (t >= start) & (t < end)
        both = np.any((vectors["grant_offer"][inside] > half) & (vectors["grant_release"][inside] > half))
        offered = len([at for at in edges(t, vectors["grant_offer"], half) if start <= at < end])
        released = len([at for at in edges(t, vectors["grant_release"], half) if start <= at < end])
        if both:
            progress(f"case {case}: both grants high at once")
            outcome = None
        if outcome and (offered, released) != (2, 3 if outcome == "loaded" else 2):
            progress(f"case {case}: {offered} offers and {released} releases granted for a {outcome} event")
            outcome = None
        progress(f"case {case}: release_req {offset * 1e12:+.1f} ps after the offer, "
                 f"{outcome or 'wrong'}, delivered {found}")
        offsets.append(offset)
        outcomes.append(outcome)
        wrong += outcome is None

    # check the sweep: both outcomes, each alone at its end
    loaded = [offset for offset, outcome in zip(offsets, outcomes) if outcome == "loaded"]
    dropped = [offset for offset, outcome in zip(offsets, outcomes) if outcome == "dropped"]
    order = np.argsort(offsets)
    ends = [outcomes[index] for index in order[:2]] + [outcomes[index] for index in order[-2:]]
    missed = not loaded or not dropped or ends != ["loaded", "loaded", "dropped", "dropped"]
    if missed:
        progress("the sweep does not run from loads alone to drops alone, so it missed the decision span")
    steps = np.diff(np.array(offsets)[order])

    # check setup and hold behind the mutex
    held = [(float(fall), float(resets[resets > fall][0])) for fall in falls]
    margins = check_flops(t, vectors, supply, flops, tables, reset, held)
    if not margins:
        raise ValueError("no flip-flop clocked by a grant saw its data move")
    violations = [item for item in margins if item[4] < 0]
    for kind, instance, data, edge, margin in violations:
        progress(f"{kind} violated by {instance} (D {data}) at {edge * 1e9:.3f} ns: margin {margin * 1e12:.1f} ps")
    least = {}
    for kind in ("setup", "hold"):
        chosen = min((item for item in margins if item[0] == kind), key=lambda item: item[4])
        least[kind] = chosen[4]
        progress(f"least {kind} margin {chosen[4] * 1e12:.1f} ps at {chosen[1]} (D {chosen[2]}), "
                 f"clock at {chosen[3] * 1e9:.3f} ns")

    # time the level and full against the grants that load them
    level_leads = []
    for clock in clocks:
        offered = crossing_after(t, vectors["grant_offer"], half, clock)
        moves = [at for bit in range(5) for rising in (True, False)
                 for at in edges(t, vectors[f"level{bit}"], half, rising) if at < offered]
        level_leads.append(offered - max(moves))
    full_leads = []
    for case, outcome in enumerate(outcomes):
        if outcome == "loaded":
            offered = crossing_after(t, vectors["grant_offer"], half, bounds[case])
            full_leads.append(offered - crossing_after(t, vectors["xreg.full"], half, bounds[case], rising=False))

    figure("cases", cases)
    figure("wrong_cases", wrong)
    figure("loaded_cases", len(loaded))
    figure("dropped_cases", len(dropped))
    figure("span_missed", int(missed))
    figure("offset_low_ps", min(offsets) * 1e12)
    figure("offset_high_ps", max(offsets) * 1e12)
    figure("offset_step_ps", float(steps.max()) * 1e12 if len(steps) else 0.0)
    figure("offset_gaps", int(np.sum(steps > args.step + STEP_TOLERANCE)))
    if loaded:
        figure("last_load_ps", max(loaded) * 1e12)
    if dropped:
        figure("first_drop_ps", min(dropped) * 1e12)
    figure("setup_hold_violations", len(violations))
    figure("least_setup_margin_ps", least["setup"] * 1e12)
    figure("least_hold_margin_ps", least["hold"] * 1e12)
    figure("level_lead_ps", min(level_leads) * 1e12)
    if full_leads:
        figure("full_lead_ps", min(full_leads) * 1e12)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelac.posts.clockless_arbitration", description=__doc__)
    parser.add_argument("folder", help="the run's folder, holding arbitration.raw")
    parser.add_argument("--netlist", required=True, help="the register's netlist of kit cells")
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS", ""), help="tt, ss or ff")
    parser.add_argument("--supply", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "nan")),
                        help="logic supply of the run, V")
    parser.add_argument("--step", type=float, default=5e-12, help="offset step of the sweep, s")
    args = parser.parse_args(argv)
    try:
        if not np.isfinite(args.supply):
            raise ValueError("no logic supply given (--supply or SIGNOFF_VDDD)")
        run(args)
    except (ValueError, OSError, NetlistError) as error:
        print(f"onelac.posts.clockless_arbitration: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
