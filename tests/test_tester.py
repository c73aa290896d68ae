"""Test-mode gap, gain solve, step and line error."""

import numpy as np
import pytest

from loop import convert
from pigmet.tester import Pair, code_step_lsb, gap_lsb, line_error_lsb, solve_gain

GAIN, G_SMALL, TRANSFER, WINDOW = 1.97, 0.985, 0.99, 0.005
LSB = 2 / 1024


def loop(vin, force_r):
    return convert(vin, GAIN, G_SMALL, TRANSFER, WINDOW, force_r)


def pair(threshold, vin):
    return Pair(threshold, loop(vin, 1), loop(vin, 0))


def test_gap_of_raw_weights_is_positive_and_a_few_lsb():
    # With G below 2, R=1 raises the raw code by the gap of 3 to 5 LSB
    gap = gap_lsb(pair(1, -0.25 / TRANSFER), 2.0)
    assert 3.0 < gap < 4.0


def test_gap_vanishes_at_true_gain():
    assert abs(gap_lsb(pair(2, 0.25 / TRANSFER), GAIN)) < 0.1


def test_solve_recovers_gain_from_both_thresholds():
    gain, thresholds = solve_gain([pair(1, -0.2515), pair(2, 0.2515)])
    assert thresholds == [1, 2]
    assert abs(gain - GAIN) < 1e-3


@pytest.mark.parametrize("true_gain", [1.93, 2.04])
def test_solve_follows_other_gains(true_gain):
    one = convert(-0.2515, true_gain, G_SMALL, TRANSFER, WINDOW, 1)
    zero = convert(-0.2515, true_gain, G_SMALL, TRANSFER, WINDOW, 0)
    gain, _ = solve_gain([Pair(1, one, zero)])
    assert abs(gain - true_gain) < 2e-3


def test_pair_rejects_swapped_flags():
    one, zero = loop(-0.2515, 1), loop(-0.2515, 0)
    swapped = type(one)(one.d1, one.d2, one.f2, one.f1, one.r)
    with pytest.raises(ValueError):
        Pair(1, swapped, zero)


def test_pair_rejects_r_in_wrong_order():
    with pytest.raises(ValueError):
        Pair(1, loop(-0.2515, 0), loop(-0.2515, 1))


def test_pair_rejects_input_outside_window():
    with pytest.raises(ValueError):
        Pair(1, loop(-0.27, 1), loop(-0.27, 0))


def test_solve_needs_a_pair():
    with pytest.raises(ValueError):
        solve_gain([])


def test_step_is_one_lsb_after_correction_and_not_before():
    below, above = loop(-0.2515 - LSB / 2, 0), loop(-0.2515 + LSB / 2, 1)
    gain, _ = solve_gain([pair(1, -0.2515), pair(2, 0.2515)])
    assert abs(code_step_lsb(below, above, gain) - 1.0) < 0.3
    assert code_step_lsb(below, above, 2.0) > 3.5


def test_step_rejects_r_in_wrong_order():
    with pytest.raises(ValueError):
        code_step_lsb(loop(-0.2515, 1), loop(-0.2515, 0), GAIN)


def test_line_error_small_when_corrected_and_large_when_not():
    inputs = np.linspace(-0.9, 0.9, 9)
    conversions = [loop(vin, 0) for vin in inputs]
    assert line_error_lsb(inputs / LSB, conversions, GAIN) < 0.5
    assert line_error_lsb(inputs / LSB, conversions, 2.0) > 1.5


def test_line_error_rejects_short_or_repeated_input():
    conversions = [loop(0.1, 0)] * 3
    with pytest.raises(ValueError):
        line_error_lsb([1.0, 1.0, 2.0], conversions, GAIN)
    with pytest.raises(ValueError):
        line_error_lsb([1.0, 2.0], conversions[:2], GAIN)
