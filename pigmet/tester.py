"""Test-mode window search, gap measurement and gain solve."""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from .codes import LSB_V, Conversion, corrected_value_lsb, nominal_input

GAIN_RANGE = (1.5, 2.5)
SPAN_V = 0.042
FIRST_STEP_V = 0.003
RESOLUTION_V = 0.0005
RETRIES = 3
# Near a window's edge the first-cycle flag follows the conversion's history by a millivolt or
# more (ff_cold), so a pair that leaves the window is retried 1 mV further in. Unflagged probes on
# the way in do not count as retries, up to WALK_PROBES of them: at ff_cold the first conversion
# flagged 3 mV below the window, and the walk back to it used up every retry.
INWARD_STEP_V = 0.001
WALK_PROBES = 6


class WindowNotFound(RuntimeError):
    """No first-cycle flag where the tester searched."""


@dataclass(frozen=True)
class FirstCycle:
    """The raw outputs of cycle 1, which a tester reads before the conversion ends."""

    d1: bool
    d2: bool
    f1: bool
    f2: bool
    r: bool

    @classmethod
    def of(cls, conversion):
        return cls(*(bool(getattr(conversion, name)[0]) for name in ("d1", "d2", "f1", "f2", "r")))

    def decision(self, threshold):
        return self.d1 if threshold == 1 else self.d2

    def flag(self, threshold):
        return self.f1 if threshold == 1 else self.f2


@dataclass(frozen=True)
class Outcome:
    """One input converted with FORCE_R; the conversion is None when the tester cut it after cycle 1."""

    vin: float
    force_r: int
    first: FirstCycle
    conversion: Conversion | None = None

    def __post_init__(self):
        if self.conversion is not None and FirstCycle.of(self.conversion) != self.first:
            raise ValueError(f"input {self.vin * 1e3:+.3f} mV: cycle 1 of the conversion differs from the first-cycle read")
        if (self.first.f1 or self.first.f2) and self.first.r != bool(self.force_r):
            raise ValueError(f"input {self.vin * 1e3:+.3f} mV: flagged with R={int(self.first.r)} under FORCE_R={self.force_r}")


@dataclass(frozen=True)
class Pair:
    """Two conversions of one input in its first-cycle window, with FORCE_R at 1 and at 0."""

    threshold: int
    with_r1: Conversion
    with_r0: Conversion

    def __post_init__(self):
        for name, conversion, level in (("R=1", self.with_r1, True), ("R=0", self.with_r0, False)):
            if conversion.first_flag() != self.threshold:
                raise ValueError(f"the {name} conversion is not flagged at threshold {self.threshold} in cycle 1")
            if bool(conversion.r[0]) != level:
                raise ValueError(f"the {name} conversion carries R={int(conversion.r[0])} in cycle 1")


@dataclass
class Search:
    """The probes of one window search, in order."""

    threshold: int
    probes: list = field(default_factory=list)
    pair: Pair | None = None
    vin: float | None = None


def gap_lsb(pair, gain):
    """The code gap beta: the code with R=1 less the code with R=0, weights G**-k."""
    return corrected_value_lsb(pair.with_r1, gain) - corrected_value_lsb(pair.with_r0, gain)


def _checked(outcome, vin, force_r):
    if not isinstance(outcome, Outcome):
        raise TypeError(f"the conversion callback returned {type(outcome).__name__}, not an Outcome")
    if outcome.vin != vin or outcome.force_r != force_r:
        raise ValueError(f"asked for {vin * 1e3:+.3f} mV with R={force_r}, got "
                         f"{outcome.vin * 1e3:+.3f} mV with R={outcome.force_r}")
    return outcome


class _Flagged(Exception):
    """Ends a window search at its first flagged probe."""

    def __init__(self, outcome):
        super().__init__()
        self.outcome = outcome


def _bracket_flip(above, threshold, span, first_step, resolution, unseen=""):
    """The last bracket of a search for the input at which a comparator's decision flips.

    above(vin) gives the comparator's decision at vin. The search starts at the nominal
    threshold, steps outwards by doubling steps on the side that the first decision points to,
    up to span, and bisects once the decision flips until the bracket is within resolution."""
    nominal = nominal_input(threshold)
    start = above(nominal)
    direction = -1.0 if start else 1.0
    inner, step = nominal, first_step

    # Step outwards until the decision flips
    while True:
        offset = min(step, span)
        vin = nominal + direction * offset
        if above(vin) != start:
            low, high = sorted((inner, vin))
            break
        if offset >= span:
            raise WindowNotFound(f"comparator {threshold} decides {'above' if start else 'below'} over "
                                 f"{span * 1e3:.1f} mV from the nominal threshold{unseen}")
        inner, step = vin, 2 * step

    # Bisect the bracket
    while high - low > resolution:
        vin = (low + high) / 2
        if above(vin):
            high = vin
        else:
            low = vin
    return low, high


