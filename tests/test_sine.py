# ==========================================================================
# test_sine.py    sine fit, excess error and residual by direction
# ==========================================================================

import numpy as np
import pytest

from sarmeas.sine import SineError, by_direction, excess_error, rms, sine_fit

SAMPLES = 32
CYCLES = 15


def record(amplitude=100.0, offset=128.0, phase=0.3):
    angle = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES + phase
    return offset + amplitude * np.sin(angle), np.sin(angle), np.cos(angle)


# sine fit
def test_fit_of_a_pure_sine_leaves_nothing():
    values, _, _ = record()
    residual, amplitude = sine_fit(values, CYCLES, SAMPLES)
    assert np.max(np.abs(residual)) < 1e-9
    assert amplitude == pytest.approx(100.0)


def test_fit_needs_the_whole_record():
    values, _, _ = record()
    with pytest.raises(SineError):
        sine_fit(values[:-1], CYCLES, SAMPLES)


def test_rms_of_nothing_fails():
    with pytest.raises(SineError):
        rms([])


# excess error
def test_excess_error_ignores_gain_offset_and_delay():
    ideal, _, _ = record()
    alternating = 0.3 * (-1.0) ** np.arange(SAMPLES)
    shifted, _, _ = record(amplitude=101.0, offset=131.0, phase=0.35)
    assert excess_error(shifted + alternating, ideal, CYCLES, SAMPLES) == pytest.approx(0.3)


def test_excess_error_is_zero_for_the_ideal_record():
    ideal, _, _ = record()
    codes = np.floor(ideal)
    assert excess_error(codes, codes, CYCLES, SAMPLES) == 0.0


# residual by direction
def test_direction_groups_keep_their_sign():
    _, level, slope = record()
    residual = np.where(slope > 0, 0.2, -0.2) + np.where(level >= 0.5, 0.1, 0.0)
    groups = by_direction(residual, slope, level)
    assert groups["rise"][0] == pytest.approx(0.2 + 0.1 * np.mean(level[slope > 0] >= 0.5))
    assert groups["rise_top"][0] == pytest.approx(0.3)
    assert groups["fall_top"][0] == pytest.approx(-0.1)
    assert groups["rise_bottom"][0] == pytest.approx(0.2)
    assert groups["fall_bottom"][0] == pytest.approx(-0.2)
    assert sum(groups[name][1] for name in ("rise", "fall")) == SAMPLES


def test_direction_groups_need_every_group():
    _, level, slope = record()
    with pytest.raises(SineError):
        by_direction(np.zeros(SAMPLES), slope, np.abs(level))


def test_direction_groups_need_equal_lengths():
    _, level, slope = record()
    with pytest.raises(SineError):
        by_direction(np.zeros(SAMPLES - 1), slope, level)
