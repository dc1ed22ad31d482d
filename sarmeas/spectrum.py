# ==========================================================================
# spectrum.py    SNDR of a coherent sine and code-density DNL
# ==========================================================================

import numpy as np


def sndr_db(samples):
    """SNDR of a coherently sampled sine, rectangular window."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 16:
        raise ValueError("too few samples for a spectrum")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    signal_bin = int(np.argmax(power))
    signal = power[signal_bin]
    rest = power.sum() - signal
    if rest <= 0:
        raise ValueError("no noise or distortion in the record")
    return 10.0 * np.log10(signal / rest)


def dnl_from_ramp(codes, bits):
    """DNL of every inner code from a uniform-ramp code histogram, in LSB."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise ValueError("no codes")
    if codes.min() < 0 or codes.max() >= 2**bits:
        raise ValueError("code outside the converter's range")
    histogram = np.bincount(codes, minlength=2**bits).astype(float)

    # End codes collect the over-range, so they are left out.
    inner = histogram[1:-1]
    if inner.sum() == 0:
        raise ValueError("no inner codes hit")
    return inner / inner.mean() - 1.0


def worst_dnl(dnl):
    dnl = np.asarray(dnl)
    return float(dnl[np.argmax(np.abs(dnl))])
