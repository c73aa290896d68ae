"""Decision-time window fit from flag probability."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit
from scipy.special import erf


@dataclass(frozen=True)
class Window:
    """Edges, centre and half-width Vp of a flag window, in volts."""

    low: float
    high: float
    sigma: float
    levels: int
    samples: int

    @property
    def centre(self):
        return 0.5 * (self.low + self.high)

    @property
    def vp(self):
        return 0.5 * (self.high - self.low)


def _flag_model(level, low, high, sigma):
    scale = np.sqrt(2.0) * max(sigma, 1e-9)
    return 0.5 * (erf((level - low) / scale) - erf((level - high) / scale))


def _as_vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def fit_window(level, flag, expected=None, tolerance=0.05):
    """Fit the flag window of one comparator.

    level holds the noise-free input of each decision and flag its flag (0 or 1). The flag
    probability is fitted by a rectangle blurred by Gaussian noise, so each edge is the 50 %
    point. expected, when given, is the nominal threshold; a window centred farther than
    tolerance from it raises, which catches swapped flag columns.
    """
    level = _as_vector(level, "level")
    flag = _as_vector(flag, "flag")
    if level.size != flag.size:
        raise ValueError(f"level has {level.size} samples but flag has {flag.size}")
    if not np.all((flag == 0) | (flag == 1)):
        raise ValueError("flag must hold only 0 and 1")
    if not flag.any():
        raise ValueError("no decision was flagged")

    # group decisions by input level
    values, index = np.unique(level, return_inverse=True)
    if values.size < 5:
        raise ValueError("fewer than 5 input levels")
    counts = np.bincount(index)
    probability = np.bincount(index, weights=flag) / counts

    # require clear flag-free levels at both ends
    if probability[0] > 0.5 or probability[-1] > 0.5:
        raise ValueError("the window reaches the end of the input range")

    # start from the 50 % crossings
    inside = np.flatnonzero(probability >= 0.5)
    if inside.size == 0:
        inside = np.array([int(np.argmax(probability))])
    pitch = float(np.min(np.diff(values)))
    guess = [values[inside[0]] - pitch / 2, values[inside[-1]] + pitch / 2, pitch]

    # fit edges and noise, weighted by the binomial spread
    spread = np.sqrt(np.clip(probability * (1 - probability), 0.05, None) / counts)
    try:
        (low, high, sigma), _ = curve_fit(
            _flag_model, values, probability, p0=guess, sigma=spread, maxfev=20000
        )
    except RuntimeError as error:
        raise ValueError("window fit did not converge") from error
    sigma = abs(sigma)
    if not low < high:
        raise ValueError("fitted window has no width")
    if low < values[0] or high > values[-1]:
        raise ValueError("fitted edges lie outside the input range")

    window = Window(float(low), float(high), float(sigma), int(values.size), int(level.size))
    if expected is not None and abs(window.centre - expected) > tolerance:
        raise ValueError(
            f"window centre {window.centre:.4f} V is more than {tolerance} V from {expected} V"
        )
    return window


def widest_width(windows):
    """Largest full width 2Vp among the windows, in volts."""
    windows = list(windows)
    if not windows:
        raise ValueError("no windows given")
    return max(2 * window.vp for window in windows)


def sample_at_strobes(time, strobe, columns, threshold, delay):
    """Sample waveforms once a strobe.

    Each rising crossing of strobe through threshold marks a decision. columns are sampled
    delay after it (a list of arrays, all on the time axis), by linear interpolation.
    Returns the crossing times and an array of shape (strobes, columns).
    """
    time = _as_vector(time, "time")
    strobe = _as_vector(strobe, "strobe")
    if time.size != strobe.size:
        raise ValueError("time and strobe differ in length")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    above = strobe >= threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size == 0:
        raise ValueError("strobe never rises")

    # interpolate the crossing instants
    before, after = strobe[rising], strobe[rising + 1]
    crossing = time[rising] + (threshold - before) / (after - before) * (
        time[rising + 1] - time[rising]
    )
    crossing = crossing[crossing + delay <= time[-1]]

    samples = []
    for column in columns:
        column = _as_vector(column, "column")
        if column.size != time.size:
            raise ValueError("a column differs in length from time")
        samples.append(np.interp(crossing + delay, time, column))
    return crossing, np.column_stack(samples)
