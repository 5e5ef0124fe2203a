"""Read the tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames set."""

import math
from pathlib import Path


class DataError(Exception):
    pass


def read(path):
    """{column name: list of floats}. Every row must be complete and numeric."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DataError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise DataError(f"{path} holds no data rows")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise DataError(f"{path} has no header line of vector names (set wr_vecnames)")
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise DataError(f"{path} names a vector twice")
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise DataError(f"{path} line {number} has {len(words)} fields, not {len(names)}")
        for name, word in zip(names, words):
            if not _is_number(word) or not math.isfinite(float(word)):
                raise DataError(f"{path} line {number}: {word!r} is not a finite number")
            columns[name].append(float(word))
    return columns


def column(table, name):
    """The column whose name is name, ignoring case; ngspice lowers names."""
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise DataError(f"no column {name}; the columns are {', '.join(table)}")


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
