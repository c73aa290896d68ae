"""Converter power over one conversion, transistors plus the routed logic."""

import os

import numpy as np

from coresim import CONVERSION, ROOT, Step, first_conversion_start, simulate
from pigmet.power import average_power

SOURCES = {"vdd": None, "vrefp": 1.10, "vrefn": 0.50, "vcm": 0.80, "vcmi": 0.50, "vrp": 0.88, "vrn": 0.72}
LOGIC_REPORT = ROOT / "build" / "flow" / "logic_power_mw.txt"


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    steps = [Step(0.31, 0, 0), Step(-0.27, 0, 0)]
    currents = " ".join(f"i({name})" for name in SOURCES)
    folder, _ = simulate(steps, "power over one conversion", control=f"wrdata power.txt {currents}")
    data = np.loadtxt(folder / "power.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(SOURCES):
        raise SystemExit(f"power.txt has shape {data.shape}")
    start = first_conversion_start() + CONVERSION
    levels = [vdd if volts is None else volts for volts in SOURCES.values()]
    watts = average_power(data[:, 0], data[:, 1::2].T, levels, start, start + CONVERSION)
    for name, part in zip(SOURCES, watts):
        print(f"{name}: {part * 1e3:.4f} mW")
    total = float(watts.sum())
    print(f"analog_mw = {total * 1e3:.4f}")

    # Add the logic's power from the flow's report, which must exist
    if not LOGIC_REPORT.exists():
        raise SystemExit(f"{LOGIC_REPORT} is missing: the logic's power comes from the flow's report, so power_mw is not given")
    logic = float(LOGIC_REPORT.read_text().split()[0])
    print(f"logic_mw = {logic:.4f}")
    print(f"power_mw = {total * 1e3 + logic:.4f}")


if __name__ == "__main__":
    main()
