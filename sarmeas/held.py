# ==========================================================================
# held.py    held-sample distortion of the top-plate samplers
# ==========================================================================

import argparse
import sys

import numpy as np

from .table import TableError, corner_value, read_table, run_file
from .waves import crossings, level_at


class HeldError(ValueError):
    pass


def held_samples(table, threshold, delay):
    """Sampling instants (TRK falls) and the top-plate difference delay later."""
    time = table["time"]
    instants = crossings(time, table["trk"], threshold, rising=False)
    instants = instants[instants + delay <= time[-1]]
    difference = table["topp"] - table["topn"]
    return instants, level_at(time, difference, instants + delay)


def sine_residuals(instants, values, frequency):
    """Departure of each sample from the best sine of known frequency and offset."""
    if len(values) < 4:
        raise HeldError(f"{len(values)} samples are too few for a sine fit")
    phase = 2 * np.pi * frequency * np.asarray(instants)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    fit, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise HeldError("the sampling instants do not span the sine")
    return values - basis @ fit, float(np.hypot(fit[0], fit[1]))


def distortion_figures(table, threshold, delay, frequency, least):
    instants, values = held_samples(table, threshold, delay)
    if len(instants) < least:
        raise HeldError(f"{len(instants)} sampling instants in the table, {least} needed")

    # The first sample may follow a track phase cut short at the start of the
    # run, so only the last ones are judged.
    instants, values = instants[-least:], values[-least:]
    residuals, amplitude = sine_residuals(instants, values, frequency)
    print(f"dist_mv = {1e3 * np.sqrt(np.mean(residuals ** 2)):.4f}")
    print(f"dist_peak_mv = {1e3 * np.max(np.abs(residuals)):.4f}")
    print(f"held_amplitude_v = {amplitude:.5f}")
    print(f"samples = {len(values)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="held-sample distortion from a sample_dist table")
    parser.add_argument("--table", help="default: sample_dist.txt in $SIGNOFF_DIR")
    parser.add_argument("--frequency", type=float, default=218.75e3, help="input frequency, Hz")
    parser.add_argument("--delay", type=float, default=30e-9, help="read-out after each TRK fall, s")
    parser.add_argument("--samples", type=int, default=16, help="samples judged, the last ones of the run")
    parser.add_argument("--dvdd", type=float, help="digital supply, default: SIGNOFF_DVDD")
    options = parser.parse_args(argv)

    try:
        table_path = run_file(options.table, "sample_dist.txt")
        dvdd = corner_value(options.dvdd, "dvdd")
        table = read_table(table_path, required=["trk", "topp", "topn"])
        distortion_figures(table, 0.5 * dvdd, options.delay, options.frequency, options.samples)
    except (HeldError, TableError) as error:
        print(f"sarmeas: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
