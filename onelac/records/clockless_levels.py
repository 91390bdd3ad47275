"""Tables of the clockless variant's runs at the mixed level and as transistors

`sweep` writes every whole-circuit row of the mixed-level sweep at every point
it names. `compare` writes the transistor-level cross-check: each run with the
control as the kit's transistor cells beside the mixed-level run of the same
stimulus, the control alone at the three Liberty corners, the quiet control's
vddd current beside the Liberty leakage sums, and the control's vddd energy
per event.

Each run's figures come from its bench's post, run again on the run's folder,
because signoff voids every co-simulated run on the Icarus shim's
"time reversal" lines (signoff/pending gives the reason). The CPU seconds are
ngspice's own analysis time (rusage time in the deck), and the cost is

    CPU seconds per simulated microsecond = analysis seconds / (end of the run in us)

The control's own vddd share is the transistor run's less the mixed run's,
since at the mixed level the control draws nothing from vddd:

    I_control = I_vddd(transistors) - I_vddd(mixed), over the same quiet window
    E_event = (E_vddd(transistors) - E_vddd(mixed) - V * I_control * T) / events, over the ramp
"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from onelac.posts import clockless

from onelac.writers import clockless_delays as hdelay

from onelac.lib import raw
from onelac.lib.events import edges
from onelac.posts.standin import figures, find_folder, load, row_points, rows_of, value
from onelac.records.sweep import limit_text, meets, origin

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)")


def cpu_seconds(folder):
    """ngspice's analysis time of a run, or the span of its files where the deck printed none."""
    log = Path(folder) / "run.log"
    if not log.exists():
        raise ValueError(f"no log {log}")
    found = [float(match[1]) for line in log.read_text(errors="replace").splitlines()
             if (match := ANALYSIS.match(line.strip()))]
    if found:
        return found[-1], "analysis"
    raws = sorted(Path(folder).glob("*.raw"))
    if not raws or not (Path(folder) / "run.sp").exists():
        raise ValueError(f"{log} gives no analysis time and the folder no raw file to time")
    return raws[-1].stat().st_mtime - (Path(folder) / "run.sp").stat().st_mtime, "files"


def number(found, name, form="{:.1f}"):
    if name not in found:
        raise ValueError(f"the post printed no {name}")
    return form.format(found[name])


def point_text(point, sample):
    """A row's point for the tables: its parameters and its mismatch sample."""
    parts = [f"{key} = {point[key]}" for key in sorted(point)]
    if sample:
        parts.append(f"sample {sample}")
    return ", ".join(parts)


def sweep(args):
    """results/clockless_mixed.md: every row at every point it names, and the cost of each run."""
    data = load(args.config)
    benches = [entry for entry in data["bench"] if entry["name"] in args.benches]
    corners = {corner["name"]: corner for corner in data["corner"]}
    lines = ["# Clockless variant, whole circuit at the mixed level", "", origin(args.command, "onelac/records/clockless_levels.py"), "",
             "The control as its synthesised netlist in Icarus with the delays of the corner's Liberty (typical at "
             "tt, slow at slow_cold, fast at fast_hot), everything else transistors, the window core extracted "
             f"and the other cells schematic ({args.config}). Each figure is the bench's post run on the run's "
             "folder, because signoff voids every co-simulated run (signoff/pending gives the reason). A stretch "
             "row is printed and gates nothing.", "",
             "| Row | Corner | Point | Value | Unit | Limit | Status |", "|---|---|---|---|---|---|---|"]
    costs = ["", "## Cost of each run", "",
             "ngspice's own analysis time (rusage time in the deck) on one core, with other runs sharing the "
             "machine; '(files)' marks a deck that printed none, timed by its run's files.", "", "| Bench | Run | CPU s | Simulated us | CPU s per us |", "|---|---|---|---|---|"]
    missed = 0
    worst, unrun = {}, {}
    for bench in benches:
        _, _, rows = rows_of(args.config, bench["name"])
        read = {}
        for row in rows:
            for corner, point, sample in row_points(row, corners):
                where = point_text(point, sample)
                try:
                    folder = find_in(args.runs, bench["name"], corner, point, sample)
                    if folder not in read:
                        found = figures(bench, corners[corner], folder)
                        deck = Path(bench["deck"]).stem
                        t, _ = raw.read(folder / f"{deck}.raw", ["ev_req"])
                        (cpu, source), span = cpu_seconds(folder), float(t[-1]) * 1e6
                        mark = "" if source == "analysis" else " (files)"
                        costs.append(f"| {bench['name']} | {folder.name} | {cpu:.0f}{mark} | {span:.1f} "
                                     f"| {cpu / span:.1f} |")
                        read[folder] = found
                    found = read[folder]
                except (ValueError, raw.RawError) as error:
                    lines.append(f"| {row['name']} | {corner} | {where} | | {row.get('unit', '')} | "
                                 f"{limit_text(row)} | failed to run: {error} |")
                    missed += 1
                    unrun[row["name"]] = unrun.get(row["name"], 0) + 1
                    continue
                name = row["figure"].split(".", 1)[1]
                if name not in found:
                    lines.append(f"| {row['name']} | {corner} | {where} | | {row.get('unit', '')} | {limit_text(row)} "
                                 f"| not printed |")
                    missed += 1
                    continue
                figure = found[name]
                met = meets(row, figure)
                # the margin to the nearer bound, least over the row's points
                margin = min(([row["max"] - figure] if "max" in row else [])
                             + ([figure - row["min"]] if "min" in row else []))
                place = f"{corner}{', ' + where if where else ''}"
                worst.setdefault(row["name"], (row, []))[1].append((margin, figure, place))
                status = "met" if met else "NOT MET"
                if row.get("stretch"):
                    status = "stretch, " + ("met" if met else "not met")
                else:
                    missed += not met
                lines.append(f"| {row['name']} | {corner} | {where} | {figure:g} | {row.get('unit', '')} "
                             f"| {limit_text(row)} | {status} |")
    lines += ["", f"{missed} rows not met or not measured." if missed else
              "Every row is met at every point it names."]
    summary = ["", "## Each row at its worst point", "", "| Row | Limit | Worst | Margin | Worst at |",
               "|---|---|---|---|---|"]
    for name, (row, points) in worst.items():
        margin, figure, place = min(points, key=lambda item: item[0])
        tied = [item for item in points if item[0] == margin]
        if len(tied) == len(points) and len(points) > 1:
            place = "every point run"
        elif len(tied) > 1:
            place = f"{place} and {len(tied) - 1} more"
        if name in unrun:
            place += f"; {unrun[name]} points did not run"
        summary.append(f"| {name}{' (stretch)' if row.get('stretch') else ''} | {limit_text(row)} {row.get('unit', '')} "
                       f"| {figure:g} | {margin:g} | {place} |")
    Path(args.out).write_text("\n".join(lines + summary + costs) + "\n")
    print(f"wrote {args.out}")
    return missed


