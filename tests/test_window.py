"""Tests of the decision-time window fit."""

from pathlib import Path

import numpy as np
import pytest

from pigmet.window import (
    Window,
    fit_impedance,
    fit_window,
    network_impedance,
    sample_at_strobes,
    widest_width,
)

CASES = Path(__file__).parent / "cases"


def synthetic_flags(centre, vp, noise, pitch=0.25e-3, span=10e-3, repeat=40, seed=3):
    rng = np.random.default_rng(seed)
    level = np.repeat(np.round(centre + np.arange(-span, span + pitch / 2, pitch), 7), repeat)
    flag = (np.abs(level + rng.normal(0.0, noise, level.size) - centre) < vp).astype(float)
    return level, flag


def read_case():
    table = np.loadtxt(CASES / "window_flags_two_thresholds.csv", delimiter=",")
    return table[:, 0], table[:, 1], table[:, 2]


def test_known_window():
    print("fitting a 3 mV window at 150.3 mV with 0.5 mV noise")
    level, flag = synthetic_flags(0.1503, 3e-3, 0.5e-3)
    window = fit_window(level, flag, expected=0.15)
    assert window.vp == pytest.approx(3e-3, abs=0.15e-3)
    assert window.centre == pytest.approx(0.1503, abs=0.15e-3)
    assert window.sigma == pytest.approx(0.5e-3, abs=0.2e-3)


def test_halved_window_is_told_apart():
    print("fitting a 1.5 mV window, which must not pass for 3 mV")
    level, flag = synthetic_flags(-0.1497, 1.5e-3, 0.5e-3)
    window = fit_window(level, flag, expected=-0.15)
    assert window.vp == pytest.approx(1.5e-3, abs=0.15e-3)
    assert abs(window.vp - 3e-3) > 1e-3


def test_recorded_case():
    print("fitting both columns of the recorded case")
    level, flag1, flag2 = read_case()
    low = level < 0
    first = fit_window(level[low], flag1[low], expected=-0.15)
    second = fit_window(level[~low], flag2[~low], expected=0.15)
    assert first.vp == pytest.approx(3e-3, abs=0.25e-3)
    assert first.centre == pytest.approx(-0.1512, abs=0.25e-3)
    assert second.vp == pytest.approx(2e-3, abs=0.25e-3)
    assert second.centre == pytest.approx(0.1494, abs=0.25e-3)


def test_too_few_decisions_fail():
    print("fitting a 1.5 mV window from one decision a level at 1 mV pitch")
    level, flag = synthetic_flags(0.1503, 1.5e-3, 0.7e-3, pitch=1e-3, span=12e-3, repeat=1)
    with pytest.raises(ValueError, match="uncertain|resolved|covariance"):
        fit_window(level, flag, expected=0.15)


def test_enough_decisions_pass_at_the_smallest_window():
    print("fitting a 1.5 mV window from 12 decisions a level at 0.25 mV pitch")
    level, flag = synthetic_flags(0.1503, 1.5e-3, 0.7e-3, pitch=0.25e-3, span=6e-3, repeat=12)
    window = fit_window(level, flag, expected=0.15)
    assert window.vp == pytest.approx(1.5e-3, abs=0.2e-3)
    assert window.vp_error <= 0.1 * window.vp


def test_swapped_flag_columns_raise():
    print("swapping F1 and F2")
    level, flag1, flag2 = read_case()
    low = level < 0
    with pytest.raises(ValueError):
        fit_window(level[low], flag2[low], expected=-0.15)
    with pytest.raises(ValueError):
        fit_window(level[~low], flag1[~low], expected=0.15)


def test_wrong_threshold_raises():
    print("fitting the +1/4 window against the -1/4 threshold")
    level, flag = synthetic_flags(0.1503, 3e-3, 0.5e-3)
    with pytest.raises(ValueError):
        fit_window(level, flag, expected=-0.15)


def test_swapped_arguments_raise():
    print("passing flags as levels")
    level, flag = synthetic_flags(0.1503, 3e-3, 0.5e-3)
    with pytest.raises(ValueError):
        fit_window(flag, level)


def test_no_flags_raise():
    print("fitting a run that never flagged")
    level, flag = synthetic_flags(0.15, 3e-3, 0.5e-3)
    with pytest.raises(ValueError, match="no decision"):
        fit_window(level, np.zeros_like(flag))


def test_window_at_range_end_raises():
    print("fitting a window that runs off the staircase")
    level, flag = synthetic_flags(0.15, 3e-3, 0.5e-3)
    with pytest.raises(ValueError):
        fit_window(level, np.where(level < 0.1535, 1.0, flag))


@pytest.mark.parametrize(
    "level, flag",
    [
        ([], []),
        ([0.1, 0.2, 0.3], [0, 1]),
        ([0.1, np.nan, 0.3, 0.4, 0.5], [0, 1, 1, 0, 0]),
        (["a", "b", "c", "d", "e"], [0, 1, 1, 0, 0]),
        ([[0.1, 0.2], [0.3, 0.4]], [0, 1]),
        ([0.1, 0.2, 0.3, 0.4, 0.5], [0, 1, 2, 0, 0]),
    ],
)
def test_garbled_input_raises(level, flag):
    print(f"rejecting garbled input {level!r}")
    with pytest.raises(ValueError):
        fit_window(level, flag)


