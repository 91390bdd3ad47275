"""Rows of the mixed-level benches, judged from their runs"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from onelac.lib.report import progress

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def load(config):
    """A configuration with the benches, rows and corners of the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    if "include" in data:
        included = load(data["include"])
        for key in ("bench", "spec", "corner"):
            data[key] = included.get(key, []) + data.get(key, [])
    return data


def rows_of(config, bench):
    """The configuration's corners, and the rows that read figures of one bench."""
    data = load(config)
    benches = {entry["name"]: entry for entry in data.get("bench", [])}
    if bench not in benches:
        raise ValueError(f"{config} has no bench {bench}")
    if "post" not in benches[bench]:
        raise ValueError(f"{config}: bench {bench} has no post to run")
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    rows = [row for row in data.get("spec", []) if row["figure"].split(".")[0] == bench]
    if not rows:
        raise ValueError(f"{config}: no row reads a figure of {bench}")
    return benches[bench], corners, rows


def figures(bench, corner, folder):
    """Run the bench's post on a run folder and read the figures it prints."""
    if not folder.is_dir():
        raise ValueError(f"no run folder {folder}")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner["name"],
                       SIGNOFF_PROCESS=corner["process"], SIGNOFF_VDD=str(corner["vdd"]),
                       SIGNOFF_TEMP=str(corner["temp"]))
    for name, value in corner.get("params", {}).items():
        environment[f"SIGNOFF_{name.upper()}"] = str(value)
    result = subprocess.run(bench["post"], shell=True, env=environment, capture_output=True, text=True)
    (folder / "standin.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise ValueError(f"the post of {bench['name']} failed at {corner['name']}: "
                         f"{(result.stderr.strip().splitlines() or ['no message'])[-1]}")
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def wanted_rows(rows, corners, corner_name):
    """The rows that a corner must meet."""
    return [row for row in rows if corner_name in row.get("corners", corners)]


def judge_found(wanted, found, where=""):
    """Print each row against the figures of one run, and count those missed or not printed.

    A stretch row is printed and gates nothing."""
    failed = 0
    place = f" at {where}" if where else ""
    for row in wanted:
        name = row["figure"].split(".", 1)[1]
        if name not in found:
            progress(f"  {row['name']}{place}: not printed")
            failed += 1
            continue
        figure = found[name]
        met = ("max" not in row or figure <= row["max"]) and ("min" not in row or figure >= row["min"])
        bound = " ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row)
        verdict = "met" if met else "MISSED"
        if row.get("stretch"):
            verdict = "stretch, met" if met else "stretch, not met (gates nothing)"
        progress(f"  {row['name']}{place}: {figure:g} {row.get('unit', '')} ({bound}) {verdict}")
        failed += not met and not row.get("stretch")
    return failed


def value(text):
    """A number as signoff writes it into a run folder's name, or as a SPICE value."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", str(text).strip().lower())
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def folder_name(corner, at, sample):
    """The run folder of one point of a row, as signoff sim names it: the parameters in alphabetical order."""
    name = corner + "".join(f"_{key}_{at[key]}" for key in sorted(at))
    return name + (f"_sample_{sample}" if sample else "")


def point_of(name, corner, keys):
    """The parameters and the sample of a run folder's name, or None if it is not of this corner and keys."""
    pattern = re.escape(corner) + "".join(f"_{re.escape(key)}_([^_]+)" for key in sorted(keys)) + r"(?:_sample_(\d+))?"
    match = re.fullmatch(pattern, name)
    if not match:
        return None
    values = {key: value(match[index + 1]) for index, key in enumerate(sorted(keys))}
    sample = match[len(keys) + 1]
    return values, int(sample) if sample else 0


def row_points(row, corners):
    """Every point that a row must meet: (corner, parameters, sample); sample 0 is the nominal run."""
    at = row.get("at", {})
    grid = [{}]
    for key in sorted(at):
        grid = [dict(point, **{key: choice}) for point in grid for choice in at[key]]
    samples = range(1, row["samples"] + 1) if row.get("samples") else [0]
    return [(corner, point, sample) for corner in row.get("corners", list(corners)) for point in grid
            for sample in samples]


def same(a, b):
    return abs(value(a) - value(b)) <= 1e-9 * max(1.0, abs(value(b)))


def find_folder(root, bench, corner, point, sample):
    """The run folder of one point, its parameters matched by value."""
    folder = Path(root) / "spec" / bench
    if folder.is_dir():
        for run in sorted(folder.iterdir()):
            found = point_of(run.name, corner, list(point))
            if found and found[1] == sample and all(same(found[0][key], point[key]) for key in point):
                return run
    raise ValueError(f"no run folder {folder / folder_name(corner, point, sample)}")


def judge(config, bench_name, root, found_by_folder=None, only=None):
    """Rows missed or not measured, at every point they name; found_by_folder holds figures already read.

    only = (corner, parameters) judges the rows at that point alone, and fails if no row has it."""
    bench, corners, rows = rows_of(config, bench_name)
    failed = judged = 0
    read = dict(found_by_folder or {})
    for row in rows:
        for corner_name, point, sample in row_points(row, corners):
            if only and (corner_name != only[0] or set(point) != set(only[1]) or sample
                         or not all(same(point[key], only[1][key]) for key in point)):
                continue
            judged += 1
            where = folder_name(corner_name, point, sample)
            try:
                folder = find_folder(root, bench_name, corner_name, point, sample)
                if folder.name not in read:
                    if found_by_folder is not None:
                        raise ValueError(f"no figures read for {folder}")
                    progress(f"{bench_name} at {folder.name}: {folder}")
                    read[folder.name] = figures(bench, corners[corner_name], folder)
            except ValueError as error:
                progress(f"  {row['name']} at {where}: failed: {error}")
                failed += 1
                continue
            failed += judge_found([row], read[folder.name], where)
    if only and not judged:
        raise ValueError(f"no row of {bench_name} is judged at {folder_name(only[0], only[1], 0)}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelac.posts.standin", description=__doc__)
    parser.add_argument("config", help="the configuration that holds the benches and rows")
    parser.add_argument("benches", nargs="+", help="the mixed-level benches to judge")
    parser.add_argument("--runs", required=True, help="the folder of the configuration's runs (holding spec/)")
    parser.add_argument("--corner", help="judge the rows at this corner alone")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="with --corner: at this point of the rows' parameters")
    args = parser.parse_args(argv)
    try:
        only = None
        if args.corner:
            only = (args.corner, dict(item.split("=", 1) for item in args.at))
        elif args.at:
            raise ValueError("--at needs --corner")
        failed = sum(judge(args.config, bench, args.runs, only=only) for bench in args.benches)
    except (ValueError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"onelac.posts.standin: error: {error}", file=sys.stderr)
        return 1
    print(f"{failed} rows missed or not measured" if failed else "every row met")
    return int(failed > 0)


if __name__ == "__main__":
    sys.exit(main())
