# ==========================================================================
# table.py    ngspice wrdata tables with a header row
# ==========================================================================

import math
import os

import numpy as np


class TableError(ValueError):
    pass


def _name(raw):
    """v(xdut.xana.topp) is column topp."""
    name = raw.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


def read_table(path, required=()):
    """Columns by name from a file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error

    # A file cut off mid-line has no final newline.
    if not text.endswith("\n"):
        raise TableError(f"{path}: last line is incomplete")
    lines = text.splitlines()
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two data rows")

    names = [_name(item) for item in lines[0].split()]
    if not names or names[0] != "time":
        raise TableError(f"{path}: header does not start with time")
    if len(set(names)) != len(names):
        raise TableError(f"{path}: repeated column name")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: value is not finite")
        rows.append(values)

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise TableError(f"{path}: time runs backwards")
    table = {name: data[:, column] for column, name in enumerate(names)}

    missing = [name for name in required if _name(name) not in table]
    if missing:
        raise TableError(f"{path}: missing columns {', '.join(missing)}")
    return table


def run_file(option, name):
    """The path given, or NAME in the run folder that signoff sets."""
    if option is not None:
        return option
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        raise TableError(f"no path for {name} and no SIGNOFF_DIR in the environment")
    return os.path.join(folder, name)


def corner_value(option, name):
    """The value given, or the corner's parameter that signoff sets."""
    if option is not None:
        return option
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise TableError(f"no --{name} and no SIGNOFF_{name.upper()} in the environment")
    return float(text)
