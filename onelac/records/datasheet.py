"""Datasheet tables: comparator noise, input kickback and source impedance"""

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from onelac.lib import raw
from onelac.lib.events import LSB, SELECT_BITS, bus, edges, logic_half
from onelac.records.sweep import origin, progress

SCRIPT = "onelac/records/datasheet.py"
NETLIST = ("The runs simulate the extracted window core (onelac_window, capacitance only) with the string, "
           "the trees, the bias and the level shifter as schematics.")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
CORNERS = ["tt", "slow_cold", "fast_hot"]
SETTLE_BAND = 0.5e-3
BEFORE_EDGE = 5e-9
LONGEST = 2e-6
BLANKING = 250e-9
SOURCE_BAND = 1e-3


class Kick(NamedTuple):
    time: float
    before: int
    after: int
    low: float
    high: float
    settle: float
    settled: bool


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def settings(run):
    """Corner and parameters of one run, from its folder's name and the deck that signoff wrote."""
    path = Path(run) / "run.sp"
    parameters = {}
    for line in path.read_text(errors="replace").splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", line[6:]):
                parameters[name.lower()] = value

    # signoff names a run CORNER or CORNER_NAME_VALUE..., in the order of --at
    name = Path(run).name
    cuts = [name.find(f"_{key}_") for key in list(parameters) + ["vdd", "temp"] if f"_{key}_" in name]
    return name[:min(cuts)] if cuts else name, parameters


def corner_order(corner):
    return (CORNERS.index(corner), "") if corner in CORNERS else (len(CORNERS), corner)


def figures(path):
    found = {}
    if not Path(path).exists():
        return found
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def runs(folder, bench):
    path = Path(folder) / "spec" / bench
    if not path.is_dir():
        raise ValueError(f"{path} is missing, so the sweep did not run")
    found = sorted(run for run in path.iterdir() if run.is_dir())
    if not found:
        raise ValueError(f"{path} holds no runs")
    return found


def log10_tail(z):
    """log10 of the Gaussian upper tail Q(z), also where Q underflows."""
    if z < 30:
        return math.log10(0.5 * math.erfc(z / math.sqrt(2)))
    series = 1 - 1 / z ** 2 + 3 / z ** 4 - 15 / z ** 6
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def rate_text(log_rate):
    if log_rate > -3:
        return f"{10 ** log_rate:.3g}"
    return f"1e{math.floor(log_rate):d}"


def half_name(parameters):
    return "lower" if spice_number(parameters.get("polarity", "1")) < 0 else "upper"


def ohms_text(ohms):
    if ohms >= 1e6:
        return f"{ohms / 1e6:.3g} MOhm"
    return f"{ohms / 1e3:.3g} kOhm"


def table(head, lines):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + lines