def test_widest_width_either_order():
    print("picking the wider window in both orders")
    narrow = Window(-0.152, -0.148, 0.5e-3, 41, 123)
    wide = Window(0.145, 0.155, 0.5e-3, 41, 123)
    assert widest_width([narrow, wide]) == pytest.approx(10e-3)
    assert widest_width([wide, narrow]) == pytest.approx(10e-3)
    with pytest.raises(ValueError):
        widest_width([])


def test_sample_at_strobes():
    print("sampling a flag 20 ns after each strobe")
    time = np.arange(0, 400e-9, 0.1e-9)
    strobe = np.where((time % 50e-9) < 25e-9, 1.8, 0.0)
    strobe[time < 50e-9] = 0.0
    flag = np.where((time // 50e-9) % 2 == 1, 1.8, 0.0)
    crossing, samples = sample_at_strobes(time, strobe, [flag], 0.9, 20e-9)
    assert crossing.size == 7
    assert crossing[0] == pytest.approx(50e-9, abs=0.1e-9)
    assert list(samples[:, 0] > 0.9) == [True, False, True, False, True, False, True]
    with pytest.raises(ValueError):
        sample_at_strobes(time, np.zeros_like(time), [flag], 0.9, 20e-9)
    with pytest.raises(ValueError):
        sample_at_strobes(time, strobe, [flag[:-1]], 0.9, 20e-9)


AMPLIFIER_LIKE = (5e3, 220e-15, 1420.0, 490e-9, 160.0, 477e-15, 55.0, 235e-15, 4.3, 133e-15)


def test_impedance_fit_recovers_a_network():
    print("fitting a known output network with an inductive rise from 1 MHz to 100 GHz")
    frequency = np.logspace(6, 11, 51)
    network = fit_impedance(frequency, network_impedance(frequency, AMPLIFIER_LIKE))
    fitted = network_impedance(frequency, network)
    assert np.max(np.abs(fitted / network_impedance(frequency, AMPLIFIER_LIKE) - 1)) < 0.02
    resistance = 1 / (1 / network[0] + 1 / network[2])
    assert resistance == pytest.approx(1 / (1 / 5e3 + 1 / 1420.0), rel=0.02)


def test_impedance_fit_rejects_a_bad_record():
    print("rejecting an impedance record with a negative resistance and one out of order")
    frequency = np.logspace(6, 11, 51)
    impedance = network_impedance(frequency, AMPLIFIER_LIKE)
    with pytest.raises(ValueError):
        fit_impedance(frequency, -impedance)
    with pytest.raises(ValueError):
        fit_impedance(frequency[::-1], impedance)


class FakeBench:
    """Behavioural quantizer: trip points, a replica trip in Vr and Gaussian input noise."""

    def __init__(self, trips=(-0.1431, 0.1427), replica_trip=-4.2e-3, noise=0.7e-3, swap=False, seed=5):
        self.trips = trips
        self.replica_trip = replica_trip
        self.noise = noise
        self.swap = swap
        self.rng = np.random.default_rng(seed)
        self.decisions = 0

    def vp(self, vr):
        return 0.75 * abs(vr - self.replica_trip)

    def decide(self, levels, vr):
        levels = np.asarray(levels, dtype=float)
        self.decisions += levels.size + 1
        noisy = levels + self.rng.normal(0.0, self.noise, levels.size)
        columns = [(noisy > trip).astype(int) for trip in self.trips]
        flags = [(np.abs(noisy - trip) < self.vp(vr)).astype(int) for trip in self.trips]
        if self.swap:
            flags.reverse()
        return np.column_stack(columns + flags)


def load_bench_module():
    import importlib.util

    path = Path(__file__).resolve().parent.parent / "benches" / "window.py"
    spec = importlib.util.spec_from_file_location("window_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_trim_finds_the_target_window():
    print("locating and trimming a behavioural quantizer")
    bench_module = load_bench_module()
    for replica_trip in (-12e-3, -4.2e-3, 6e-3):
        fake = FakeBench(replica_trip=replica_trip)
        centres = bench_module.locate(fake, 0.0)
        assert centres[0] == pytest.approx(fake.trips[0], abs=1.6e-3)
        assert centres[1] == pytest.approx(fake.trips[1], abs=1.6e-3)
        vr = bench_module.trim(fake, centres)
        assert fake.vp(vr) == pytest.approx(3.5e-3, abs=0.8e-3)
        assert vr > replica_trip


def test_measure_recovers_the_window():
    print("measuring the window of a behavioural quantizer after the trim")
    bench_module = load_bench_module()
    fake = FakeBench()
    centres = bench_module.locate(fake, 0.0)
    vr = bench_module.trim(fake, centres)
    records, closed = bench_module.measure(fake, centres, vr)
    assert closed == [False, False]
    for column, (level, flag) in enumerate(records):
        window = fit_window(level, flag, expected=(-0.15, 0.15)[column])
        assert window.vp == pytest.approx(fake.vp(vr), abs=0.4e-3)


def test_trim_fails_with_swapped_flags():
    print("trimming with F1 and F2 swapped")
    bench_module = load_bench_module()
    fake = FakeBench(swap=True)
    centres = bench_module.locate(fake, 0.0)
    assert bench_module.trim(fake, centres) is None


def test_swapped_flags_read_as_closed_windows():
    print("measuring with F1 and F2 swapped at the top of the trim range")
    bench_module = load_bench_module()
    fake = FakeBench(swap=True)
    centres = bench_module.locate(fake, 0.0)
    _, closed = bench_module.measure(fake, centres, bench_module.TRIM_START)
    assert closed == [True, True]
