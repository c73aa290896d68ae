"""Behavioural cyclic loop for tests."""

import numpy as np

from pigmet.codes import CYCLES, Conversion


def convert(vin, gain=2.0, g=1.0, t=1.0, vp=0.0, force_r=0, offsets=(0.0, 0.0)):
    """One conversion of vin (a fraction of the reference) with R forced on every flag."""
    value = t * vin
    columns = {name: np.zeros(CYCLES, dtype=bool) for name in ("d1", "d2", "f1", "f2", "r")}
    for cycle in range(CYCLES):
        low = value - (-0.25 + offsets[0])
        high = value - (0.25 + offsets[1])
        columns["d1"][cycle] = low > 0
        columns["d2"][cycle] = high > 0
        columns["f1"][cycle] = abs(low) < vp
        columns["f2"][cycle] = abs(high) < vp
        flagged = columns["f1"][cycle] or columns["f2"][cycle]
        columns["r"][cycle] = bool(force_r) and flagged
        d1 = columns["r"][cycle] if columns["f1"][cycle] else columns["d1"][cycle]
        d2 = columns["r"][cycle] if columns["f2"][cycle] else columns["d2"][cycle]
        value = gain * value - g * (int(d1) + int(d2) - 1)
    return Conversion(**columns)


class LoopTester:
    """The loop as a tester's conversion callback, with input and thresholds in volts."""

    HALF_SCALE_V = 0.6

    def __init__(self, gain=1.97, g=0.985, t=0.99, vp_v=3e-3, offsets_v=(0.0, 0.0)):
        self.gain, self.g, self.t = gain, g, t
        self.vp_v, self.offsets_v = vp_v, tuple(offsets_v)
        self.full, self.cut = 0, 0

    def conversion(self, vin, force_r):
        scale = self.HALF_SCALE_V
        return convert(vin / scale, self.gain, self.g, self.t, self.vp_v / scale, force_r,
                       tuple(offset / scale for offset in self.offsets_v))

    def __call__(self, vin, force_r, finish):
        from pigmet.tester import FirstCycle, Outcome

        conversion = self.conversion(vin, force_r)
        first = FirstCycle.of(conversion)
        if finish(first):
            self.full += 1
            return Outcome(vin, force_r, first, conversion)
        self.cut += 1
        return Outcome(vin, force_r, first)
