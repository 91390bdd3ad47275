"""Rows of the mixed-level benches, judged from their runs"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .post import progress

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


def judge_found(wanted, found):
    """Print each row against the figures of one run, and count those missed or not printed."""
    failed = 0
    for row in wanted:
        name = row["figure"].split(".", 1)[1]
        if name not in found:
            progress(f"  {row['name']}: not printed")
            failed += 1
            continue
        value = found[name]
        met = ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])
        bound = " ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row)
        progress(f"  {row['name']}: {value:g} {row.get('unit', '')} ({bound}) {'met' if met else 'MISSED'}")
        failed += not met
    return failed


def judge(config, bench_name, root, found_by_corner=None):
    """Rows missed or not measured; found_by_corner holds figures already read, by corner."""
    bench, corners, rows = rows_of(config, bench_name)
    failed = 0
    for corner_name, corner in corners.items():
        folder = Path(root) / "spec" / bench_name / corner_name
        progress(f"{bench_name} at {corner_name}: {folder}")
        wanted = wanted_rows(rows, corners, corner_name)
        if not wanted:
            continue
        try:
            if found_by_corner is None:
                found = figures(bench, corner, folder)
            elif corner_name in found_by_corner:
                found = found_by_corner[corner_name]
            else:
                raise ValueError(f"no run folder {folder}")
        except ValueError as error:
            progress(f"  failed: {error}")
            failed += len(wanted)
            continue
        failed += judge_found(wanted, found)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelac.standin", description=__doc__)
    parser.add_argument("config", help="the configuration that holds the benches and rows")
    parser.add_argument("benches", nargs="+", help="the mixed-level benches to judge")
    parser.add_argument("--runs", required=True, help="the folder of the configuration's runs (holding spec/)")
    args = parser.parse_args(argv)
    try:
        failed = sum(judge(args.config, bench, args.runs) for bench in args.benches)
    except (ValueError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"onelac.standin: error: {error}", file=sys.stderr)
        return 1
    print(f"{failed} rows missed or not measured" if failed else "every row met")
    return int(failed > 0)


if __name__ == "__main__":
    sys.exit(main())
