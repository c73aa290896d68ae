"""Test-mode gap, window search, gain solve, step and line error."""

import numpy as np
import pytest

from loop import LoopTester, convert
from pigmet.codes import CYCLES, LSB_V, Conversion, nominal_input
from pigmet.tester import (SPAN_V, FirstCycle, Outcome, Pair, WindowNotFound, code_step_lsb, find_step, find_trip,
                           find_window, gap_lsb, line_deviation_lsb, line_error_lsb, solve_gain)

GAIN, G_SMALL, TRANSFER, WINDOW = 1.97, 0.985, 0.99, 0.005
LSB = 2 / 1024


def loop(vin, force_r):
    return convert(vin, GAIN, G_SMALL, TRANSFER, WINDOW, force_r)


def pair(threshold, vin):
    return Pair(threshold, loop(vin, 1), loop(vin, 0))


def typed(selections, flagged_cycle1=1, r=False):
    """A conversion typed by hand from S of each cycle, flagged in cycle 1 at threshold 1 or 2."""
    columns = {name: np.zeros(CYCLES, dtype=bool) for name in ("d1", "d2", "f1", "f2", "r")}
    for cycle, value in enumerate(selections):
        columns["d1"][cycle] = value >= 0
        columns["d2"][cycle] = value > 0
    columns[f"f{flagged_cycle1}"][0] = True
    columns["r"][0] = r
    # The flagged comparator's own decision is the opposite of R, so only R can set S
    columns[f"d{flagged_cycle1}"][0] = not r
    return Conversion(**columns)


def quiet(*_):
    pass


# Gap and solve

def test_gap_of_typed_pair_is_known():
    # S differs by +1, -1, -1 in cycles 1 to 3: beta = 512 (1/G - 1/G^2 - 1/G^3)
    with_r1 = typed([0] * CYCLES, r=True)
    with_r0 = typed([-1, 1, 1] + [0] * (CYCLES - 3), r=False)
    known = Pair(1, with_r1, with_r0)
    assert gap_lsb(known, 2.0) == pytest.approx(64.0)
    assert gap_lsb(known, 1.8) == pytest.approx(512 * (1 / 1.8 - 1 / 1.8 ** 2 - 1 / 1.8 ** 3))
    solution = solve_gain([known])
    assert solution.gain == pytest.approx((1 + 5 ** 0.5) / 2, abs=1e-7)


def test_gap_of_raw_weights_is_positive_and_a_few_lsb():
    # With G below 2, R=1 raises the raw code by the gap of 3 to 5 LSB
    gap = gap_lsb(pair(1, -0.25 / TRANSFER), 2.0)
    assert 3.0 < gap < 4.0


def test_gap_of_raw_weights_turns_negative_above_two():
    one = convert(-0.2515, 2.06, G_SMALL, TRANSFER, WINDOW, 1)
    zero = convert(-0.2515, 2.06, G_SMALL, TRANSFER, WINDOW, 0)
    assert gap_lsb(Pair(1, one, zero), 2.0) < -3.0


def test_gap_vanishes_at_true_gain():
    assert abs(gap_lsb(pair(2, 0.25 / TRANSFER), GAIN)) < 0.1


def test_solve_recovers_gain_from_both_thresholds():
    solution = solve_gain([pair(1, -0.2515), pair(2, 0.2515)])
    assert solution.thresholds == (1, 2)
    assert abs(solution.gain - GAIN) < 1e-3


def test_solve_names_only_thresholds_it_had():
    assert solve_gain([pair(1, -0.2515)]).thresholds == (1,)
    assert solve_gain([pair(2, 0.2515)]).thresholds == (2,)


@pytest.mark.parametrize("true_gain", [1.93, 2.04])
def test_solve_follows_other_gains(true_gain):
    one = convert(-0.2515, true_gain, G_SMALL, TRANSFER, WINDOW, 1)
    zero = convert(-0.2515, true_gain, G_SMALL, TRANSFER, WINDOW, 0)
    assert abs(solve_gain([Pair(1, one, zero)]).gain - true_gain) < 2e-3