def find_in(roots, bench, corner, point, sample):
    """A point's run folder in the first of several signoff sim folders that holds it."""
    errors = []
    for root in roots:
        try:
            return find_folder(root, bench, corner, point, sample)
        except ValueError as error:
            errors.append(str(error))
    raise ValueError(errors[-1] if errors else "no folder of runs given")



# Each transistor-level bench and point, beside the mixed-level bench and point of the same stimulus
PAIRS = [("clockless_latency_cells", {"cells": 1, "t_quiet": 0}, "clockless_latency", {"t_quiet": 0}),
         ("clockless_wake_cells", {"cells": 1}, "clockless_wake", {}),
         ("clockless_slowhost_cells", {"cells": 1}, "clockless_slowhost", {}),
         ("clockless_quiet_cells", {"cells": 1, "t_quiet": 21e-6}, "clockless_latency", {"t_quiet": 21e-6})]


def run_of(config, bench_name, corner, point, roots):
    """A run's folder, figures and cost, from the first root that holds it."""
    data = load(config)
    bench = next(entry for entry in data["bench"] if entry["name"] == bench_name)
    corners = {entry["name"]: entry for entry in data["corner"]}
    errors = []
    for root in roots:
        try:
            folder = find_folder(root, bench_name, corner, point, 0)
        except ValueError as error:
            errors.append(str(error))
            continue
        deck = Path(bench["deck"]).stem
        t, vectors = raw.read(folder / f"{deck}.raw", ["ev_req"])
        cpu, source = cpu_seconds(folder)
        return {"folder": folder, "figures": figures(bench, corners[corner], folder), "cpu": cpu,
                "cpu_from": source, "span": float(t[-1]) * 1e6, "raw": folder / f"{deck}.raw",
                "vddd": float(corners[corner].get("params", {}).get("vddd", corners[corner]["vdd"]))}
    raise ValueError("; ".join(errors))


def delivered(run, level):
    """The delivered events of a run as (level, up, lost), in order, after armed."""
    t, vectors, half = clockless.load(run["raw"], level)
    armed, _ = clockless.armed_at(t, vectors, half)
    events, lost = clockless.requests(t, vectors, half)
    return [(event.level, event.up, flag) for event, flag in zip(events, lost) if event.time > armed]


