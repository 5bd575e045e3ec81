"""Reading the tables that ngspice writes with wrdata."""

import math
from pathlib import Path

import numpy


class DataError(ValueError):
    """A table that is missing, empty or garbled."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name in lower case."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise DataError(f"{path}: repeated column names {names}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise DataError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {words}") from None
        if not all(map(math.isfinite, values)):
            raise DataError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    table = numpy.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise DataError(f"no column {name} among {sorted(table)}") from None


def raw_final_values(path):
    """Last point of every node voltage in a binary raw file from ngspice's write, by node name in lower case."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DataError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise DataError(f"{path}: the header has no variable count, point count or list") from None
    variables = [line.split() for line in header[start:start + count]]
    if len(variables) != count or any(len(words) < 3 for words in variables):
        raise DataError(f"{path}: {len(variables)} variables listed under a count of {count}")
    values = numpy.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if points < 1 or values.size < count * points:
        raise DataError(f"{path}: {values.size} values for {count} variables at {points} points")
    last = values[count * (points - 1):count * points]
    found = {}
    for (_, name, kind, *_rest), value in zip(variables, last):
        if kind == "voltage":
            name = name.lower()
            found[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = float(value)
    if not found or not all(map(math.isfinite, found.values())):
        raise DataError(f"{path}: no finite node voltages at the last point")
    return found