def test_pair_rejects_swapped_flags():
    one, zero = loop(-0.2515, 1), loop(-0.2515, 0)
    swapped = Conversion(one.d1, one.d2, one.f2, one.f1, one.r)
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


# Step and line error

def test_step_is_one_lsb_after_correction_and_not_before():
    below, above = loop(-0.2515 - LSB / 2, 0), loop(-0.2515 + LSB / 2, 1)
    solution = solve_gain([pair(1, -0.2515), pair(2, 0.2515)])
    assert abs(solution.step_lsb(below, above) - TRANSFER) < 0.3
    assert code_step_lsb(below, above, 2.0) > 3.5


def test_step_rejects_r_in_wrong_order():
    with pytest.raises(ValueError):
        code_step_lsb(loop(-0.2515, 1), loop(-0.2515, 0), GAIN)


def test_judging_refuses_conversions_of_the_solve():
    used = pair(1, -0.2515)
    solution = solve_gain([used, pair(2, 0.2515)])
    with pytest.raises(ValueError):
        solution.step_lsb(used.with_r0, loop(-0.2515 + LSB, 1))
    inputs = np.array([-0.6, -0.2515, 0.1, 0.5])
    conversions = [loop(-0.6, 0), used.with_r1, loop(0.1, 0), loop(0.5, 0)]
    with pytest.raises(ValueError):
        solution.line_error_lsb(inputs / LSB, conversions)


def test_line_error_small_when_corrected_and_large_when_not():
    inputs = np.linspace(-0.9, 0.9, 9)
    conversions = [loop(vin, 0) for vin in inputs]
    assert line_error_lsb(inputs / LSB, conversions, GAIN) < 0.5
    assert line_error_lsb(inputs / LSB, conversions, 2.0) > 1.5


def textbook_deviation(inputs, codes):
    slope = np.sum((inputs - inputs.mean()) * (codes - codes.mean())) / np.sum((inputs - inputs.mean()) ** 2)
    line = codes.mean() + slope * (inputs - inputs.mean())
    return np.abs(codes - line)


@pytest.mark.parametrize("bumps", [
    {0: 3.0, 4: 1.0},      # largest at the first point
    {0: 1.0, 4: 3.0},      # largest at the last point
    {2: -3.0, 4: 1.0},     # largest below the line
    {0: -1.0, 2: 2.5},     # largest inside, above
])
def test_line_deviation_picks_the_largest_in_either_order(bumps):
    inputs = np.arange(5.0) * 100
    codes = inputs * 0.99 + 7.0
    for index, bump in bumps.items():
        codes[index] += bump
    expected = textbook_deviation(inputs, codes)
    error, slope = line_deviation_lsb(inputs, codes)
    assert error == pytest.approx(expected.max())
    assert np.argmax(expected) in bumps
    # The same points in reverse order give the same answer
    assert line_deviation_lsb(inputs[::-1], codes[::-1])[0] == pytest.approx(expected.max())


def test_line_error_rejects_short_or_repeated_input():
    conversions = [loop(0.1, 0)] * 3
    with pytest.raises(ValueError):
        line_error_lsb([1.0, 1.0, 2.0], conversions, GAIN)
    with pytest.raises(ValueError):
        line_error_lsb([1.0, 2.0], conversions[:2], GAIN)
    with pytest.raises(ValueError):
        line_error_lsb([1.0, 2.0, 3.0, 4.0], conversions, GAIN)


# Window search

OFFSETS_MV = [-40.0, -23.0, -6.5, 0.0, 2.0, 11.0, 40.0]
WINDOWS_MV = [0.75, 1.5, 3.5, 7.0]


