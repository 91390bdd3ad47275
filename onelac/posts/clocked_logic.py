"""Control logic testbench and reset test"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from onelac.lib.report import figure, progress

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "onelac_ctrl.sv"
BENCH = ROOT / "tests" / "logic" / "onelac_ctrl_tb.sv"
RESET = ROOT / "tests" / "logic" / "reset_tb.sv"
CASES = ROOT / "tests" / "cases" / "logic"
MISMATCH = re.compile(r"^cycle \d+ \w+ expected \d+ got \S+$")


class BenchError(RuntimeError):
    pass


def last_count(text, name):
    """The number on the one line `NAME N` of a run's output."""
    lines = [line.strip() for line in text.splitlines() if line.strip().split(" ")[0] == name]
    if not lines:
        raise BenchError(f"no final '{name}' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name}' lines")
    match = re.fullmatch(rf"{name} (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled line '{lines[0]}'")
    return int(match.group(1))


def case_failures(text):
    """Failures of one case from the testbench's output."""
    failures = last_count(text, "failures")
    mismatches = [line for line in text.splitlines() if line.startswith("cycle ")]
    for line in mismatches:
        if not MISMATCH.match(line):
            raise BenchError(f"garbled line '{line}'")
    if bool(mismatches) and failures == 0:
        raise BenchError(f"{len(mismatches)} mismatches but no failures")
    return failures


def reset_unknown(text):
    """Outputs left unknown after reset, from the reset test's output."""
    if last_count(text, "unknown_before_reset") == 0:
        raise BenchError("no output was unknown before reset, so the simulator cannot show an unknown")
    return last_count(text, "unknown_outputs")


def case_names(folder):
    names = {path.stem for path in folder.glob("*.in")} | {path.stem for path in folder.glob("*.out")}
    return sorted(names)


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}; see {log}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the path")

        names = case_names(CASES)
        if not names:
            raise BenchError(f"no cases in {CASES}")

        # Compile both benches
        bench, reset = work / "onelac_ctrl_tb.vvp", work / "reset_tb.vvp"
        progress("compiling the testbench and the reset test")
        run(["iverilog", "-g2012", "-o", str(bench), str(RTL), str(BENCH)], work / "compile_tb.log", work)
        run(["iverilog", "-g2012", "-o", str(reset), str(RTL), str(RESET)], work / "compile_reset.log", work)

        # Run every case
        failures = 0
        for name in names:
            text = run(["vvp", "-n", str(bench), f"+dir={CASES}", f"+case={name}"], work / f"{name}.log", work)
            try:
                count = case_failures(text)
            except BenchError as error:
                raise BenchError(f"case {name}: {error}") from None
            for line in text.splitlines()[:20]:
                if line.startswith("cycle ") or "bad line" in line or "cannot open" in line:
                    progress(f"  {line}")
            progress(f"case {name}: {count} failures")
            failures += count

        # Reset test
        text = run(["vvp", "-n", str(reset)], work / "reset.log", work)
        unknown = reset_unknown(text)
        progress(f"reset test: {unknown} outputs unknown after reset")
    except BenchError as error:
        print(f"onelac.posts.clocked_logic: error: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"simulator CPU time {used.ru_utime + used.ru_stime:.1f} s")
    figure("failures", failures)
    figure("reset_unknown_outputs", unknown)
    figure("cases", len(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
