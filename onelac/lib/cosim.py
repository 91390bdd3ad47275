"""Co-simulated control: inputs that Icarus took late"""

import re
from pathlib import Path

import numpy as np

from onelac.lib.events import edges
from onelac.lib.report import figure, progress

# the Icarus shim's line when ngspice steps back behind the time it already ran to
REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!")


def reversals(log):
    """Each step back as (ngspice's new time, the time Icarus had reached), from a run's log."""
    log = Path(log)
    if not log.exists():
        raise ValueError(f"no log {log} to read the co-simulation's steps back from")
    found = []
    for line in log.read_text(errors="replace").splitlines():
        if "time reversal" not in line:
            continue
        match = REVERSAL.search(line)
        if not match:
            raise ValueError(f"{log}: cannot read the line {line.strip()!r}")
        reached, back = float(match[1]), float(match[2])
        found.append((back, reached))
    return found


def late_inputs(t, vectors, names, half, windows, start=0.0):
    """Edges of the control's inputs that fall inside a step back, where Icarus takes them late.

    ngspice calls the co-simulation after each Newton solution and before its
    truncation check, so a time point that is then rejected has already been
    run by Icarus, which cannot go back. An input edge between the retried
    point and the time Icarus reached reaches the logic at that later time.
    Each edge counts once, with the longest lag of the steps back that hold it;
    edges before start, while reset holds the control, are left out.
    """
    late = {}
    for name in names:
        crossings = np.concatenate([edges(t, vectors[name], half), edges(t, vectors[name], half, rising=False)])
        crossings = crossings[crossings >= start]
        for back, reached in windows:
            for at in crossings[(crossings >= back) & (crossings <= reached)]:
                key = (float(at), name)
                late[key] = max(late.get(key, 0.0), reached - at)
    return sorted((at, name, lag) for (at, name), lag in late.items())


def check(t, vectors, names, half, log, start=0.0):
    """Print the steps back and the late input edges of a mixed-level run, from start on."""
    windows = reversals(log)
    late = late_inputs(t, vectors, names, half, windows, start)
    if windows:
        worst = max(reached - back for back, reached in windows)
        progress(f"{len(windows)} steps back of the co-simulation, the longest {worst * 1e12:.1f} ps")
    for at, name, lag in late:
        progress(f"{name} changed at {at * 1e6:.6f} us inside a step back, taken {lag * 1e12:.1f} ps late")
    figure("cosim_reversals", len(windows))
    figure("late_inputs", len(late))
    return len(late)
