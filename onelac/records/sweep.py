"""Tables of the mismatch and corner-crossing sweeps"""

import argparse
import csv
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]


def progress(text):
    print(text, flush=True)


def origin(command, script="onelac/records/sweep.py"):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    state = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    return f"Written by `{command}` ({script}) from {state} on {datetime.date.today().isoformat()}."


def rows(config):
    """Limits of every row, following the configuration's includes."""
    found, todo = {}, [ROOT / config]
    while todo:
        data = tomllib.loads(todo.pop().read_text())
        if "include" in data:
            todo.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            found[spec["name"]] = spec
    return found


def values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.exists():
        raise ValueError(f"{path} is missing, so the sweep did not finish")
    with open(path) as stream:
        return list(csv.DictReader(stream))


def limit_text(spec):
    parts = []
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    return " and ".join(parts)


def meets(spec, value):
    return ("max" not in spec or value <= spec["max"]) and ("min" not in spec or value >= spec["min"])


def failed_runs(folder, bench):
    # a run with no figure left its reason in the script's, the post's or ngspice's log
    failures = []
    for run in sorted((Path(folder) / "spec" / bench).iterdir()):
        if (run / "thresholds.csv").exists():
            continue
        reason = "no thresholds written"
        for log in ("command.log", "post.log", "run.log"):
            path = run / log
            if path.exists():
                lines = [line for line in path.read_text(errors="replace").splitlines() if "error" in line.lower()]
                if lines:
                    reason = lines[-1].strip()
                    break
        failures.append((run.name, reason))
    return failures


def mismatch(args):
    limit = rows(args.config)["threshold"]["max"]
    lines = ["# Threshold mismatch sweep", "", origin("make mismatch"), "",
             "Each sample is one fixed-seed mismatch draw of the whole analog core (extracted window, "
             "schematic string, trees, bias and level shifter) on the slow ramp with the selects stepped by "
             "the testbench. The figure of a sample is its worst threshold error of the 62 against ideal.", "",
             "| Corner | Samples | Runs failed | Worst (mV) | Mean (mV) | Sigma (mV) | Limit (mV) | Samples over |",
             "|---|---|---|---|---|---|---|---|"]
    levels, notes = [], []
    for folder in args.folders:
        corner = Path(folder).name
        figures = [float(row["value"]) for row in values(folder) if row["row"] == "threshold"]
        failures = failed_runs(folder, "ramp")
        progress(f"{corner}: {len(figures)} samples, {len(failures)} failed")
        if not figures:
            raise ValueError(f"{folder}: no sample gave a threshold")
        over = sum(value > limit for value in figures)
        lines.append(f"| {corner} | {len(figures) + len(failures)} | {len(failures)} | {max(figures):.3f} | "
                     f"{np.mean(figures):.3f} | {np.std(figures, ddof=1):.3f} | {limit:g} | {over} |")
        notes += [f"- {corner}, {name}: {reason}" for name, reason in failures]

        # gather each threshold over the samples
        table = {}
        for path in sorted((Path(folder) / "spec" / "ramp").glob("*/thresholds.csv")):
            with open(path) as stream:
                for row in csv.DictReader(stream):
                    table.setdefault((int(row["level"]), row["direction"]), []).append(float(row["error_mv"]))
        for (level, direction), errors in sorted(table.items(), key=lambda item: (item[0][1] != "up", item[0][0])):
            levels.append([corner, level, direction, len(errors), f"{np.mean(errors):.4f}",
                           f"{np.std(errors, ddof=1):.4f}", f"{max(errors, key=abs):.4f}"])
    lines += ["", "Failed runs:" if notes else "No run failed.", *notes, "",
              f"The mean, sigma and worst of each threshold are in {args.levels}."]
    Path(args.out).write_text("\n".join(lines) + "\n")
    with open(args.levels, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "level", "direction", "samples", "mean_mv", "sigma_mv", "worst_mv"])
        writer.writerows(levels)
    progress(f"wrote {args.out} and {args.levels}")


TABLE_HEAD = ["| Row | Where | Value | Unit | Limit | Status |", "|---|---|---|---|---|---|"]


def row_table(specs, found):
    """Table lines of the judged rows, each marked met, not met or failed to run, and the count not met."""
    lines, missed = [], 0
    for row in found:
        spec = specs.get(row["row"])
        if spec is None or spec.get("stretch"):
            continue
        try:
            value = float(row["value"])
        except ValueError:
            value = None
        status = "failed to run" if value is None else ("met" if meets(spec, value) else "NOT MET")
        missed += status != "met"
        lines.append(f"| {row['row']} | {row['where']} | {row['value']} | {row['unit']} | {limit_text(spec)} | {status} |")
    return lines, missed


