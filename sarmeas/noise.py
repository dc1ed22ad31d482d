# ==========================================================================
# noise.py    resistor share of the comparator's .noise estimate
# ==========================================================================

import argparse
import math
import sys

import numpy as np

from .table import TableError, run_file

# Per-element totals only: ngspice also writes each one's thermal and
# flicker parts, which would count twice.
PARTS = ("_thermal", "_1overf")


def read_raw(path):
    """Vectors of a real ASCII raw file, by lower-case name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error

    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise TableError(f"{path}: no variable or point count") from error
    if header.get("Flags") != "real":
        raise TableError(f"{path}: not a real ASCII raw file")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise TableError(f"{path}: bad variable line '{line}'")
        names.append(fields[1].lower())
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index] != "Values:":
        raise TableError(f"{path}: variable list cut short")

    # A point opens with its index beside its first value, and its other
    # values follow one a line.
    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if len(fields) == 2 and fields[0].isdigit():
            fields = fields[1:]
        if len(fields) > 1:
            raise TableError(f"{path}: bad value line '{line}'")
        numbers.extend(fields)
    try:
        values = np.array([float(number) for number in numbers])
    except ValueError as error:
        raise TableError(f"{path}: {error}") from error
    if values.size != count * points:
        raise TableError(f"{path}: {values.size} values, {count * points} expected")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: value is not finite")
    data = values.reshape(points, count)
    return {name: data[:, column] for column, name in enumerate(names)}


def read_window(path):
    try:
        with open(path) as handle:
            name, _, value = handle.read().strip().partition(" = ")
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    try:
        window = float(value)
    except ValueError as error:
        raise TableError(f"{path}: no window") from error
    if name != "window_s" or not window > 0:
        raise TableError(f"{path}: no window")
    return window


def resistor_share(vectors, window, prefix="onoise_r.xdut."):
    """Input-referred rms noise of every resistor under prefix, in V.

    Each output density is referred to the input by the circuit's gain and
    weighted by the window of an integrator that runs for window seconds,
    as the deck weights the whole.
    """
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise TableError(f"no {name} vector")
    names = [name for name in vectors if name.startswith(prefix) and not name.endswith(PARTS)]
    if not names:
        raise TableError(f"no resistor under {prefix}")

    frequency = vectors["frequency"]
    if np.any(np.diff(frequency) <= 0) or np.any(vectors["inoise_spectrum"] <= 0):
        raise TableError("frequency or input density is not usable")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    referred = sum(vectors[name] ** 2 for name in names) / gain**2
    x = math.pi * frequency * window
    weighted = referred * (np.sin(x) / x) ** 2
    area = np.sum(np.diff(frequency) * (weighted[1:] + weighted[:-1]) / 2)
    return math.sqrt(area), len(names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="resistor share of the comparator noise")
    parser.add_argument("--raw", help="default: comp_noise_parts.raw in $SIGNOFF_DIR")
    parser.add_argument("--window", help="default: comp_noise_window.txt in $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    try:
        raw = run_file(options.raw, "comp_noise_parts.raw")
        window = run_file(options.window, "comp_noise_window.txt")
        share, count = resistor_share(read_raw(raw), read_window(window))
    except TableError as error:
        print(f"sarmeas: {error}", file=sys.stderr)
        return 1
    if not share > 0:
        print("sarmeas: the resistors make no noise", file=sys.stderr)
        return 1
    print(f"noise_resistors = {count}")
    print(f"noise_resistor_mv = {1e3 * share:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