def vddd_windows(run, level):
    """The vddd current parked after armed and the vddd energy from the input's first move to the end."""
    t, vectors = raw.read(run["raw"], ["src", "i(vvddd)", "armed", "ev_req", "xdut.start"])
    half = clockless.half_supply(vectors)
    armed = edges(t, vectors["armed"], half)[0] + clockless.ARMING
    moves = np.nonzero(np.abs(vectors["src"] - vectors["src"][0]) > 1e-6)[0]
    moving = t[moves[0]]
    current = -vectors["i(vvddd)"]
    parked = (t >= armed) & (t <= moving)
    ramp = t >= moving
    quiet = float(np.trapezoid(current[parked], t[parked]) / (t[parked][-1] - t[parked][0]))
    energy = float(np.trapezoid(current[ramp], t[ramp])) * run["vddd"]
    return quiet, energy, float(t[-1] - moving)


def cost(run):
    return f"{run['cpu']:.0f}{'' if run['cpu_from'] == 'analysis' else ' (files)'}"


def compare(args):
    """results/clockless.md: the transistor-level cross-check of the mixed level."""
    lines = ["# Clockless variant, the control as transistors against the mixed level", "",
             origin(args.command, "onelac/records/clockless_levels.py"), "",
             "Each run with the control as the kit's transistor cells (sweeps/clockless.toml, 1 ns steps, "
             "reltol 1e-4, abstol 1e-13, chgtol 1e-16) beside the run of the same stimulus with the control as its "
             "annotated netlist in Icarus (sweeps/clockless_mixed.toml), the window core extracted and the other "
             "cells schematic in both. Same events means the same delivered events (level, direction and lost "
             "flag) in the same order. CPU seconds are ngspice's analysis time on one core with other runs "
             "sharing the machine; '(files)' marks a deck that printed none, timed by its run's files.", "",
             "## Whole circuit, transistors against the mixed level", "",
             "| Bench | Corner | Events, transistors | Same events | Figure | Transistors | Mixed | CPU s, "
             "transistors | CPU s, mixed | Simulated us |", "|---|---|---|---|---|---|---|---|---|---|"]
    shown = {"clockless_latency_cells": ["latency_ns", "loop_cycle_ns"], "clockless_wake_cells": ["first_event_us", "armed_us"],
             "clockless_slowhost_cells": ["delivered_events", "gaps"], "clockless_quiet_cells": ["quiet_edges", "quiet_vddd_na"]}
    failures = 0
    quiet_pair = None
    energies = []
    for cells_bench, cells_point, mixed_bench, mixed_point in PAIRS:
        _, corners, rows = rows_of(args.cells_config, cells_bench)
        wanted = sorted({corner for row in rows for corner, *_ in row_points(row, corners)}, key=list(corners).index)
        for corner in wanted:
            try:
                cells = run_of(args.cells_config, cells_bench, corner, cells_point, args.cells)
                mixed = run_of(args.mixed_config, mixed_bench, corner, mixed_point, args.mixed)
                events_cells, events_mixed = delivered(cells, "cells"), delivered(mixed, "mixed")
            except (ValueError, raw.RawError, StopIteration) as error:
                lines.append(f"| {cells_bench} | {corner} | | failed to run: {error} | | | | | | |")
                failures += 1
                continue
            same = events_cells == events_mixed
            failures += not same
            for index, name in enumerate(shown[cells_bench]):
                first = index == 0
                lines.append(f"| {cells_bench if first else ''} | {corner if first else ''} "
                             f"| {len(events_cells) if first else ''} | {('yes' if same else 'NO') if first else ''} "
                             f"| {name} | {cells['figures'].get(name, float('nan')):g} "
                             f"| {mixed['figures'].get(name, float('nan')):g} "
                             f"| {cost(cells) if first else ''} | {cost(mixed) if first else ''} "
                             f"| {cells['span']:.1f} |" if first else
                             f"| | | | | {name} | {cells['figures'].get(name, float('nan')):g} "
                             f"| {mixed['figures'].get(name, float('nan')):g} | | | |")
            if cells_bench == "clockless_quiet_cells":
                quiet_pair = (cells, mixed)
            if cells_bench == "clockless_latency_cells":
                quiet_c, energy_c, span = vddd_windows(cells, "cells")
                quiet_m, energy_m, _ = vddd_windows(mixed, "mixed")
                leak = quiet_c - quiet_m
                events = len(events_cells)
                energies.append((corner, (energy_c - energy_m - cells["vddd"] * leak * span) / events, events,
                                 leak))

    lines += ["", "## Control's vddd current with the input parked", ""]
    design = json.loads(Path(args.design).read_text())
    sums = [(Path(path).name, *hdelay.leakage(design, "onelac_hctrl", Path(path).read_text())) for path in args.liberty]
    if quiet_pair:
        cells, mixed = quiet_pair
        control = cells["figures"]["quiet_vddd_na"] - mixed["figures"]["quiet_vddd_na"]
        lines.append(f"At tt (27 C, 1.2 V), parked 20 us after armed: vddd {cells['figures']['quiet_vddd_na']:.2f} nA "
                     f"with the control as transistors, {mixed['figures']['quiet_vddd_na']:.2f} nA at the mixed "
                     f"level (the latch, the mutexes and the delays' logic alone), so the control draws "
                     f"{control:.2f} nA.")
    else:
        lines.append("The quiet run at tt did not run, so the control's quiet current is not known.")
        failures += 1
    lines += ["", "The kit's Liberty leakage of the control's cells, summed over every instance "
              "(the slow Liberty is characterised at 125 C and the fast at -40 C, so neither bounds the "
              "leakage at fast_hot):", "", "| Liberty | Leakage | Current at its voltage |", "|---|---|---|"]
    lines += [f"| {name} | {power * 1e9:.1f} nW | {current * 1e9:.1f} nA |" for name, power, current in sums]
    lines += ["", "## Control's vddd energy per event, latency ramp", "",
              "| Corner | Events | Control's quiet current | Energy per event |", "|---|---|---|---|"]
    lines += [f"| {corner} | {events} | {leak * 1e9:.2f} nA | {energy * 1e12:.2f} pJ |"
              for corner, energy, events, leak in energies]
    if not energies:
        failures += 1

    control_lines, control_failures = control_table(args)
    lines += control_lines
    failures += control_failures
    lines += ["", f"{failures} comparisons failed or did not run." if failures else
              "Every comparison ran, and each pair delivered the same events in the same order."]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return failures


