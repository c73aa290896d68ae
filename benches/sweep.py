"""DC sweep across both thresholds, test mode with R forced to 0."""

import numpy as np

from coresim import Step, report, simulate

LSB = 1.2 / 1024
TRANSFER = 0.99
STEPS_EACH_SIDE = 6
WINDOW_LIMIT = 6e-3


def inputs():
    offsets = LSB * np.arange(-STEPS_EACH_SIDE, STEPS_EACH_SIDE + 1)
    return [sign * 0.15 / TRANSFER + offset for sign in (-1, 1) for offset in offsets]


def flip_misses(levels, decisions, flags, name):
    """Misses at one threshold: no flip, no flag, or a flag far from the flip."""
    levels, decisions, flags = map(np.asarray, (levels, decisions, flags))
    flips = np.flatnonzero(np.diff(decisions.astype(int)) != 0)
    if len(flips) != 1 or decisions[flips[0]]:
        print(f"{name}: decision does not flip once upward across the sweep: {decisions.astype(int)}")
        return 1
    flip = (levels[flips[0]] + levels[flips[0] + 1]) / 2
    misses = 0
    if not flags.any():
        print(f"{name}: never flags in cycle 1")
        misses += 1
    for level in levels[flags]:
        if abs(level - flip) > WINDOW_LIMIT:
            print(f"{name}: flag at {level * 1e3:+.3f} mV, {abs(level - flip) * 1e3:.2f} mV from the flip")
            misses += 1
    width = (levels[flags].max() - levels[flags].min()) / 2 * 1e3 if flags.any() else 0.0
    print(f"{name}: flip at {flip * 1e3:+.3f} mV, {int(flags.sum())} flagged inputs spanning +/-{width:.2f} mV")
    return misses


def main():
    steps = [Step(vin, test=1, force_r=0) for vin in inputs()]
    _, conversions = simulate(steps, "DC sweep across both thresholds")
    report(steps, conversions)
    from pigmet.codes import raw_code

    levels = np.array([step.vin for step in steps])
    half = len(steps) // 2
    misses = 0
    for index, (column, flag, part) in enumerate((("d1", "f1", slice(0, half)), ("d2", "f2", slice(half, None)))):
        decisions = [getattr(conversion, column)[0] for conversion in conversions[part]]
        flags = [getattr(conversion, flag)[0] for conversion in conversions[part]]
        misses += flip_misses(levels[part], decisions, flags, f"comparator {index + 1}")
        other = "f2" if flag == "f1" else "f1"
        stray = sum(getattr(conversion, other)[0] for conversion in conversions[part])
        if stray:
            print(f"comparator {2 - index}: {stray} first-cycle flags near the other threshold")
            misses += stray
    codes = np.array([raw_code(conversion) for conversion in conversions])
    reversals = int(np.sum(np.diff(codes) < 0))
    if reversals:
        print(f"raw code reverses {reversals} times: {codes}")
    misses += reversals
    print(f"misses = {misses}")


if __name__ == "__main__":
    main()
