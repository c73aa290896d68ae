"""Average source power."""

import numpy as np
import pytest

from pigmet.power import average_power


def test_constant_draw():
    time = np.linspace(0, 1e-6, 101)
    currents = np.vstack([np.full_like(time, -0.5e-3), np.full_like(time, 2e-6)])
    watts = average_power(time, currents, [1.8, 0.5], 0, 1e-6)
    assert watts == pytest.approx([0.9e-3, -1e-6])


def test_only_the_window_counts():
    time = np.linspace(0, 2e-6, 201)
    current = np.where(time < 1e-6, -1e-3, -3e-3)
    assert average_power(time, current, [1.0], 1.01e-6, 2e-6)[0] == pytest.approx(3e-3)


def test_pulsed_draw_averages():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where((time % 0.2e-6) < 0.1e-6, -2e-3, 0.0)
    assert average_power(time, current, [1.0], 0, 1e-6)[0] == pytest.approx(1e-3, rel=0.02)


def test_bad_input_raises():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        average_power(time, np.zeros((2, 11)), [1.8], 0, 1e-6)
    with pytest.raises(ValueError):
        average_power(time, np.zeros(11), [1.8], 2e-6, 3e-6)
