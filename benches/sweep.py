"""DC sweep across both thresholds, test mode with R forced to 0."""

import os
from functools import partial

import numpy as np

from coresim import Step, environment, report, run_sessions, settle_amplifier

STEPS_EACH_SIDE = 6
PARTS_EACH_THRESHOLD = 2


def say(text):
    print(text, flush=True)


def convert_steps(steps, session):
    return session.convert_many(steps)


def inputs(threshold, steps_each_side):
    from pigmet.codes import LSB_V, nominal_input

    return nominal_input(threshold) + LSB_V * np.arange(-steps_each_side, steps_each_side + 1)


def main():
    from pigmet.codes import raw_code
    from pigmet.sweep import threshold_report

    # Wider sweeps are make targets
    steps_each_side = int(os.environ.get("PIGMET_SWEEP_STEPS", STEPS_EACH_SIDE))
    env = environment()
    settled = settle_amplifier(env)

    # Split each threshold's sweep into parts that run side by side
    levels = {threshold: inputs(threshold, steps_each_side) for threshold in (1, 2)}
    jobs, parts = {}, {}
    for threshold, values in levels.items():
        for index, chunk in enumerate(np.array_split(values, PARTS_EACH_THRESHOLD)):
            steps = [Step(float(vin), test=1, force_r=0) for vin in chunk]
            name = f"comparator{threshold}_{index + 1}"
            parts[name] = (threshold, steps)
            jobs[name] = partial(convert_steps, steps)
    longest = max(len(steps) for _, steps in parts.values())
    results, counts, _ = run_sessions(jobs, settled, "DC sweep across both thresholds", longest + 1)

    misses = 0
    all_steps, all_conversions = [], []
    for threshold in (1, 2):
        names = [name for name, (number, _) in parts.items() if number == threshold]
        steps = [step for name in names for step in parts[name][1]]
        conversions = [conversion for name in names for conversion in results[name]]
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