def noise(args):
    lines = ["# Comparator noise", "", origin("make noise", SCRIPT), "",
             f"Each corner is one run of benches/noise.sp by `{args.command}`. {NETLIST}", "",
             "Both trees hold the mid-scale window (k = 16), so the upper comparator compares with T(17) and the "
             "lower one with T(15), and the input comes through 1 kOhm. The input is set to each comparator's trip "
             "point, where its second stage crosses vdda/2, and .noise gives the noise at that stage's output "
             "referred to the input source. Each comparator's band runs from 1 Hz to 1/(2 td), where td is its delay "
             "on a 12.57 mV/us ramp in the same run, and the noise of the 1 kOhm source, the string, the tree and the "
             "bias is included.", ""]
    head = ["Corner", "Comparator", "Delay (ns)", "Band (MHz)", "Input noise (uV rms)",
            "First stage alone (uV rms)", "Trip against its tap (mV)",
            "False events per second, 1 LSB away", "Same, half an LSB away"]
    rows, checks = [], []
    for run in sorted(runs(args.folder, "noise"), key=lambda run: corner_order(settings(run)[0])):
        corner, _ = settings(run)
        found = figures(run / "run.log")
        for side, name in (("up", "upper"), ("dn", "lower")):
            keys = [f"delay_{side}_ns", f"band_{side}_mhz", f"noise_{side}_uv", f"noise_{side}_stage1_uv",
                    f"trip_{side}_mv"]
            missing = [key for key in keys if key not in found]
            if missing:
                raise ValueError(f"{run}: no {', '.join(missing)} in run.log, so the run failed")
            sigma = found[f"noise_{side}_uv"] * 1e-6
            looks = 2 * found[f"band_{side}_mhz"] * 1e6
            rates = [math.log10(looks) + log10_tail(distance / sigma) for distance in (LSB, LSB / 2)]
            progress(f"{corner} {name}: {sigma * 1e6:.1f} uV rms, 1 LSB is {LSB / sigma:.0f} sigma")
            rows.append((corner, name, f"{found[f'delay_{side}_ns']:.1f}", f"{found[f'band_{side}_mhz']:.2f}",
                         f"{sigma * 1e6:.1f}", f"{found[f'noise_{side}_stage1_uv']:.1f}",
                         f"{found[f'trip_{side}_mv']:+.3f}", rate_text(rates[0]), rate_text(rates[1])))
        if "vth_noise_kohm" not in found:
            raise ValueError(f"{run}: no vth_noise_kohm in run.log, so the noise check of the string did not run")
        checks.append(f"| {corner} | {found['vth_noise_kohm']:.1f} |")
    lines += table(head, ["| " + " | ".join(row) + " |" for row in rows])
    lines += ["", "The chance of a false event is an estimate, because ngspice has no transient noise. The noise "
              "is taken as Gaussian, and the comparator as taking 2 x band = 1/td independent looks a second, "
              "each of which crosses the threshold with the tail probability Q(d / sigma) for an input d away "
              "from it. Noise below 1 Hz acts as a slow offset and is left out. An event that fires while the input is within "
              "half an LSB of a threshold is accepted as that crossing, so half an LSB is the worst distance at "
              "which a false event can count. At figures of 1e-100 and below, noise alone does not cause a false event in practice.",
              "", "The rppd resistors make noise in .noise (the r3_cmc model). The run checks this at the upper "
              "threshold node, whose noise density at 100 kHz equals the thermal noise of the resistance below. "
              "The tap alone is about 50 kOhm of string, so a figure near the switch resistance of the tree "
              "alone would mean silent resistors.", ""]
    lines += table(["Corner", "Upper threshold node, noise resistance (kOhm)"], checks)
    Path(args.out).write_text("\n".join(lines) + "\n")
    progress(f"wrote {args.out}")


def kicks(t, vectors, band=SETTLE_BAND, before=BEFORE_EDGE, blanking=BLANKING, longest=LONGEST):
    """Input kickback at each select edge once the loop is armed."""
    half = logic_half(vectors)
    armed = edges(t, vectors["armed"], half)
    if not len(armed):
        raise ValueError("armed never rises")
    select = vectors[SELECT_BITS[0]]
    moments = np.sort(np.concatenate([edges(t, select, half), edges(t, select, half, rising=False)]))
    moments = moments[moments > armed[0]]
    if not len(moments):
        raise ValueError("no select edge after armed rises")
    decisions = np.sort(np.concatenate([edges(t, vectors[name], vectors[name].max() / 2) for name in ("up", "dn")]))

    # A kick is followed until the next select edge or the next comparator
    # decision after the blanking, whichever comes first, because a decision
    # kicks the input as well. The source moves slowly against an edge, so the
    # offset just before each edge (the RC lag of a high source resistance) is
    # taken off.
    offset = vectors["vin"] - vectors["src"]
    found = []
    for index, moment in enumerate(moments):
        later = decisions[decisions > moment + blanking]
        end = min(moments[index + 1] if index + 1 < len(moments) else t[-1],
                  later[0] if len(later) else t[-1], moment + longest)
        inside = (t >= moment) & (t <= end)
        kick = offset[inside] - np.interp(moment - before, t, offset)
        outside = np.flatnonzero(np.abs(kick) > band)
        settled = not len(outside) or outside[-1] < len(kick) - 1
        found.append(Kick(time=float(moment),
                          before=bus(t, vectors, SELECT_BITS, moment - before, half),
                          after=bus(t, vectors, SELECT_BITS, min(moment + 20e-9, end), half),
                          low=float(min(kick.min(), 0.0)), high=float(max(kick.max(), 0.0)),
                          settle=float(t[inside][outside[-1]] - moment) if len(outside) else 0.0,
                          settled=bool(settled)))
    return found


def kick_summary(run, band=SETTLE_BAND):
    t, vectors = raw.read(run / "sine_half.raw", ["src", "vin", "up", "dn", "armed"] + SELECT_BITS)
    found = kicks(t, vectors, band=band)
    low = min(found, key=lambda kick: kick.low)
    high = max(found, key=lambda kick: kick.high)
    slow = max(found, key=lambda kick: (not kick.settled, kick.settle))
    return found, low, high, slow


def settle_text(kick):
    if kick.settled:
        return f"{kick.settle * 1e9:.1f}"
    return f"over {kick.settle * 1e9:.0f} (next decision or edge)"


