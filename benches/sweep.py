"""DC sweep across both thresholds, test mode with R forced to 0."""

import numpy as np

from coresim import Step, report, simulate_parts

LSB = 1.2 / 1024
TRANSFER = 0.99
STEPS_EACH_SIDE = 9


def inputs():
    offsets = LSB * np.arange(-STEPS_EACH_SIDE, STEPS_EACH_SIDE + 1)
    return [sign * 0.15 / TRANSFER + offset for sign in (-1, 1) for offset in offsets]


def main():
    from pigmet.codes import raw_code
    from pigmet.sweep import threshold_misses

    # Sweep each threshold in its own transient, side by side
    steps = [Step(vin, test=1, force_r=0) for vin in inputs()]
    half = len(steps) // 2
    lower, upper = simulate_parts([steps[:half], steps[half:]], "DC sweep across both thresholds")
    conversions = lower + upper
    report(steps, conversions)

    # Judge each threshold on its own half of the sweep
    levels = np.array([step.vin for step in steps])
    misses = 0
    for number, part in ((1, slice(0, half)), (2, slice(half, None))):
        decisions = [getattr(one, f"d{number}")[0] for one in conversions[part]]
        flags = [getattr(one, f"f{number}")[0] for one in conversions[part]]
        found, flip, notes = threshold_misses(levels[part], decisions, flags)
        where = f"flip at {flip * 1e3:+.3f} mV" if flip is not None else "no flip"
        print(f"comparator {number}: {where}, {int(np.sum(flags))} flagged inputs, {found} misses")
        for note in notes:
            print(f"comparator {number}: {note}")
        misses += found

        # Count flags of the other comparator near this threshold
        other = 3 - number
        stray = sum(int(getattr(one, f"f{other}")[0]) for one in conversions[part])
        if stray:
            print(f"comparator {other}: {stray} first-cycle flags near the other threshold")
        misses += stray

    # Check that raw codes follow the input
    codes = np.array([raw_code(one) for one in conversions])
    reversals = int(np.sum(np.diff(codes) < 0))
    print(f"raw codes: {' '.join(str(code) for code in codes)}, {reversals} reversals")
    misses += reversals
    print(f"misses = {misses}")


if __name__ == "__main__":
    main()
