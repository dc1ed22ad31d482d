# ==========================================================================
# sine.py    error of a coherent sine record beyond quantisation
# ==========================================================================

import numpy as np


class SineError(ValueError):
    pass


def sine_fit(values, cycles, samples):
    """Residual of each sample from the best sine of known frequency, and its amplitude.

    Sample n lies at phase 2 pi cycles n / samples.
    """
    values = np.asarray(values, dtype=float)
    if values.size != samples:
        raise SineError(f"{values.size} samples, {samples} expected")
    if samples < 8:
        raise SineError(f"{samples} samples are too few for a sine fit")
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(samples)])
    fit, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise SineError("the record does not span the sine")
    return values - basis @ fit, float(np.hypot(fit[0], fit[1]))


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise SineError("no samples")
    return float(np.sqrt(np.mean(values**2)))


def excess_error(codes, ideal_codes, cycles, samples):
    """RMS error of codes beyond that of an ideal quantiser at the same instants, in LSB.

    Each record is judged against its own best sine, so gain, offset and a
    fixed delay do not count. The ideal record's residual is its
    quantisation error, and the two are taken as uncorrelated.
    """
    residual, _ = sine_fit(codes, cycles, samples)
    quantised, _ = sine_fit(ideal_codes, cycles, samples)
    return float(np.sqrt(max(0.0, rms(residual) ** 2 - rms(quantised) ** 2)))


def by_direction(residual, slope, level, edge=0.5):
    """Mean residual and count of rising and falling samples, over the whole
    record and near each end, where the level (fraction of full scale) lies
    beyond +-edge.
    """
    residual = np.asarray(residual, dtype=float)
    slope = np.asarray(slope, dtype=float)
    level = np.asarray(level, dtype=float)
    if not residual.size == slope.size == level.size:
        raise SineError("residual, slope and level differ in length")
    rising = slope > 0
    everywhere = np.ones(residual.size, dtype=bool)
    result = {}
    for place, chosen in (("", everywhere), ("_top", level >= edge), ("_bottom", level <= -edge)):
        for direction, moving in (("rise", rising), ("fall", ~rising)):
            name = direction + place
            if not np.any(chosen & moving):
                raise SineError(f"no {direction} sample {place.strip('_') or 'in the record'}")
            result[name] = (float(residual[chosen & moving].mean()), int(np.count_nonzero(chosen & moving)))
    return result