def step_text(kick):
    return f"{kick.before} to {kick.after}"


def kickback(args):
    lines = ["# Input kickback at a select edge", "", origin("make kickback", SCRIPT), "",
             f"Each row is one run of sine_half by `{args.command}`. {NETLIST}", "",
             "The source drives vin through 1 kOhm. At each select edge of the tracking loop (sel_hi0 crossing "
             "vddd/2 at the logic's output) the kick is vin - src less its value 5 ns before the edge. The table "
             "gives its peak each way over the edges of a half period, with the step of k at which it occurred, "
             "and the longest time from an edge until the kick stays within 0.5 mV. A kick is followed until the "
             "next select edge or the next comparator decision after the 250 ns of blanking, because a decision "
             "kicks the input too.", ""]
    head = ["Corner", "Half", "Edges", "Largest negative (mV)", "At k", "Largest positive (mV)", "At k",
            "Longest settling to 0.5 mV (ns)", "At k"]
    rows = []
    for run in sorted(runs(args.folder, "sine_half"), key=lambda run: corner_order(settings(run)[0])):
        corner, parameters = settings(run)
        found, low, high, slow = kick_summary(run)
        progress(f"{run.name}: {len(found)} edges, {low.low * 1e3:.2f} mV, {high.high * 1e3:.2f} mV, "
                 f"{settle_text(slow)} ns")
        rows.append(f"| {corner} | {half_name(parameters)} | {len(found)} | {low.low * 1e3:.1f} | {step_text(low)} | "
                    f"{high.high * 1e3:+.1f} | {step_text(high)} | {settle_text(slow)} | {step_text(slow)} |")
    lines += table(head, rows)
    Path(args.out).write_text("\n".join(lines) + "\n")
    progress(f"wrote {args.out}")


class Outcome(NamedTuple):
    name: str
    corner: str
    half: str
    ohms: float
    missed: float
    extra: float
    kick: object
    reason: str = ""

    @property
    def ran(self):
        return not (math.isnan(self.missed) or math.isnan(self.extra))

    @property
    def passed(self):
        return self.missed == 0 and self.extra == 0


def stop_reason(run):
    for log in ("post.log", "run.log"):
        path = run / log
        if path.exists():
            lines = [line.strip() for line in path.read_text(errors="replace").splitlines()
                     if "error" in line.lower() or "too small" in line.lower()]
            if lines:
                return lines[0]
    return "no figures written"


def outcomes(folders, with_kicks=True):
    found = []
    for folder in folders:
        for run in runs(folder, "sine_half"):
            corner, parameters = settings(run)
            post = figures(run / "post.log")
            missed, extra = post.get("missed_events", math.nan), post.get("extra_events", math.nan)
            kick = None
            try:
                if with_kicks:
                    kick = kick_summary(run, band=SOURCE_BAND)
            except (raw.RawError, ValueError) as error:
                progress(f"{run.name}: no kickback ({error})")
            found.append(Outcome(run.name, corner, half_name(parameters), spice_number(parameters.get("rsource", "1k")),
                                 missed, extra, kick, stop_reason(run)))
    return sorted(found, key=lambda item: (corner_order(item.corner), item.half, item.ohms))


def groups(found):
    grouped = {}
    for item in found:
        grouped.setdefault((item.corner, item.half), []).append(item)
    return grouped


def boundary(items):
    """Highest passing resistance below the lowest failing one, of the runs that ran."""
    failed = [item.ohms for item in items if item.ran and not item.passed]
    first_fail = min(failed) if failed else None
    passed = [item.ohms for item in items if item.passed and (first_fail is None or item.ohms < first_fail)]
    return (max(passed) if passed else None), first_fail


def sweeps(folder):
    """The signoff sim output folder given, or every one inside it."""
    folder = Path(folder)
    if (folder / "spec" / "sine_half").is_dir():
        return [folder]
    found = sorted(inner for inner in folder.iterdir() if (inner / "spec" / "sine_half").is_dir())
    if not found:
        raise ValueError(f"{folder} holds no sine_half sweep")
    return found


def refine(args):
    lines = []
    for (corner, half), items in groups(outcomes(sweeps(args.folder), with_kicks=False)).items():
        last_pass, first_fail = boundary(items)
        if last_pass is None or first_fail is None:
            progress(f"{corner} {half}: no interval to refine")
            continue

        # Values already tried are left out, so that a run that failed to run
        # is not repeated.
        ratio = (first_fail / last_pass) ** (1 / (args.points + 1))
        values = [last_pass * ratio ** step for step in range(1, args.points + 1)]
        values = [value for value in values if all(abs(value / item.ohms - 1) > 0.01 for item in items)]
        progress(f"{corner} {half}: between {ohms_text(last_pass)} and {ohms_text(first_fail)}, "
                 f"{len(values)} values")
        if values:
            lines.append(f"{corner} {-1 if half == 'lower' else 1} {','.join(f'{value / 1e3:.3g}k' for value in values)}")
    Path(args.out).write_text("".join(line + "\n" for line in lines))


