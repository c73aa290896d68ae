"""Test-mode gap, G solve, then step and DC codes on fresh conversions."""

import numpy as np

from coresim import Step, report, simulate

LSB = 1.2 / 1024
TRANSFER = 0.99
SEARCH = (-1.0e-3, 1.0e-3)
DC_INPUTS = (-0.45, -0.22, 0.03, 0.27, 0.52)


def schedule():
    steps = []
    for sign in (-1, 1):
        for offset in SEARCH:
            vin = sign * 0.15 / TRANSFER + offset
            steps += [Step(vin, 1, 1), Step(vin, 1, 0)]
    centre = -0.15 / TRANSFER
    steps += [Step(centre - LSB / 2, 1, 0), Step(centre + LSB / 2, 1, 1)]
    steps += [Step(vin, 1, 0) for vin in DC_INPUTS]
    return steps


def main():
    from pigmet.tester import Pair, code_step_lsb, line_error_lsb, solve_gain

    steps = schedule()
    _, conversions = simulate(steps, "test-mode gap, G solve, step and DC codes")
    report(steps, conversions)

    # Pair the window inputs flagged in cycle 1
    pairs = []
    for index in range(0, 4 * len(SEARCH), 2):
        with_r1, with_r0 = conversions[index], conversions[index + 1]
        threshold = 1 if steps[index].vin < 0 else 2
        try:
            pairs.append(Pair(threshold, with_r1, with_r0))
        except ValueError as error:
            print(f"input {steps[index].vin * 1e3:+.3f} mV not used: {error}")
    gain, thresholds = solve_gain(pairs)
    if thresholds != [1, 2]:
        raise SystemExit(f"no window pair at threshold {({1, 2} - set(thresholds)).pop()}")
    print(f"G solved from {len(pairs)} pairs = {gain:.5f}")
    print(f"g_solved = {gain:.6f}")

    # Judge only conversions the solve did not use
    fresh = 4 * len(SEARCH)
    report(steps[fresh:], conversions[fresh:], gain)
    below, above = conversions[fresh], conversions[fresh + 1]
    step = code_step_lsb(below, above, gain)
    levels = np.array([step.vin for step in steps[fresh + 2:]]) / LSB
    error = line_error_lsb(levels, conversions[fresh + 2:], gain)
    print(f"step_lsb = {step:.4f}")
    print(f"dc_error_lsb = {error:.4f}")


if __name__ == "__main__":
    main()
