"""Stock OpenROAD flow of the control logic"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from onelac.lib.report import figure, progress

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/onelac_ctrl.sv", "flow/config.mk", "flow/constraint.sdc", "flow/make_tracks.tcl",
           "flow/fastroute.tcl", "flow/post_cts.tcl", "flow/sta.tcl"]
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
NUMBER = r"(-?\d+(?:\.\d+)?)"
FINAL_METRICS = ["finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
                 "finish__design__die__area", "finish__design__core__area", "finish__timing__drv__max_slew",
                 "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"]


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def last_number(path, pattern):
    """The number in the last line of a report that matches pattern."""
    found = re.findall(pattern, read(path), re.MULTILINE)
    if not found:
        raise FlowError(f"{path}: no line matches '{pattern}'")
    return found[-1]


def drc_violations(path):
    """Entries of detailed routing's DRC report, which is empty when clean."""
    text = read(path)
    entries = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if text.strip() and not entries:
        raise FlowError(f"{path}: text that is not a DRC report")
    return entries


def antenna_violations(route_log):
    """Nets that break the antenna rule at the check after detailed routing."""
    return int(last_number(route_log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$"))


def unrouted_nets(timing_log):
    return int(last_number(timing_log, r"^unrouted nets (\d+)$"))


def worst_slack(timing_log):
    """Worst of setup and hold slack, in ns, from report_worst_slack."""
    setup = float(last_number(timing_log, rf"^worst slack max {NUMBER}$"))
    hold = float(last_number(timing_log, rf"^worst slack min {NUMBER}$"))
    return min(setup, hold), setup, hold


def metrics(path, keys):
    """Figures of the flow's final metrics."""
    try:
        values = json.loads(read(path))
        return {key: float(values[key]) for key in keys}
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: no figure {error}") from None


def make(folder, targets, log):
    """Run the stock flow's Makefile on the copied design."""
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={folder}/config.mk",
               f"WORK_HOME={folder}/work", *targets]
    with open(log, "a") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = read(log).splitlines()[-20:]
        raise FlowError(f"make {' '.join(targets)} failed, see {log}:\n" + "\n".join(tail))


def flow_variables(folder, names):
    """Variables as the flow sets them, by its print- targets."""
    command = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={folder}/config.mk",
               f"WORK_HOME={folder}/work", *[f"print-{name}" for name in names]]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    values = dict(line.split(": ", 1) for line in done.stdout.splitlines() if ": " in line)
    if done.returncode or not all(values.get(name, "").strip() for name in names):
        raise FlowError(f"the flow does not give {', '.join(names)}:\n{done.stderr}")
    return {name: values[name].strip() for name in names}


def time_corner(folder, results, liberty, log):
    """Time the final layout with one corner's Liberty and the flow's SPEF."""
    environment = dict(os.environ, CORNER_LIBERTY=liberty, RESULTS_DIR=results,
                       ONELAC_SDC=str(folder / "constraint.sdc"))
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(folder / "sta.tcl")],
                              cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"timing failed, see {log}")


def main():
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
        os.environ.setdefault("NUM_CORES", "2")

        # Copy the design into a fresh build folder
        progress(f"building in {folder}")
        shutil.rmtree(folder / "work", ignore_errors=True)
        folder.mkdir(parents=True, exist_ok=True)
        for source in SOURCES:
            shutil.copy(ROOT / source, folder)
        log = folder / "flow.log"
        log.unlink(missing_ok=True)

        # Run the flow stage by stage
        for stage in STAGES:
            progress(f"flow stage {stage}")
            make(folder, [stage], log)
        where = flow_variables(folder, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES",
                                        "FAST_LIB_FILES"])

        # Time each corner alone
        slacks = {}
        for corner in CORNERS:
            progress(f"timing at the {corner} corner")
            timing_log = folder / f"timing_{corner}.log"
            time_corner(folder, where["RESULTS_DIR"], where[f"{corner.upper()}_LIB_FILES"], timing_log)
            slacks[corner] = worst_slack(timing_log)

        # Read the routing reports
        progress("reading the reports")
        drc = drc_violations(Path(where["REPORTS_DIR"]) / "5_route_drc.rpt")
        antennas = antenna_violations(Path(where["LOG_DIR"]) / "5_2_route.log")
        unrouted = unrouted_nets(folder / "timing_slow.log")
        final = metrics(Path(where["LOG_DIR"]) / "6_report.json", FINAL_METRICS)
    except (FlowError, OSError) as error:
        print(f"onelac.posts.clocked_flow: error: {error}", file=sys.stderr)
        return 1

    figure("violations", drc + antennas + unrouted)
    for corner in CORNERS:
        figure(f"slack_{corner}_ns", slacks[corner][0])
    figure("drc_violations", drc)
    figure("antenna_violations", antennas)
    figure("unrouted_nets", unrouted)
    for corner in CORNERS:
        figure(f"setup_slack_{corner}_ns", slacks[corner][1])
        figure(f"hold_slack_{corner}_ns", slacks[corner][2])
    figure("electrical_violations", int(sum(final[f"finish__timing__drv__max_{name}"]
                                            for name in ("slew", "cap", "fanout"))))
    figure("cells", int(final["finish__design__instance__count__stdcell"]))
    figure("cell_area_um2", final["finish__design__instance__area__stdcell"])
    figure("die_area_um2", final["finish__design__die__area"])
    figure("utilisation_pct", 100 * final["finish__design__instance__area__stdcell"]
           / final["finish__design__core__area"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
