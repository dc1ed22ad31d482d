# ==========================================================================
# codes.py    conversion codes, errors and cycle counts
# ==========================================================================

import numpy as np

from .waves import bit_at, crossings, level_at

BITS = 8


class CaptureError(ValueError):
    pass


def ideal_code(differential, full_scale, bits=BITS):
    """Code of an ideal converter whose input span is +-full_scale."""
    lsb = 2.0 * full_scale / 2**bits
    code = np.floor(np.asarray(differential) / lsb) + 2 ** (bits - 1)
    return np.clip(code, 0, 2**bits - 1).astype(int)


def clock_period(edges):
    if len(edges) < 3:
        raise CaptureError("fewer than three clock edges")
    return float(np.median(np.diff(edges)))


def read_codes(table, threshold, bits=BITS):
    """One record per EOC pulse: EOC time, sampling instant and code."""
    time = table["time"]
    clock_edges = crossings(time, table["clk"], threshold)
    period = clock_period(clock_edges)
    eoc_edges = crossings(time, table["eoc"], threshold)
    track_falls = crossings(time, table["trk"], threshold, rising=False)

    records = []
    for eoc in eoc_edges:
        if eoc + 0.5 * period > time[-1]:
            raise CaptureError(f"EOC at {eoc:.4g} s is too close to the end of the run")
        earlier = track_falls[track_falls < eoc]
        if len(earlier) == 0:
            raise CaptureError(f"EOC at {eoc:.4g} s has no sampling instant before it")

        # MSB first: d7 carries weight 128.
        code = 0
        for bit in range(bits - 1, -1, -1):
            code = 2 * code + int(bit_at(time, table[f"d{bit}"], eoc + 0.5 * period, threshold))
        records.append({"eoc": float(eoc), "sample": float(earlier[-1]), "code": code})
    return records


def code_errors(table, records, full_scale):
    """Code minus ideal code of the source voltage at each sampling instant."""
    time = table["time"]
    instants = np.array([record["sample"] for record in records])
    differential = level_at(time, table["vinp_src"], instants) - level_at(time, table["vinn_src"], instants)
    ideal = ideal_code(differential, full_scale)
    codes = np.array([record["code"] for record in records])
    return codes - ideal, ideal


def worst_magnitude(errors):
    """Largest |error|, keeping its sign."""
    errors = np.asarray(errors)
    if errors.size == 0:
        raise CaptureError("no conversion to judge")
    return int(errors[np.argmax(np.abs(errors))])


def conversion_cycles(table, records, threshold):
    """Clock edges from the edge that sampled START to each EOC."""
    time = table["time"]
    clock_edges = crossings(time, table["clk"], threshold)
    period = clock_period(clock_edges)
    start_high = bit_at(time, table["start"], clock_edges - 0.02 * period, threshold)
    if not np.any(start_high):
        raise CaptureError("START is never high at a clock edge")

    counts = []
    opening = clock_edges[np.argmax(start_high)]
    for record in records:
        edges = clock_edges[(clock_edges > opening) & (clock_edges <= record["eoc"])]
        counts.append(len(edges))
        opening = edges[-1] if len(edges) else record["eoc"]
    return counts


def odd_count(counts):
    """The count that lies furthest from the most common one (the larger on a tie)."""
    if not counts:
        raise CaptureError("no conversion to count")
    values, occurrences = np.unique(counts, return_counts=True)
    common = values[np.argmax(occurrences)]
    return int(max(counts, key=lambda count: (abs(count - common), count)))
