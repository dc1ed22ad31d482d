# ==========================================================================
# waves.py    edges and levels of sampled waveforms
# ==========================================================================

import numpy as np


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, instants):
    return np.interp(instants, time, value)


def bit_at(time, value, instants, threshold):
    return level_at(time, value, instants) >= threshold