def control_table(args):
    """The control alone, transistor cells against the annotated netlist, at each Liberty corner."""
    lines = ["", "## Control alone, transistor cells against the annotated netlist (signoff/hctrl.toml, control)", "",
             "Each corner is one Liberty's own process, supply and temperature. The error is the largest of "
             "every interval, edge by edge, between the two copies; each must agree within 10 %.", "",
             "| Corner | Worst interval error | Intervals | Events | Timing faults | Steps back | Late inputs "
             "| CPU s |", "|---|---|---|---|---|---|---|---|"]
    data = load(args.control_config)
    bench = next(entry for entry in data["bench"] if entry["name"] == "control")
    failures = 0
    for corner in data["corner"]:
        folder = Path(args.control) / "spec" / "control" / corner["name"]
        try:
            found = figures(bench, corner, folder)
            cpu, _ = cpu_seconds(folder)
            lines.append(f"| {corner['name']} | {number(found, 'worst_error_pct')} % "
                         f"| {number(found, 'intervals', '{:.0f}')} | {number(found, 'events', '{:.0f}')} "
                         f"| {number(found, 'timing_faults', '{:.0f}')} | {number(found, 'cosim_reversals', '{:.0f}')} "
                         f"| {number(found, 'late_inputs', '{:.0f}')} | {cpu:.0f} |")
            failures += found["worst_error_pct"] > 10 or found["timing_faults"] > 0 or found["late_inputs"] > 0
        except ValueError as error:
            lines.append(f"| {corner['name']} | failed to run: {error} | | | | | | |")
            failures += 1
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelac.records.clockless_levels", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command_name", required=True)
    command = commands.add_parser("sweep", help="every row of the mixed-level sweep")
    command.add_argument("--runs", action="append", required=True,
                         help="signoff sim folders of the runs, searched in turn")
    command.add_argument("--config", default="sweeps/clockless_mixed.toml")
    command.add_argument("--benches", nargs="+", required=True)
    command.add_argument("--command", default="make clockless-sweep", help="the command that made the runs")
    command.add_argument("--out", required=True)
    command.set_defaults(run=sweep)
    command = commands.add_parser("compare", help="the transistor-level cross-check")
    command.add_argument("--cells", action="append", required=True, help="folders of the transistor-level runs")
    command.add_argument("--mixed", action="append", required=True, help="folders of the mixed-level runs")
    command.add_argument("--control", required=True, help="signoff sim folder of the control runs")
    command.add_argument("--cells-config", default="sweeps/clockless.toml")
    command.add_argument("--mixed-config", default="sweeps/clockless_mixed.toml")
    command.add_argument("--control-config", default="signoff/hctrl.toml")
    command.add_argument("--design", default="build/hctrl/onelac_hctrl.json")
    command.add_argument("--liberty", action="append", required=True)
    command.add_argument("--command", default="make clockless", help="the command that made the runs")
    command.add_argument("--out", required=True)
    command.set_defaults(run=compare)
    args = parser.parse_args(argv)
    try:
        missed = args.run(args)
    except (OSError, ValueError, KeyError, StopIteration, tomllib.TOMLDecodeError, hdelay.NetlistError) as error:
        print(f"onelac.records.clockless_levels: error: {error}", file=sys.stderr)
        return 1
    return int(missed > 0)


if __name__ == "__main__":
    sys.exit(main())
