"""ngspice binary raw files"""

import re
from pathlib import Path

import numpy as np

HEADER = ["title", "date", "plotname", "flags", "no. variables", "no. points", "variables"]
OPTIONAL = {"command", "option"}
MARKER = b"Binary:\n"


class RawError(ValueError):
    pass


def read(path, names=()):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None

    # split header and data
    end = data.find(MARKER)
    if end < 0:
        raise RawError(f"{path}: no 'Binary:' line, so not a complete binary raw file")
    try:
        lines = data[:end].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawError(f"{path}: header is not ASCII text") from None

    # parse header lines
    fields, order, position = {}, [], 0
    while position < len(lines):
        line = lines[position]
        position += 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or (key not in HEADER and key not in OPTIONAL):
            raise RawError(f"{path}: unexpected header line '{line}'")
        if key in fields:
            raise RawError(f"{path}: header field '{key}' appears twice")
        fields[key] = value.strip()
        if key not in OPTIONAL:
            order.append(key)
        if key == "variables":
            break
    if order != HEADER:
        raise RawError(f"{path}: header fields {order}, expected {HEADER} in that order")

    # check plot type and sizes
    flags = fields["flags"].lower().split()
    if "real" not in flags or "complex" in flags:
        raise RawError(f"{path}: flags '{fields['flags']}', only real data is read")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise RawError(f"{path}: variable or point count is not an integer") from None
    if count < 2 or points < 2:
        raise RawError(f"{path}: {count} variables and {points} points, too few to use")

    # parse variable list
    variables = lines[position:]
    if len(variables) != count:
        raise RawError(f"{path}: {len(variables)} variable lines, header says {count}")
    columns = []
    for index, line in enumerate(variables):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{path}: bad variable line '{line.strip()}'")
        columns.append(words[1].lower())
    if columns[0] != "time":
        raise RawError(f"{path}: first vector is '{columns[0]}', not time")

    # check data size
    body = len(data) - end - len(MARKER)
    expected = points * count * 8
    if body < expected:
        raise RawError(f"{path}: truncated, {body} bytes of data where {points} points "
                       f"of {count} vectors need {expected}")
    if body > expected:
        raise RawError(f"{path}: {body - expected} bytes after the last point "
                       "(only one plot is read)")
    values = np.frombuffer(data, dtype="<f8", count=points * count, offset=end + len(MARKER))
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data contains NaN or infinite values")
    time = values[:, 0].copy()
    if np.any(np.diff(time) < 0):
        raise RawError(f"{path}: time is not monotonic")

    # index vectors by name
    vectors = {}
    for column, name in enumerate(columns):
        keys = {name}
        wrapped = re.fullmatch(r"v\((.+)\)", name)
        if wrapped:
            keys.add(wrapped.group(1))
        for key in keys:
            if key in vectors:
                raise RawError(f"{path}: vector '{key}' appears twice")
            vectors[key] = values[:, column].copy()

    # check requested vectors
    missing = [name for name in names if name.lower() not in vectors]
    if missing:
        raise RawError(f"{path}: missing vectors {', '.join(missing)} (the bench must save them)")
    return time, vectors
