"""ngspice runs of a command bench"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORE = ROOT / "spice" / "onelac_analog.spice"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
# ngspice cuts trtol to 1 in any deck with XSPICE devices; set as signoff/onelac.toml sets it
XSPICE_INIT = ["set xtrtol=20"]
MODELS = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
INCLUDE = re.compile(r'^\.include\s+"?(\S+?)"?\s*$', re.IGNORECASE)
# failures that ngspice reports only in its log
FATAL = ["d_cosim failed to load", "timestep too small", "no convergence", "error:", "fatal"]


class RunError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; run this bench through signoff")
    return value


def write_spiceinit(folder, xspice=False):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = SPICEINIT + (XSPICE_INIT if xspice else []) + [f"osdi {osdi / name}.osdi" for name in MODELS]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def body(path, changes=()):
    """A deck's lines with the project's includes expanded; cells come from the signoff netlist.

    Each (pattern, line) in changes replaces the deck's own lines that match,
    includes too, before any include is expanded."""
    lines = []
    for line in Path(path).read_text().splitlines():
        replaced = [replacement for pattern, replacement in changes if re.match(pattern, line.strip())]
        if replaced:
            lines.append(replaced[0])
            continue
        match = INCLUDE.match(line.strip())
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = match.group(1).replace("$ROOT", str(ROOT))
        if target.startswith(str(ROOT / "build" / "netlist")) or target == "sg13g2_stdcell.spice":
            continue
        if Path(target) == CORE or Path(target).parent == ROOT / "benches":
            lines += body(target)
        else:
            raise RunError(f"{path}: unexpected include {line.strip()}")
    return lines


def compose(deck, changes=()):
    """A bench deck with the signoff header and cells, each (pattern, line) in changes applied."""
    lines = body(deck, changes)
    text = [lines[0], f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    text += lines[1:]

    # the corner's supplies last, as signoff sets them in its own decks
    text.append(f".param vdd={environment('SIGNOFF_VDD')} vddd={environment('SIGNOFF_VDDD')}")
    return "\n".join(text) + "\n"


def run(folder, name, deck):
    """Run one deck in folder; returns its log, and fails on any error that ngspice only logs."""
    folder = Path(folder)
    folder.joinpath(f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False).returncode
    text = folder.joinpath(f"{name}.log").read_text(errors="replace")
    found = [word for word in FATAL if word in text.lower()]
    if status or found:
        raise RunError(f"{name}: ngspice {'exit ' + str(status) if status else 'logged ' + ', '.join(found)};"
                       f" see {folder / (name + '.log')}")
    return text


def figures(text, prefix=""):
    """The name = value lines that a deck echoes."""
    values = {}
    for match in re.finditer(r"^\s*(" + prefix + r"\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RunError(f"cannot read {match.group(0).strip()!r}") from None
    return values
