"""Tester procedure on the whole converter: window search, G solve, step and DC codes."""

import os
from functools import partial

import numpy as np

from coresim import Step, environment, report, residues, run_sessions, settle_amplifier

DC_INPUTS = (-0.45, 0.03, 0.52)
INPUTS_A_PART = 3
LIMIT_A_PART = 9


def say(text):
    print(text, flush=True)


def convert_chunk(steps, session):
    return session.convert_many(steps), session.folder, session.starts


def convert_inputs(settled, inputs):
    """Convert the given DC inputs in test mode with R forced to 0 and print what came out."""
    steps = [Step(vin, 1, 0) for vin in inputs]
    parts = {f"inputs{index // INPUTS_A_PART + 1}": steps[index:index + INPUTS_A_PART]
             for index in range(0, len(steps), INPUTS_A_PART)}
    jobs = {part: partial(convert_chunk, chunk) for part, chunk in parts.items()}
    results, counts, _ = run_sessions(jobs, settled, "DC inputs in test mode", INPUTS_A_PART + 1)
    for part, chunk in parts.items():
        conversions, folder, starts = results[part]
        say(f"{part}:")
        report(chunk, conversions)
        for step, residue in zip(chunk, residues(folder, starts)):
            say(f"  residues at {step.vin * 1e3:+9.3f} mV (mV): " + " ".join(f"{value * 1e3:+.1f}" for value in residue))
    return sum(counts.values())


def tester(settled):
    """Search both windows side by side, then judge G on fresh conversions."""
    from pigmet.codes import LSB_V
    from pigmet.tester import WindowNotFound, find_step, find_window, gap_lsb, solve_gain

    half = 1
    low_dc = [Step(vin, 1, 0) for vin in DC_INPUTS[:half]]
    high_dc = [Step(vin, 1, 0) for vin in DC_INPUTS[half:]]

    def lower(session):
        search = find_window(session.convert, 1, log=say)
        step = find_step(session.convert, search.vin, log=say)
        return search, step, session.convert_many(low_dc)

    def upper(session):
        search = find_window(session.convert, 2, log=say)
        return search, None, session.convert_many(high_dc)

    try:
        results, counts, _ = run_sessions({"lower": lower, "upper": upper}, settled, "tester procedure",
                                          LIMIT_A_PART)
    except WindowNotFound as error:
        raise SystemExit(f"tester: {error}")
    (first, step_pair, dc_low), (second, _, dc_high) = results["lower"], results["upper"]
    conversions = sum(counts.values())
    for search in (first, second):
        say(f"comparator {search.threshold}: {len(search.probes)} conversions, "
            f"{sum(probe.conversion is None for probe in search.probes)} cut after cycle 1")

    # Solve G from one window pair at each threshold
    solution = solve_gain([first.pair, second.pair])
    if solution.thresholds != (1, 2):
        raise SystemExit(f"G solved from thresholds {solution.thresholds} only")
    for search in (first, second):
        say(f"comparator {search.threshold}: beta {gap_lsb(search.pair, 2.0):+.3f} LSB with weights 2^-k, "
            f"{gap_lsb(search.pair, solution.gain):+.4f} LSB with G^-k")
    say(f"gain_solved = {solution.gain:.6f}")

    # Judge only conversions that the solve did not use
    dc = dc_low + dc_high
    report([Step(vin, 1, 0) for vin in DC_INPUTS], dc, solution.gain)
    below, above = step_pair
    report([Step(below.vin, 1, 0), Step(above.vin, 1, 1)], [below.conversion, above.conversion], solution.gain)
    step = solution.step_lsb(below.conversion, above.conversion)
    error = solution.line_error_lsb(np.array(DC_INPUTS) / LSB_V, dc)
    say(f"step_lsb = {step:.4f}")
    say(f"dc_error_lsb = {error:.4f}")
    return conversions


def main():
    env = environment()
    settled = settle_amplifier(env)
    listed = os.environ.get("PIGMET_INPUTS")
    if listed:
        conversions = convert_inputs(settled, [float(value) for value in listed.split(",")])
    else:
        conversions = tester(settled)
    say(f"conversions = {conversions:.2f}")


if __name__ == "__main__":
    main()
