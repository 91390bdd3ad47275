"""Threshold ramp run by ngspice, resumed where a run stops short"""

import subprocess
import sys
from pathlib import Path

from onelac.lib import raw

from onelac.lib import stimulus
from onelac.lib.ngspice import RunError, compose, environment, write_spiceinit
from onelac.lib.report import figure, progress
from onelac.lib.thresholds import RAMP_NODES, ramp_levels, ramp_thresholds, write_table

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "ramp.sp"
START = 3e-6
# Each try after a stop takes a shorter step, since a run stops at the same
# place with the same step; the last is the 10 ns step with the default trtol,
# with which no run has stopped short.
ATTEMPTS = [("100n", 20), ("70n", 20), ("50n", 20), ("35n", 20), ("25n", 20), ("10n", 7)]


def deck_text(stimulus_file, stop, step, trtol):
    """benches/ramp.sp with the signoff header and cells, this run's stimulus and step."""
    return compose(DECK, [(r'^\.include\s+"?\$ROOT/build/benches/ramp_stimulus\.inc"?$', f".include {stimulus_file}"),
                          (r"^tran ", f"tran 10n {stop:.9g} 0 {step} uic"),
                          (r"^\.options trtol", f".options trtol={trtol}")])


def simulate(folder, name, resume, step, trtol):
    """One ngspice run from resume (ramp time); returns its time axis, vectors and whether it finished."""
    stop = stimulus.ramp_times(START)[1]
    end = stop - resume + START if resume else stop
    end += 1e-6
    folder.joinpath(f"{name}.inc").write_text(stimulus.ramp_deck(START, resume))
    deck = deck_text(folder / f"{name}.inc", end, step, trtol).replace("write ramp.raw", f"write {name}.raw")
    folder.joinpath(f"{name}.sp").write_text(deck)
    progress(f"{name}: ramp from {resume * 1e6:.3f} us, {step} steps")
    with open(folder / f"{name}.log", "w") as log:
        subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       check=False)
    try:
        t, vectors = raw.read(folder / f"{name}.raw", RAMP_NODES)
    except raw.RawError as error:
        raise RunError(f"{name}: {error}; see {folder / (name + '.log')}") from None
    finished = t[-1] >= end * (1 - 1e-9)
    if not finished:
        progress(f"{name}: stopped at {t[-1] * 1e6:.3f} us of {end * 1e6:.3f} us")
    return t, vectors, finished


def measure(folder):
    levels = ramp_levels()
    # ramp time of the step that follows each threshold
    follows = [time for time, _ in stimulus.steps(START)]
    found, resume, attempt, spurious = [], 0.0, 0, 0
    while len(found) < len(levels):
        if attempt == len(ATTEMPTS):
            raise RunError(f"the ramp stopped short {attempt} times; thresholds from {len(found) + 1} on are missing")
        shift = START - resume if resume else 0.0
        t, vectors, finished = simulate(folder, f"ramp{attempt}", resume, *ATTEMPTS[attempt])
        attempt += 1

        # keep the thresholds whose following step the run reached
        reached = t[-1] - shift
        todo = [index for index in range(len(found), len(levels)) if finished or follows[index] < reached]

        # A run that stops before its first threshold's step has nothing to keep
        if todo:
            result = ramp_thresholds(t, vectors, START, [levels[index] for index in todo])
            found += [item._replace(time=item.time - shift) for item in result.thresholds]
            spurious += result.spurious
        if not finished:
            resume = follows[len(found) - 1] if found else 0.0
    return found, attempt - 1, spurious


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        write_spiceinit(folder)
        found, resumed, spurious = measure(folder)
    except (RunError, ValueError, OSError) as error:
        print(f"onelac.posts.clocked_ramp: error: {error}", file=sys.stderr)
        return 1

    write_table(folder / "thresholds.csv", found)
    errors = [item.error for item in found]
    figure("threshold_error_mv", max(abs(error) for error in errors) * 1e3)
    for up, name in ((True, "up"), (False, "dn")):
        chosen = [item.error for item in found if item.up == up]
        figure(f"offset_{name}_mv", sum(chosen) / len(chosen) * 1e3)
    figure("spurious_edges", spurious)
    figure("resumed_runs", resumed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
