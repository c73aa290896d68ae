"""Test-mode gap, G solve, then step and DC codes on fresh conversions."""

import numpy as np

from coresim import Step, report, simulate_parts

LSB = 1.2 / 1024
TRANSFER = 0.99
SEARCH = (-2.0e-3, 0.0, 2.0e-3)
STEP_CENTRES = (-1.5e-3, 0.0, 1.5e-3)
DC_INPUTS = (-0.45, -0.22, 0.03, 0.27, 0.52)


def schedule():
    """Window pairs at both thresholds, step candidates at -1/4, then DC inputs."""
    steps = []
    for sign in (-1, 1):
        for offset in SEARCH:
            vin = sign * 0.15 / TRANSFER + offset
            steps += [Step(vin, 1, 1), Step(vin, 1, 0)]
    for offset in STEP_CENTRES:
        centre = -0.15 / TRANSFER + offset
        steps += [Step(centre - LSB / 2, 1, 0), Step(centre + LSB / 2, 1, 1)]
    steps += [Step(vin, 1, 0) for vin in DC_INPUTS]
    return steps


def main():
    from pigmet.tester import Pair, code_step_lsb, line_error_lsb, solve_gain

    # Convert the window pairs apart from the fresh conversions, side by side
    steps = schedule()
    windows = 2 * len(SEARCH) * 2
    pairs_part, fresh_part = simulate_parts([steps[:windows], steps[windows:]], "test-mode gap, G solve, step and DC codes")
    conversions = pairs_part + fresh_part
    report(steps, conversions)

    # Pair the window inputs flagged in cycle 1
    pairs = []
    for index in range(0, windows, 2):
        threshold = 1 if steps[index].vin < 0 else 2
        try:
            pairs.append(Pair(threshold, conversions[index], conversions[index + 1]))
        except ValueError as error:
            print(f"input {steps[index].vin * 1e3:+.3f} mV not used: {error}")
    gain, thresholds = solve_gain(pairs)
    if thresholds != [1, 2]:
        missing = sorted({1, 2} - set(thresholds))
        raise SystemExit(f"no window pair at threshold {missing}")
    print(f"G solved from {len(pairs)} pairs: {gain:.5f}")
    print(f"gain_solved = {gain:.6f}")

    # Judge only conversions the solve did not use
    report(steps[windows:], conversions[windows:], gain)
    candidates = range(windows, windows + 2 * len(STEP_CENTRES), 2)
    step = None
    for index in candidates:
        try:
            step = code_step_lsb(conversions[index], conversions[index + 1], gain)
            print(f"step pair at {steps[index].vin * 1e3:+.3f} mV used")
            break
        except ValueError as error:
            print(f"step pair at {steps[index].vin * 1e3:+.3f} mV not used: {error}")
    if step is None:
        raise SystemExit("no step pair flagged in cycle 1 on both sides")
    first_dc = windows + 2 * len(STEP_CENTRES)
    levels = np.array([one.vin for one in steps[first_dc:]]) / LSB
    error = line_error_lsb(levels, conversions[first_dc:], gain)
    print(f"step_lsb = {step:.4f}")
    print(f"dc_error_lsb = {error:.4f}")


if __name__ == "__main__":
    main()