def find_window(convert, threshold, span=SPAN_V, first_step=FIRST_STEP_V, resolution=RESOLUTION_V,
                force_r=1, retries=RETRIES, inward_step=INWARD_STEP_V, walk=WALK_PROBES, log=print):
    """Find an input flagged in cycle 1 by one comparator and convert it with both FORCE_R.

    convert(vin, force_r, finish) converts one differential input. finish(first) is given the
    first-cycle outputs and says whether to run the conversion to its end. The search starts at
    the nominal threshold, steps outwards by doubling steps on the side that the comparator's
    own decision points to, and bisects once the decision flips. It stops at the first flagged
    input, which is then converted with the other FORCE_R."""
    if threshold not in (1, 2):
        raise ValueError(f"no comparator {threshold}")
    search = Search(threshold)

    def flagged(first):
        return first.flag(threshold)

    def probe(vin):
        outcome = _checked(convert(vin, force_r, flagged), vin, force_r)
        search.probes.append(outcome)
        state = "flagged" if flagged(outcome.first) else "above" if outcome.first.decision(threshold) else "below"
        log(f"comparator {threshold}: probe {len(search.probes):2d} at {vin * 1e3:+9.3f} mV, {state}")
        if flagged(outcome.first) and outcome.conversion is None:
            raise ValueError(f"input {vin * 1e3:+.3f} mV was flagged but not converted to its end")
        return outcome

    def locate():
        """A flagged outcome, or WindowNotFound."""

        def above(vin):
            outcome = probe(vin)
            if flagged(outcome.first):
                raise _Flagged(outcome)
            return outcome.first.decision(threshold)

        try:
            low, high = _bracket_flip(above, threshold, span, first_step, resolution, " and never flags")
        except _Flagged as stop:
            return stop.outcome
        raise WindowNotFound(f"comparator {threshold} flips between {low * 1e3:+.3f} and {high * 1e3:+.3f} mV "
                             f"with no flag")

    # Convert the flagged input with the other R, moving inwards if either leaves the window
    found = locate()
    other = 1 - force_r
    failed = 0
    for _ in range(retries + walk):
        if flagged(found.first):
            partner = _checked(convert(found.vin, other, flagged), found.vin, other)
            search.probes.append(partner)
            if flagged(partner.first):
                conversions = {force_r: found.conversion, other: partner.conversion}
                search.pair = Pair(threshold, conversions[1], conversions[0])
                search.vin = found.vin
                log(f"comparator {threshold}: window pair at {found.vin * 1e3:+.3f} mV")
                return search
            failed += 1
            if failed == retries:
                break
            outside = partner
        else:
            outside = found
        inward = -1.0 if outside.first.decision(threshold) else 1.0
        log(f"comparator {threshold}: R={outside.force_r} at {outside.vin * 1e3:+.3f} mV not flagged, moving inwards")
        found = probe(found.vin + inward * inward_step)
    raise WindowNotFound(f"comparator {threshold}: no input near {found.vin * 1e3:+.3f} mV stays flagged with both R")


def find_trip(convert, threshold, span=SPAN_V, first_step=FIRST_STEP_V, resolution=RESOLUTION_V, log=print):
    """The input at which one comparator's own cycle-1 decision flips, flags aside.

    Every probe is cut after cycle 1. The search steps outwards from the nominal threshold by
    doubling steps on the side that the decision points to, then bisects to resolution and
    returns the middle of the last bracket."""
    if threshold not in (1, 2):
        raise ValueError(f"no comparator {threshold}")

    def above(vin):
        outcome = _checked(convert(vin, 0, lambda first: False), vin, 0)
        if outcome.conversion is not None:
            raise ValueError(f"input {vin * 1e3:+.3f} mV was converted to its end, not cut")
        state = outcome.first.decision(threshold)
        log(f"comparator {threshold}: trip probe at {vin * 1e3:+9.3f} mV, {'above' if state else 'below'}")
        return state

    low, high = _bracket_flip(above, threshold, span, first_step, resolution)
    return (low + high) / 2