@pytest.mark.parametrize("threshold", [1, 2])
@pytest.mark.parametrize("offset_mv", OFFSETS_MV)
@pytest.mark.parametrize("vp_mv", WINDOWS_MV)
def test_search_finds_moved_windows(threshold, offset_mv, vp_mv):
    offsets = [0.0, 0.0]
    offsets[threshold - 1] = offset_mv * 1e-3
    tester = LoopTester(vp_v=vp_mv * 1e-3, offsets_v=offsets)
    search = find_window(tester, threshold, log=quiet)
    assert search.pair.threshold == threshold
    assert search.pair.with_r1.r[0] and not search.pair.with_r0.r[0]
    # The flagged input lies in the window, referred to the input through t
    centre = (nominal_input(threshold) * TRANSFER + offsets[threshold - 1]) / TRANSFER
    assert abs(search.vin - centre) < vp_mv * 1e-3 / TRANSFER
    # One flagged conversion and its partner run to the end, every other probe is cut
    assert tester.full == 2
    assert tester.cut <= 12
    print(f"threshold {threshold}, offset {offset_mv:+.1f} mV, Vp {vp_mv} mV: {tester.cut} cut probes")


@pytest.mark.parametrize("threshold", [1, 2])
def test_search_steps_towards_the_window(threshold):
    # A window 20 mV below the nominal threshold is sought below it only
    offsets = [0.0, 0.0]
    offsets[threshold - 1] = -20e-3
    tester = LoopTester(vp_v=2e-3, offsets_v=offsets)
    search = find_window(tester, threshold, log=quiet)
    nominal = nominal_input(threshold)
    assert all(probe.vin <= nominal for probe in search.probes)


@pytest.mark.parametrize("threshold", [1, 2])
def test_search_fails_beyond_its_span(threshold):
    offsets = [0.0, 0.0]
    offsets[threshold - 1] = -(SPAN_V + 5e-3)
    with pytest.raises(WindowNotFound, match="never flags"):
        find_window(LoopTester(vp_v=3e-3, offsets_v=offsets), threshold, log=quiet)


@pytest.mark.parametrize("threshold", [1, 2])
def test_search_fails_on_a_closed_window(threshold):
    offsets = [0.0, 0.0]
    offsets[threshold - 1] = 9e-3
    with pytest.raises(WindowNotFound, match="with no flag"):
        find_window(LoopTester(vp_v=0.0, offsets_v=offsets), threshold, log=quiet)


def test_search_ignores_the_other_comparators_flags():
    # Flags swapped between the comparators: threshold 1 sees only comparator 2's flags
    tester = LoopTester(vp_v=3e-3)

    def swapped(vin, force_r, finish):
        conversion = tester.conversion(vin, force_r)
        crossed = Conversion(conversion.d1, conversion.d2, conversion.f2, conversion.f1, conversion.r)
        first = FirstCycle.of(crossed)
        return Outcome(vin, force_r, first, crossed if finish(first) else None)

    with pytest.raises(WindowNotFound):
        find_window(swapped, 1, log=quiet)


def test_search_moves_inwards_when_the_partner_leaves_the_window():
    # The threshold drifts up by 1.8 mV after the first flagged conversion
    tester = LoopTester(vp_v=1.5e-3, offsets_v=(0.0, 0.0))
    drifted = LoopTester(vp_v=1.5e-3, offsets_v=(1.8e-3, 0.0))
    state = {"flagged": False}

    def drifting(vin, force_r, finish):
        source = drifted if state["flagged"] else tester
        outcome = source(vin, force_r, finish)
        state["flagged"] |= outcome.first.f1
        return outcome

    search = find_window(drifting, 1, log=quiet)
    assert search.pair is not None
    assert len(search.probes) == 4 and search.vin > nominal_input(1)