def source(args):
    found = outcomes(sweeps(args.folder))
    lines = ["# Highest source impedance", "", origin("make source", SCRIPT), "",
             f"The runs are sine_half with its source resistance swept, by `{args.command}`, and then twice more "
             f"between the last pass and the first failure of each corner and half. {NETLIST} A run passes when it has no "
             "missed and no extra event.", ""]
    summary, notes, failures = [], [], []
    for (corner, half), items in groups(found).items():
        last_pass, first_fail = boundary(items)
        if first_fail is not None:
            failures.append((first_fail, corner, half))
        summary.append(f"| {corner} | {half} | {'-' if last_pass is None else ohms_text(last_pass)} | "
                       f"{'-' if first_fail is None else ohms_text(first_fail)} |")
        progress(f"{corner} {half}: passes at {last_pass}, fails at {first_fail}")
        later = [item.ohms for item in items if item.passed and first_fail is not None and item.ohms > first_fail]
        if later:
            notes.append(f"At {corner}, the {half} half passes again at {', '.join(map(ohms_text, later))}.")
    stopped = [f"- {item.name}: {item.reason}" for item in found if not item.ran]
    lines += table(["Corner", "Half", "Highest passing source", "Lowest failing source"], summary)
    if failures:
        lowest, corner, half = min(failures)
        verdict = (f"Every run below {ohms_text(lowest)} that ran passed. The lowest failing source is "
                   f"{ohms_text(lowest)}, at {corner} in the {half} half.")
    else:
        verdict = "No run failed."
    lines += ["", verdict, "A dash means that no run passed, or none failed, in the range tried.", *notes, ""]
    if stopped:
        lines += ["These runs gave no figures and count neither way:", "", *stopped, ""]
    lines += ["The kick columns are measured as in results/kickback.md, but the settling is to 1 mV. From about "
              "100 kOhm up, vin does not come back within 1 mV of its value before the edge until the next "
              "comparator decision or select edge, so only a lower bound is given.", ""]
    rows = []
    for item in found:
        kick = ["-", "-", "-"] if item.kick is None else \
            [f"{item.kick[1].low * 1e3:.1f}", f"{item.kick[2].high * 1e3:+.1f}", settle_text(item.kick[3])]
        if item.ran:
            figures_text = [f"{item.missed:g}", f"{item.extra:g}", "pass" if item.passed else "FAIL"]
        else:
            figures_text = ["-", "-", "failed to run"]
        rows.append("| " + " | ".join([item.corner, item.half, ohms_text(item.ohms), *figures_text, *kick]) + " |")
    lines += table(["Corner", "Half", "Source", "Missed", "Extra", "Result", "Largest negative kick (mV)",
                    "Largest positive kick (mV)", "Longest settling to 1 mV (ns)"], rows)
    Path(args.out).write_text("\n".join(lines) + "\n")
    progress(f"wrote {args.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelac.records.datasheet", description="Write a datasheet table.")
    kinds = parser.add_subparsers(dest="kind", required=True)
    command = kinds.add_parser("noise")
    command.add_argument("folder", help="signoff sim output folder")
    command.add_argument("--command", required=True, help="the signoff sim command that made the runs")
    command.add_argument("--out", required=True)
    command.set_defaults(run=noise)
    command = kinds.add_parser("kickback")
    command.add_argument("folder", help="signoff sim output folder")
    command.add_argument("--command", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(run=kickback)
    command = kinds.add_parser("refine", help="write the resistances to run next")
    command.add_argument("folder", help="signoff sim output folder, or a folder of them")
    command.add_argument("--points", type=int, default=3)
    command.add_argument("--out", required=True, help="one line a corner and half: corner, polarity, resistances")
    command.set_defaults(run=refine)
    command = kinds.add_parser("source")
    command.add_argument("folder", help="signoff sim output folder, or a folder of them")
    command.add_argument("--command", required=True, help="the coarse sweep's signoff sim command")
    command.add_argument("--out", required=True)
    command.set_defaults(run=source)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (OSError, ValueError, KeyError) as error:
        print(f"onelac.records.datasheet {args.kind}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
