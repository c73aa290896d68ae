"""Threshold misses of the DC sweep."""

import numpy as np
import pytest

from loop import convert
from pigmet.codes import nominal_input
from pigmet.sweep import threshold_misses, threshold_report

LSB = 1.2 / 1024
LEVELS = -0.15 + LSB * np.arange(-6, 7)


def sweep(centre=-0.15, half_width=3e-3, inside=0):
    """Decisions and flags of an ideal comparator with its window; inside it decides `inside`."""
    flags = np.abs(LEVELS - centre) < half_width
    decisions = np.where(flags, inside, LEVELS > centre).astype(int)
    return decisions, flags.astype(int)


def test_clean_window_has_no_miss():
    misses, flip, _ = threshold_misses(LEVELS, *sweep())
    assert misses == 0
    assert abs(flip - -0.15) < LSB


def test_decisions_inside_the_window_do_not_move_the_flip():
    for inside in (0, 1):
        misses, flip, _ = threshold_misses(LEVELS, *sweep(inside=inside))
        assert misses == 0 and abs(flip - -0.15) < LSB


def test_stray_flag_is_a_miss():
    decisions, flags = sweep()
    flags[0] = 1
    misses, _, notes = threshold_misses(LEVELS, decisions, flags)
    assert misses == 1 and "from the flip" in notes[0]


def test_window_wider_than_the_limit_misses():
    levels = -0.15 + 0.5e-3 * np.arange(-20, 21)
    flags = np.abs(levels + 0.15) < 7.2e-3
    decisions = np.where(flags, 0, levels > -0.15).astype(int)
    assert threshold_misses(levels, decisions, flags.astype(int))[0] >= 4


def test_no_flag_is_a_miss():
    decisions, _ = sweep()
    misses, flip, notes = threshold_misses(LEVELS, decisions, np.zeros_like(decisions))
    assert (misses, flip) == (1, None) and notes == ["never flags"]


def test_flags_of_the_other_threshold_miss():
    # Swapped flags: the other comparator's flags never fire near this threshold
    decisions, _ = sweep()
    _, other = sweep(centre=0.15)
    assert threshold_misses(LEVELS, decisions, other)[0] == 1


def test_window_off_the_sweep_is_a_miss():
    misses, flip, _ = threshold_misses(LEVELS, *sweep(centre=-0.15 + 6 * LSB))
    assert misses == 1 and flip is None


def test_unflagged_decisions_out_of_order_miss():
    decisions, flags = sweep()
    decisions[0] = 1
    assert threshold_misses(LEVELS, decisions, flags)[0] >= 1


def test_garbled_input_raises():
    decisions, flags = sweep()
    with pytest.raises(ValueError):
        threshold_misses(LEVELS[:-1], decisions, flags)
    with pytest.raises(ValueError):
        threshold_misses(LEVELS[::-1], decisions, flags)
    flags[2] = 3
    with pytest.raises(ValueError):
        threshold_misses(LEVELS, decisions, flags)


def loop_sweep(threshold, vp=0.004, offsets=(0.0, 0.0)):
    """First-cycle outputs of the behavioural loop swept 6 LSB either side of a threshold."""
    levels = nominal_input(threshold) + LSB * np.arange(-6, 7)
    return levels, [convert(level / 0.6, vp=vp / 0.6, offsets=offsets) for level in levels]


@pytest.mark.parametrize("threshold", [1, 2])
def test_report_judges_each_comparator_on_its_own_flags(threshold):
    levels, conversions = loop_sweep(threshold)
    found, lines = threshold_report(threshold, levels, conversions)
    assert found == 0
    assert "7 flagged inputs" in lines[0]


@pytest.mark.parametrize("threshold", [1, 2])
def test_report_counts_the_other_comparators_flags(threshold):
    levels, conversions = loop_sweep(threshold)
    found, _ = threshold_report(3 - threshold, levels, conversions)
    assert found >= 7


def test_report_sees_a_closed_window():
    levels, conversions = loop_sweep(1, vp=0.0)
    found, lines = threshold_report(1, levels, conversions)
    assert found == 1
    assert "never flags" in lines[-1]
