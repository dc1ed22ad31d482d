# ==========================================================================
# steps.py    top-plate steps and residues of the DAC
# ==========================================================================

import numpy as np

from .codes import CaptureError
from .waves import bit_at, crossings, level_at

DECISIONS = 8
FULL_SCALE_LSB = 2 ** (DECISIONS - 1)


def conversion_strobes(table, threshold):
    """The comparator clocks of each complete conversion, by sampling instant.

    A conversion still running when the table ends is left out.
    """
    time = table["time"]
    strobes = crossings(time, table["ckc"], threshold)
    falls = crossings(time, table["trk"], threshold, rising=False)
    rises = crossings(time, table["trk"], threshold)

    conversions = []
    for fall in falls:
        later = rises[rises > fall]
        end = later[0] if len(later) else time[-1]
        window = strobes[(strobes > fall) & (strobes < end)]
        if not len(later) and len(window) < DECISIONS:
            continue
        if len(window) != DECISIONS:
            raise CaptureError(f"{len(window)} comparator clocks in the conversion sampled at {fall:.4g} s")
        conversions.append((float(fall), window))
    return conversions


def ideal_step(table, bit, instant, threshold):
    """Signed ideal top-plate step of a bit from its enable and direction, in LSB."""
    time = table["time"]
    if not bit_at(time, table[f"en{bit}"], instant, threshold):
        return 0.0
    return -(2.0**bit) if bit_at(time, table[f"dir{bit}"], instant, threshold) else 2.0**bit


def bit_steps(table, threshold, full_scale, settle=2e-9):
    """Differential top-plate step of each bit against its ideal, in LSB.

    Each step is read between the settled levels just before two
    successive comparator clocks, where the comparator is precharged in
    both, so its kickback cancels and only the DAC moves the plates.
    """
    time = table["time"]
    lsb = 2.0 * full_scale / 2**DECISIONS
    difference = table["topp"] - table["topn"]

    results = []
    for fall, window in conversion_strobes(table, threshold):
        levels = level_at(time, difference, window - settle)
        for index in range(DECISIONS - 1):
            bit = DECISIONS - 2 - index
            ideal = ideal_step(table, bit, window[index + 1] - settle, threshold)
            step = (levels[index + 1] - levels[index]) / lsb
            results.append({"sample": fall, "bit": bit, "step": float(step), "ideal": ideal})
    if not results:
        raise CaptureError("no complete conversion to read steps from")
    return results


def worst_step_error(results):
    errors = [abs(result["step"] - result["ideal"]) for result in results]
    worst = int(np.argmax(errors))
    return errors[worst], results[worst]


def residues(table, threshold, full_scale, settle=2e-9):
    """Analog error of each conversion from its last residue, in LSB.

    The top-plate difference settled before the last comparator clock is
    set against the input at the sampling instant plus the ideal steps of
    the bits switched so far. The difference is the error that the last
    decision sees, referred to the input: DAC gain, held-input gain and
    charge from the switches and the comparator. The comparator's own
    offset is not in it.
    """
    time = table["time"]
    lsb = 2.0 * full_scale / 2**DECISIONS
    difference = table["topp"] - table["topn"]
    source = table["vinp_src"] - table["vinn_src"]

    results = []
    for fall, window in conversion_strobes(table, threshold):
        last = window[-1] - settle
        held = float(level_at(time, source, fall)) / lsb
        ideal = held + sum(ideal_step(table, bit, last, threshold) for bit in range(DECISIONS - 1))
        measured = float(level_at(time, difference, last)) / lsb
        results.append({"sample": fall, "input": held, "error": measured - ideal})
    if not results:
        raise CaptureError("no complete conversion to read a residue from")
    return results


def gain_error(results):
    """Straight-line fit of the errors against the input: (gain at full scale, offset), in LSB."""
    inputs = np.array([result["input"] for result in results])
    errors = np.array([result["error"] for result in results])
    if len(results) < 3 or np.ptp(inputs) < FULL_SCALE_LSB:
        raise CaptureError("the gain fit needs three inputs spread over at least half the range")
    slope, offset = np.polyfit(inputs, errors, 1)
    return float(slope * FULL_SCALE_LSB), float(offset)
