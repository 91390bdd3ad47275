"""Value-change dumps: the changes of each net, as Icarus writes them"""

import re
from pathlib import Path

# the unit of a '$timescale' line, in seconds
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class VcdError(ValueError):
    pass


def read(path):
    """{net name: [change times in s]} from a dump, the first value of each net left out."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise VcdError(f"{path}: cannot read ({error.strerror})") from None
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise VcdError(f"{path}: no '$enddefinitions', so not a complete dump")

    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not scale:
        raise VcdError(f"{path}: no readable '$timescale'")
    unit = int(scale[1]) * UNITS[scale[2]]
    names = {}
    for code, name in re.findall(r"\$var\s+\S+\s+\d+\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", header):
        names.setdefault(code, name)
    if not names:
        raise VcdError(f"{path}: no '$var' line")

    changes = {name: [] for name in names.values()}
    seen = set()
    now = None
    for number, line in enumerate(body.splitlines()[1:], 2):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            now = int(line[1:]) * unit
            continue
        if line[0] in "01xzXZ":
            code = line[1:]
        elif line[0] in "bBrR":
            code = line.split()[-1]
        else:
            raise VcdError(f"{path}: body line {number} unreadable: '{line}'")
        if code not in names or now is None:
            raise VcdError(f"{path}: body line {number} names no declared net at a known time: '{line}'")
        if code in seen:
            changes[names[code]].append(now)
        seen.add(code)
    return changes
