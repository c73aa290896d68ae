"""Test-mode gap measurement and gain solve."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .codes import corrected_value_lsb

GAIN_RANGE = (1.5, 2.5)


@dataclass(frozen=True)
class Pair:
    """Two conversions of one input in its first-cycle window, with FORCE_R at 1 and at 0."""

    threshold: int
    with_r1: object
    with_r0: object

    def __post_init__(self):
        for name, conversion, level in (("R=1", self.with_r1, True), ("R=0", self.with_r0, False)):
            if conversion.first_flag() != self.threshold:
                raise ValueError(f"the {name} conversion is not flagged at threshold {self.threshold} in cycle 1")
            if bool(conversion.r[0]) != level:
                raise ValueError(f"the {name} conversion carries R={int(conversion.r[0])} in cycle 1")


def gap_lsb(pair, gain):
    """The code gap beta: the code with R=1 less the code with R=0, weights G**-k."""
    return corrected_value_lsb(pair.with_r1, gain) - corrected_value_lsb(pair.with_r0, gain)


def solve_gain(pairs):
    """The G that brings the mean gap of the pairs to zero."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no window pair to solve G from")
    thresholds = {pair.threshold for pair in pairs}

    def mean_gap(gain):
        return float(np.mean([gap_lsb(pair, gain) for pair in pairs]))

    low, high = (mean_gap(gain) for gain in GAIN_RANGE)
    if low * high > 0:
        raise ValueError(f"the gap keeps one sign over G {GAIN_RANGE}: {low:.3g} and {high:.3g} LSB")
    gain = brentq(mean_gap, *GAIN_RANGE, xtol=1e-9)
    return gain, sorted(thresholds)


def code_step_lsb(below, above, gain):
    """The corrected code step across a boundary, for two inputs 1 LSB apart.

    The lower input is converted with R=0 and the upper with R=1, so the pair crosses
    the decision boundary exactly as two inputs on either side of it would."""
    if below.first_flag() == 0 or below.first_flag() != above.first_flag():
        raise ValueError("both inputs of a step must be flagged at the same threshold in cycle 1")
    if below.r[0] or not above.r[0]:
        raise ValueError("the lower input needs R=0 and the upper R=1 in cycle 1")
    return corrected_value_lsb(above, gain) - corrected_value_lsb(below, gain)


def line_error_lsb(inputs_lsb, conversions, gain):
    """The largest distance of the corrected codes from their best straight line."""
    inputs_lsb = np.asarray(inputs_lsb, dtype=float)
    if len(inputs_lsb) != len(conversions) or len(inputs_lsb) < 3:
        raise ValueError("need at least three DC inputs, one conversion each")
    if len(np.unique(inputs_lsb)) != len(inputs_lsb):
        raise ValueError("DC inputs must differ")
    codes = np.array([corrected_value_lsb(conversion, gain) for conversion in conversions])
    slope, offset = np.polyfit(inputs_lsb, codes, 1)
    if not 0.5 < slope < 2.0:
        raise ValueError(f"codes do not follow the input: slope {slope:.3g}")
    return float(np.max(np.abs(codes - (slope * inputs_lsb + offset))))
