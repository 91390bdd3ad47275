"""Table of the clockless control's mixed-level runs: the latency ramp and the control alone

Each run's figures come from its bench's post, run again on the run's folder,
because signoff voids every co-simulated run on the Icarus shim's
"time reversal" lines (signoff/pending gives the reason). The CPU seconds are
ngspice's own analysis time (rusage time in the deck), and the cost is

    CPU seconds per simulated microsecond = analysis seconds / (end of the run in us)
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from . import raw
from .standin import figures, judge, load
from .sweep import origin

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)")


def cpu_seconds(folder):
    log = Path(folder) / "run.log"
    if not log.exists():
        raise ValueError(f"no log {log}")
    found = [float(match[1]) for line in log.read_text(errors="replace").splitlines()
             if (match := ANALYSIS.match(line.strip()))]
    if not found:
        raise ValueError(f"{log} gives no analysis time (the deck's rusage time)")
    return found[-1]


def bench_runs(config, bench, root, node):
    """Figures, CPU seconds and simulated microseconds of a bench at each corner of a configuration."""
    data = load(config)
    entry = next(item for item in data["bench"] if item["name"] == bench)
    deck = Path(entry["deck"]).stem
    runs = []
    for corner in data["corner"]:
        folder = Path(root) / "spec" / bench / corner["name"]
        if not folder.is_dir():
            continue
        found = figures(entry, corner, folder)
        t, _ = raw.read(folder / f"{deck}.raw", [node])
        runs.append((corner["name"], found, cpu_seconds(folder), float(t[-1]) * 1e6))
    if not runs:
        raise ValueError(f"no run of {bench} under {root}")
    return runs


def number(found, name, form="{:.1f}"):
    if name not in found:
        raise ValueError(f"the post printed no {name}")
    return form.format(found[name])


def write(args):
    lines = ["# Clockless control at the mixed level", "", origin(args.command, "onelac/levels.py"), "",
             "Mixed level: the control as its synthesised netlist in Icarus with the delays of the corner's "
             "Liberty (typical at tt, slow at slow_cold, fast at fast_hot), everything else transistors. The "
             "figures are the benches' posts run on each run's folder; steps back are the co-simulation's "
             "rejected time points, and late inputs the control's input edges inside one.", "",
             "## Latency ramp, whole circuit (sweeps/clockless_mixed.toml, clockless_latency)", "",
             "| Corner | Latency | Loop cycle | Missed, extra | Timing faults | Steps back | Late inputs "
             "| CPU s | Simulated us | CPU s per us |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    latency = bench_runs(args.latency_config, "clockless_latency", args.mixed, "ev_req")
    for corner, found, cpu, span in latency:
        lines.append(f"| {corner} | {number(found, 'latency_ns')} ns | {number(found, 'loop_cycle_ns')} ns "
                     f"| {number(found, 'missed_events', '{:.0f}')}, {number(found, 'extra_events', '{:.0f}')} "
                     f"| {number(found, 'timing_faults', '{:.0f}')} | {number(found, 'cosim_reversals', '{:.0f}')} "
                     f"| {number(found, 'late_inputs', '{:.0f}')} | {cpu:.0f} | {span:.2f} | {cpu / span:.1f} |")
    lines += ["", "## Control alone, transistor cells against the annotated netlist (signoff/hctrl.toml, control)", "",
              "Each corner is one Liberty's own process, supply and temperature. The error is the largest of "
              "every interval, edge by edge, between the two copies.", "",
              "| Corner | Worst interval error | Intervals | Events | Timing faults | Steps back | Late inputs "
              "| CPU s |", "|---|---|---|---|---|---|---|---|"]
    control = bench_runs(args.control_config, "control", args.control, "vddd")
    for corner, found, cpu, _ in control:
        lines.append(f"| {corner} | {number(found, 'worst_error_pct')} % | {number(found, 'intervals', '{:.0f}')} "
                     f"| {number(found, 'events', '{:.0f}')} | {number(found, 'timing_faults', '{:.0f}')} "
                     f"| {number(found, 'cosim_reversals', '{:.0f}')} | {number(found, 'late_inputs', '{:.0f}')} "
                     f"| {cpu:.0f} |")
    # judge the rows from the figures read above, without running the posts again
    missed = (judge(args.latency_config, "clockless_latency", args.mixed,
                    {corner: found for corner, found, *_ in latency})
              + judge(args.control_config, "control", args.control, {corner: found for corner, found, *_ in control}))
    lines += ["", f"{missed} rows missed or not measured." if missed else
              "Every row of both benches is met at every corner it names."]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelac.levels", description=__doc__.splitlines()[0])
    parser.add_argument("--mixed", required=True, help="signoff sim folder of the mixed latency runs")
    parser.add_argument("--control", required=True, help="signoff sim folder of the control runs")
    parser.add_argument("--latency-config", default="sweeps/clockless_mixed.toml")
    parser.add_argument("--control-config", default="signoff/hctrl.toml")
    parser.add_argument("--command", default="make clockless-levels", help="the command that made the runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        missed = write(args)
    except (OSError, ValueError, KeyError, StopIteration, tomllib.TOMLDecodeError) as error:
        print(f"onelac.levels: error: {error}", file=sys.stderr)
        return 1
    return int(missed > 0)


if __name__ == "__main__":
    sys.exit(main())
