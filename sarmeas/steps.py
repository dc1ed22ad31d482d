# ==========================================================================
# steps.py    signed top-plate step of every DAC bit
# ==========================================================================

import numpy as np

from .codes import CaptureError
from .waves import bit_at, crossings, level_at

DECISIONS = 8


def bit_steps(table, threshold, full_scale, settle=2e-9):
    """Differential top-plate step of each bit against its ideal, in LSB.

    Each step is read between the settled levels just before two
    successive comparator clocks, where the comparator is precharged in
    both, so its kickback cancels and only the DAC moves the plates.
    """
    time = table["time"]
    lsb = 2.0 * full_scale / 2**DECISIONS
    difference = table["topp"] - table["topn"]
    strobes = crossings(time, table["ckc"], threshold)
    falls = crossings(time, table["trk"], threshold, rising=False)
    rises = crossings(time, table["trk"], threshold)

    results = []
    for fall in falls:
        later = rises[rises > fall]
        end = later[0] if len(later) else time[-1]
        window = strobes[(strobes > fall) & (strobes < end)]
        if not len(later):
            if len(window) < DECISIONS:
                continue
        if len(window) != DECISIONS:
            raise CaptureError(f"{len(window)} comparator clocks in the conversion sampled at {fall:.4g} s")

        levels = level_at(time, difference, window - settle)
        for index in range(DECISIONS - 1):
            bit = DECISIONS - 2 - index
            after = window[index + 1] - settle
            enabled = bit_at(time, table[f"en{bit}"], after, threshold)
            down = bit_at(time, table[f"dir{bit}"], after, threshold)
            ideal = 0.0
            if enabled:
                ideal = -(2**bit) if down else 2**bit
            step = (levels[index + 1] - levels[index]) / lsb
            results.append({"sample": float(fall), "bit": bit, "step": float(step), "ideal": ideal})
    if not results:
        raise CaptureError("no complete conversion to read steps from")
    return results


def worst_step_error(results):
    errors = [abs(result["step"] - result["ideal"]) for result in results]
    worst = int(np.argmax(errors))
    return errors[worst], results[worst]
