"""Converter power over one conversion, transistors plus the routed logic."""

import numpy as np

from coresim import (CONVERSION, ROOT, VCM, VCMI, VREFN, VREFP, VRN, VRP, Session, Step, environment,
                     settle_amplifier)
from pigmet.power import average_power

LOGIC_REPORT = ROOT / "build" / "flow" / "logic_power_mw.txt"


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    sources = {"vdd": vdd, "vrefp": VREFP, "vrefn": VREFN, "vcm": VCM, "vcmi": VCMI, "vrp": VRP, "vrn": VRN}
    settled = settle_amplifier(env)

    # Run two conversions in normal mode and keep the second
    session = Session(env, "core", "power over one conversion", settled, 3)
    try:
        session.convert_many([Step(0.31, 0, 0), Step(-0.27, 0, 0)])
        currents = " ".join(f"i({name})" for name in sources)
        cpu = session.close([f"wrdata power.txt {currents}"])
    except BaseException:
        session.abort()
        raise
    print(f"core: {session.conversions():.2f} conversions simulated, {cpu:.0f} CPU-s", flush=True)
    data = np.loadtxt(session.folder / "power.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(sources):
        raise SystemExit(f"power.txt has shape {data.shape}")
    start = session.starts[1]
    watts = average_power(data[:, 0], data[:, 1::2].T, list(sources.values()), start, start + CONVERSION)
    for name, part in zip(sources, watts):
        print(f"{name}: {part * 1e3:.4f} mW")
    # The bias current enters from VDD, so it is already in the supply's share
    total = float(watts.sum())
    print(f"analog_mw = {total * 1e3:.4f}")
    print(f"conversions = {session.conversions():.2f}", flush=True)

    # Add the logic's power from the flow's report, which must exist
    if not LOGIC_REPORT.exists():
        raise SystemExit(f"{LOGIC_REPORT} is missing: the logic's power comes from the flow's report, so power_mw is not given")
    logic = float(LOGIC_REPORT.read_text().split()[0])
    print(f"logic_mw = {logic:.4f}")
    print(f"power_mw = {total * 1e3 + logic:.4f}")


if __name__ == "__main__":
    main()
