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