def crossings(args):
    lines = ["# Corner crossings", "", origin("make crossings"), "",
             "Each block's shortest testbench and sine_half, run once at each crossing of the corner ranges "
             "(extracted window core, other cells schematic). A row that is not met is marked.", "", *TABLE_HEAD]
    table, missed = row_table(rows(args.config), values(args.folder))
    lines += table + ["", f"{missed} rows not met." if missed else "Every row is met."]
    Path(args.out).write_text("\n".join(lines) + "\n")
    progress(f"wrote {args.out}: {missed} rows not met")


def clockless_crossings(args):
    """The clockless block rows and the mixed-level sine_half at the crossing of the two supplies."""
    from onelac.posts import standin

    lines = ["# Clockless variant at the crossing of its supplies", "", origin("make crossings-clockless"), "",
             f"The clockless block testbenches and the mixed-level sine_half, both halves, at {args.corner} "
             f"({args.config}): fast_hot with vdda at its low end and vddd at its high end (extracted window "
             "core, other cells schematic). The mixed-level figures are sine_half's post run on each run's folder, "
             "because signoff voids every co-simulated run.", "", "## Block testbenches", "", *TABLE_HEAD]
    table, missed = row_table(rows(args.config), values(args.blocks))
    lines += table + ["", "## sine_half at the mixed level", "", *TABLE_HEAD]
    bench, corners, specs = standin.rows_of(args.config, "clockless_sine_half")
    wanted = [spec for spec in specs if spec.get("at", {}).get("polarity") and "frequency" not in spec.get("at", {})]
    for polarity in (1, -1):
        point = {"frequency": "10e3", "polarity": str(polarity)}
        where = f"{args.corner} polarity={polarity}"
        try:
            folder = standin.find_folder(args.mixed, "clockless_sine_half", args.corner, point, 0)
            found = standin.figures(bench, corners[args.corner], folder)
        except ValueError as error:
            lines += [f"| {spec['name']} | {where} | | {spec.get('unit', '')} | {limit_text(spec)} | failed to run: "
                      f"{error} |" for spec in wanted]
            missed += len(wanted)
            continue
        for spec in wanted:
            name = spec["figure"].split(".", 1)[1]
            if name not in found:
                lines.append(f"| {spec['name']} | {where} | | {spec.get('unit', '')} | {limit_text(spec)} | not printed |")
                missed += 1
                continue
            met = meets(spec, found[name])
            missed += not met
            lines.append(f"| {spec['name']} | {where} | {found[name]:g} | {spec.get('unit', '')} | {limit_text(spec)} "
                         f"| {'met' if met else 'NOT MET'} |")
    lines += ["", f"{missed} rows not met." if missed else "Every row is met."]
    Path(args.out).write_text("\n".join(lines) + "\n")
    progress(f"wrote {args.out}: {missed} rows not met")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelac.records.sweep", description="Write a sweep's table.")
    kinds = parser.add_subparsers(dest="kind", required=True)
    command = kinds.add_parser("mismatch")
    command.add_argument("folders", nargs="+", help="signoff sim output folder of each corner")
    command.add_argument("--config", default="signoff/onelac.toml")
    command.add_argument("--out", required=True)
    command.add_argument("--levels", required=True)
    command.set_defaults(run=mismatch)
    command = kinds.add_parser("crossings")
    command.add_argument("folder", help="signoff sim output folder")
    command.add_argument("--config", default="sweeps/crossings.toml")
    command.add_argument("--out", required=True)
    command.set_defaults(run=crossings)
    command = kinds.add_parser("clockless-crossings")
    command.add_argument("blocks", help="signoff sim output folder of the block testbenches")
    command.add_argument("mixed", help="signoff sim output folder of the mixed-level sine_half")
    command.add_argument("--config", default="sweeps/crossings_clockless.toml")
    command.add_argument("--corner", default="fast_hot_split_supply")
    command.add_argument("--out", required=True)
    command.set_defaults(run=clockless_crossings)
    args = parser.parse_args(argv)
    try:
        missed = args.run(args)
    except (OSError, ValueError, KeyError) as error:
        print(f"onelac.records.sweep {args.kind}: error: {error}", file=sys.stderr)
        return 1
    return int(bool(missed))


if __name__ == "__main__":
    sys.exit(main())