def find_step(convert, centre, threshold=1, retries=RETRIES, log=print):
    """Two outcomes 1 LSB apart about centre, the lower with R=0 and the upper with R=1, both flagged in cycle 1.

    A conversion that leaves the window is cut after cycle 1, and the pair moves by half an LSB
    towards the window."""
    def flagged(first):
        return first.flag(threshold)

    for attempt in range(retries):
        below = _checked(convert(centre - LSB_V / 2, 0, flagged), centre - LSB_V / 2, 0)
        if flagged(below.first):
            above = _checked(convert(centre + LSB_V / 2, 1, flagged), centre + LSB_V / 2, 1)
            if flagged(above.first):
                log(f"comparator {threshold}: step pair about {centre * 1e3:+.3f} mV")
                return below, above
            centre -= LSB_V / 2
        else:
            centre += -LSB_V / 2 if below.first.decision(threshold) else LSB_V / 2
        log(f"comparator {threshold}: step pair left the window, trying {centre * 1e3:+.3f} mV")
    raise WindowNotFound(f"comparator {threshold}: no step pair flagged on both sides after {retries} tries")


@dataclass(frozen=True)
class Solution:
    """The solved G, the thresholds whose pairs set it and the conversions that it used."""

    gain: float
    thresholds: tuple
    used: tuple

    def fresh(self, conversions):
        """The conversions, if the solve used none of them."""
        for conversion in conversions:
            if any(conversion is used for used in self.used):
                raise ValueError("a conversion that solved G cannot judge it")
        return conversions

    def step_lsb(self, below, above):
        return code_step_lsb(*self.fresh([below, above]), self.gain)

    def line_error_lsb(self, inputs_lsb, conversions):
        return line_error_lsb(inputs_lsb, self.fresh(list(conversions)), self.gain)


def solve_gain(pairs):
    """The G that brings the mean gap of the pairs to zero."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no window pair to solve G from")

    def mean_gap(gain):
        return float(np.mean([gap_lsb(pair, gain) for pair in pairs]))

    low, high = (mean_gap(gain) for gain in GAIN_RANGE)
    if low * high > 0:
        raise ValueError(f"the gap keeps one sign over G {GAIN_RANGE}: {low:.3g} and {high:.3g} LSB")
    gain = brentq(mean_gap, *GAIN_RANGE, xtol=1e-9)
    used = tuple(conversion for pair in pairs for conversion in (pair.with_r1, pair.with_r0))
    return Solution(gain, tuple(sorted({pair.threshold for pair in pairs})), used)


def code_step_lsb(below, above, gain):
    """The corrected code step across a boundary, for two inputs 1 LSB apart.

    The lower input is converted with R=0 and the upper with R=1, so the pair crosses
    the decision boundary exactly as two inputs on either side of it would."""
    if below.first_flag() == 0 or below.first_flag() != above.first_flag():
        raise ValueError("both inputs of a step must be flagged at the same threshold in cycle 1")
    if below.r[0] or not above.r[0]:
        raise ValueError("the lower input needs R=0 and the upper R=1 in cycle 1")
    return corrected_value_lsb(above, gain) - corrected_value_lsb(below, gain)


def line_deviation_lsb(inputs_lsb, codes_lsb):
    """The largest distance of codes from their least-squares straight line, and its slope."""
    inputs_lsb = np.asarray(inputs_lsb, dtype=float)
    codes_lsb = np.asarray(codes_lsb, dtype=float)
    if inputs_lsb.shape != codes_lsb.shape or inputs_lsb.ndim != 1 or len(inputs_lsb) < 3:
        raise ValueError("need at least three DC inputs, one code each")
    if len(np.unique(inputs_lsb)) != len(inputs_lsb):
        raise ValueError("DC inputs must differ")
    slope, offset = np.polyfit(inputs_lsb, codes_lsb, 1)
    return float(np.max(np.abs(codes_lsb - (slope * inputs_lsb + offset)))), float(slope)


def line_error_lsb(inputs_lsb, conversions, gain):
    """The largest distance of the corrected codes from their best straight line."""
    if len(inputs_lsb) != len(conversions):
        raise ValueError("need one conversion for each DC input")
    codes = [corrected_value_lsb(conversion, gain) for conversion in conversions]
    error, slope = line_deviation_lsb(inputs_lsb, codes)
    if not 0.5 < slope < 2.0:
        raise ValueError(f"codes do not follow the input: slope {slope:.3g}")
    return error