def test_search_walks_back_from_a_stray_first_flag():
    # The first conversion flags at the nominal input, 3 mV below a window that starts at
    # +3.5 mV, and every later conversion sees the true window
    tester = LoopTester(vp_v=1.5e-3, offsets_v=(0.0, 5e-3))
    state = {"first": True}

    def stray(vin, force_r, finish):
        if not state["first"]:
            return tester(vin, force_r, finish)
        state["first"] = False
        true = tester.conversion(vin, force_r)
        columns = {name: getattr(true, name).copy() for name in ("d1", "d2", "f1", "f2", "r")}
        columns["f2"][0], columns["r"][0] = True, bool(force_r)
        conversion = Conversion(**columns)
        return Outcome(vin, force_r, FirstCycle.of(conversion), conversion)

    print("a stray flag on the first conversion, 3 mV below comparator 2's window")
    search = find_window(stray, 2, log=quiet)
    assert search.pair is not None
    assert search.vin > nominal_input(2) + 3e-3


def test_search_rejects_a_callback_that_answers_another_input():
    tester = LoopTester()

    def wrong(vin, force_r, finish):
        return tester(vin + 1e-3, force_r, finish)

    with pytest.raises(ValueError):
        find_window(wrong, 1, log=quiet)


def test_outcome_rejects_a_first_cycle_that_disagrees():
    conversion = loop(-0.2515, 1)
    first = FirstCycle.of(conversion)
    with pytest.raises(ValueError):
        Outcome(-0.15, 1, FirstCycle(first.d1, first.d2, False, True, first.r), conversion)


@pytest.mark.parametrize("offset_mv", [-30.0, 0.0, 17.0])
def test_tester_procedure_on_the_loop(offset_mv):
    tester = LoopTester(vp_v=3e-3, offsets_v=(offset_mv * 1e-3, -offset_mv * 1e-3))
    first = find_window(tester, 1, log=quiet)
    second = find_window(tester, 2, log=quiet)
    solution = solve_gain([first.pair, second.pair])
    assert solution.thresholds == (1, 2)
    assert abs(solution.gain - tester.gain) < 2e-3
    below, above = (outcome.conversion for outcome in find_step(tester, first.vin, log=quiet))
    step = solution.step_lsb(below, above)
    assert abs(step - TRANSFER) < 0.3
    assert code_step_lsb(below, above, 2.0) > 3.0
    inputs = np.array([-0.45, -0.22, 0.03, 0.27, 0.52])
    conversions = [tester.conversion(vin, 0) for vin in inputs]
    assert solution.line_error_lsb(inputs / LSB_V, conversions) < 0.5
    assert line_error_lsb(inputs / LSB_V, conversions, 2.0) > 1.0


# Trip point for the sweep

@pytest.mark.parametrize("threshold", [1, 2])
@pytest.mark.parametrize("offset_mv", [-30.0, -8.0, 0.0, 3.0, 25.0])
def test_trip_point_follows_the_comparator(threshold, offset_mv):
    offsets = [0.0, 0.0]
    offsets[threshold - 1] = offset_mv * 1e-3
    tester = LoopTester(vp_v=3.5e-3, offsets_v=offsets)
    trip = find_trip(tester, threshold, log=quiet)
    expected = (nominal_input(threshold) * TRANSFER + offsets[threshold - 1]) / TRANSFER
    assert abs(trip - expected) < 0.5e-3
    assert tester.full == 0


@pytest.mark.parametrize("threshold", [1, 2])
def test_trip_point_ignores_the_other_comparator(threshold):
    # Comparator 2 moved far off changes nothing at comparator 1, and the other way round
    offsets = [0.0, 0.0]
    offsets[2 - threshold] = 30e-3
    trip = find_trip(LoopTester(vp_v=3.5e-3, offsets_v=offsets), threshold, log=quiet)
    assert abs(trip - nominal_input(threshold)) < 0.5e-3


def test_trip_point_fails_beyond_its_span():
    with pytest.raises(WindowNotFound):
        find_trip(LoopTester(offsets_v=(-(SPAN_V + 5e-3), 0.0)), 1, log=quiet)
