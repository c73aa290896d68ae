"""DC sweep across both thresholds, test mode with R forced to 0."""

import os
from functools import partial

import numpy as np

from coresim import Step, environment, report, run_sessions, settle_amplifier

STEPS_EACH_SIDE = 9
PARTS_EACH_THRESHOLD = 2
# room for the trip-point probes, each cut after cycle 1 at two periods
SEARCH_CONVERSIONS = 4


def say(text):
    print(text, flush=True)


def sweep_part(threshold, offsets, session):
    """Find the comparator's trip point with probes cut after cycle 1, then convert the inputs
    offsets LSB about it, on the grid of the nominal threshold."""
    from pigmet.codes import LSB_V, nominal_input
    from pigmet.tester import find_trip

    trip = find_trip(session.convert, threshold, log=say)
    shift = int(round((trip - nominal_input(threshold)) / LSB_V))
    steps = [Step(float(nominal_input(threshold) + LSB_V * (offset + shift)), test=1, force_r=0)
             for offset in offsets]
    return trip, shift, steps, session.convert_many(steps)


def main():
    from pigmet.codes import raw_code
    from pigmet.sweep import threshold_report

    # Wider sweeps are make targets
    steps_each_side = int(os.environ.get("PIGMET_SWEEP_STEPS", STEPS_EACH_SIDE))
    env = environment()
    settled = settle_amplifier(env)

    # Split each threshold's sweep into parts that run side by side
    chunks = np.array_split(np.arange(-steps_each_side, steps_each_side + 1), PARTS_EACH_THRESHOLD)
    jobs, parts = {}, {}
    for threshold in (1, 2):
        for index, chunk in enumerate(chunks):
            name = f"comparator{threshold}_{index + 1}"
            parts[name] = threshold
            jobs[name] = partial(sweep_part, threshold, [int(offset) for offset in chunk])
    longest = max(len(chunk) for chunk in chunks)
    results, counts, _ = run_sessions(jobs, settled, "DC sweep across both thresholds",
                                      longest + SEARCH_CONVERSIONS)

    # The parts of one threshold must agree on its trip point, or the sweep has a gap
    for threshold in (1, 2):
        names = [name for name, number in parts.items() if number == threshold]
        shifts = {results[name][1] for name in names}
        for name in names:
            say(f"{name}: trip point at {results[name][0] * 1e3:+.3f} mV, sweep moved by {results[name][1]} LSB")
        if len(shifts) != 1:
            raise SystemExit(f"comparator {threshold}: its parts found trip points on different LSB steps")

    misses = 0
    all_steps, all_conversions = [], []
    for threshold in (1, 2):
        names = [name for name, number in parts.items() if number == threshold]
        steps = [step for name in names for step in results[name][2]]
        conversions = [conversion for name in names for conversion in results[name][3]]
        report(steps, conversions)
        all_steps += steps
        all_conversions += conversions

        # Judge each threshold on its own half of the sweep
        found, lines = threshold_report(threshold, [step.vin for step in steps], conversions)
        for line in lines:
            say(line)
        misses += found

    # Check that raw codes follow the input
    codes = np.array([raw_code(one) for one in all_conversions])
    reversals = int(np.sum(np.diff(codes) < 0))
    say(f"raw codes: {' '.join(str(code) for code in codes)}, {reversals} reversals")
    misses += reversals
    say(f"misses = {misses}")
    say(f"conversions = {sum(counts.values()):.2f}")


if __name__ == "__main__":
    main()
