"""Decision-time window fit from flag probability."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, minimize
from scipy.special import erf


@dataclass(frozen=True)
class Window:
    """Edges, centre and half-width Vp of a flag window, in volts."""

    low: float
    high: float
    sigma: float
    levels: int
    samples: int
    vp_error: float = 0.0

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


def fit_window(level, flag, expected=None, tolerance=0.05, precision=0.1):
    """Fit the flag window of one comparator.

    level holds the noise-free input of each decision and flag its flag (0 or 1). The flag
    probability is fitted by a rectangle blurred by Gaussian noise, so each edge is the 50 %
    point, found by maximum likelihood. expected, when given, is the nominal threshold; a window centred farther than
    tolerance from it raises, which catches swapped flag columns. A fit whose standard error
    of Vp, from the covariance, exceeds precision times Vp raises, as does one whose
    covariance is not finite.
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
    guess = np.array([values[inside[0]] - pitch / 2, values[inside[-1]] + pitch / 2, pitch])
    scale = pitch

    # fit edges and noise by maximum likelihood over the flag counts
    flagged = np.bincount(index, weights=flag)

    def model(theta):
        low, high, log_sigma = theta
        return _flag_model(values, low * scale, high * scale, scale * np.exp(log_sigma))

    def cost(theta):
        chance = np.clip(model(theta), 1e-12, 1 - 1e-12)
        return -np.sum(flagged * np.log(chance) + (counts - flagged) * np.log(1 - chance))

    start = np.array([guess[0] / scale, guess[1] / scale, 0.0])
    result = minimize(cost, start, method="Nelder-Mead",
                      options={"xatol": 1e-4, "fatol": 1e-6, "maxiter": 4000})
    if not result.success:
        raise ValueError(f"window fit did not converge: {result.message}")
    low, high, sigma = result.x[0] * scale, result.x[1] * scale, scale * np.exp(result.x[2])
    if not low < high:
        raise ValueError("fitted window has no width")
    if low < values[0] or high > values[-1]:
        raise ValueError("fitted edges lie outside the input range")
    # An edge sharper than a quarter of the pitch falls between two levels and is not located.
    if sigma < pitch / 4:
        raise ValueError(
            f"fitted noise {sigma * 1e3:.3f} mV is below a quarter of the {pitch * 1e3:.3f} mV "
            "pitch, so the edges are not resolved"
        )

    # covariance from the Fisher information of the binomial counts
    theta = np.array([low, high, sigma])
    step = np.array([1e-3, 1e-3, 1e-3]) * sigma
    slopes = []
    for axis in range(3):
        up, down = theta.copy(), theta.copy()
        up[axis] += step[axis]
        down[axis] -= step[axis]
        slopes.append((_flag_model(values, *up) - _flag_model(values, *down)) / (2 * step[axis]))
    slopes = np.array(slopes)
    chance = np.clip(_flag_model(values, *theta), 1e-9, 1 - 1e-9)
    information = (slopes * counts / (chance * (1 - chance))) @ slopes.T
    with np.errstate(all="ignore"):
        try:
            covariance = np.linalg.inv(information)
        except np.linalg.LinAlgError:
            covariance = np.full((3, 3), np.inf)

    # judge the fit by the standard error of Vp
    variance = 0.25 * (covariance[0, 0] + covariance[1, 1] - 2 * covariance[0, 1])
    if not np.all(np.isfinite(covariance)) or not variance >= 0:
        raise ValueError("window fit has no finite covariance")
    vp_error = float(np.sqrt(variance))
    vp = 0.5 * (high - low)
    if vp_error > precision * vp:
        raise ValueError(
            f"window fit is too uncertain: Vp {vp * 1e3:.3f} mV with a standard error of "
            f"{vp_error * 1e3:.3f} mV, more than {precision:.0%} of it"
        )

    window = Window(
        float(low), float(high), float(sigma), int(values.size), int(level.size), vp_error
    )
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


def network_impedance(frequency, network):
    """Impedance of R0 in parallel with Ca, with a series pair (RL, L) and with each series
    pair (R, C) that follows. The network is (R0, Ca, RL, L, R1, C1, ...)."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    r0, ca, inductor_resistance, inductance, *pairs = network
    admittance = 1 / r0 + omega * ca + 1 / (inductor_resistance + omega * inductance)
    for resistance, capacitance in zip(pairs[0::2], pairs[1::2]):
        admittance = admittance + 1 / (resistance + 1 / (omega * capacitance))
    return 1 / admittance


def fit_impedance(frequency, impedance, branches=3, tolerance=0.1):
    """Fit an output impedance by R0 || Ca || (RL + L) || (R1 + C1) || ... with `branches`
    series R-C pairs.

    The closed-loop amplifier's output rises like an inductor where its loop gain falls, which
    no R-C network follows, hence the R-L branch. Returns the network as (R0, Ca, RL, L, R1,
    C1, ...) in ohms, henries and farads. A fit whose magnitude misses a point by more than
    tolerance (relative), or whose phase misses by more than tolerance radians, raises.
    """
    frequency = _as_vector(frequency, "frequency")
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape or not np.all(np.isfinite(impedance)):
        raise ValueError("impedance must be finite and match frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(impedance.real <= 0):
        raise ValueError("impedance must have a positive real part")

    # start from the low-frequency resistance and the high-frequency capacitance
    r0 = abs(impedance[0])
    ca = 1 / (2 * np.pi * frequency[-1] * abs(impedance[-1]))

    def residual(theta):
        with np.errstate(all="ignore"):
            model = network_impedance(frequency, np.exp(np.clip(theta, -80, 80)))
            misses = np.concatenate([np.log(np.abs(model) / np.abs(impedance)),
                                     np.angle(model / impedance)])
        return np.where(np.isfinite(misses), misses, 1e3)

    # keep the best of a few starting ladders, because the branches can trade places
    best = None
    for spacing in (10.0, 3.0, 30.0):
        for share in (4.0, 10.0):
            for time_constant in (1e-9, 1e-8, 1e-7):
                start = [r0 * spacing, ca / share, r0, time_constant * r0]
                for branch in range(branches):
                    start += [r0 / spacing ** (branch + 1), ca / share]
                result = least_squares(residual, np.log(start), method="lm", max_nfev=20000)
                miss = np.abs(residual(result.x)).max()
                if result.success and (best is None or miss < best[0]):
                    best = (miss, result.x)
    if best is None:
        raise ValueError("impedance fit did not converge")
    miss, theta = best
    if miss > tolerance:
        raise ValueError(f"impedance fit misses by {miss:.3f} (log magnitude or radians)")
    network = np.exp(np.clip(theta, -80, 80))
    return tuple(float(value) for value in network)
