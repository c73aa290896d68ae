"""Decision time of a quantizer slice and of the replica against input."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "decision_time"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# name: process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "nom"),
    "ss_cold": ("ss", 1.62, -40, "high", "high"),
    "ff_hot": ("ff", 1.98, 125, "low", "low"),
}
INPUTS = np.logspace(-4, -1, 13)
PERIOD = 50e-9
# The replica sees three quarters of VRP - VRN on top of its reference split.
REPLICA_GAIN = 0.75


def header(corner):
    process, vdd, temp, rescap, parameters = CORNERS[corner]
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{parameters}.spice",
             f".include {KIT}/continuous/parameters_cap_{parameters}.spice"]
    lines += [f".include {KIT}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {KIT}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def simulate(corner, name, vin, vr):
    """Two decisions at a DC input; returns the second's decision times and signs."""
    half = CORNERS[corner][1] / 2
    folder = FOLDER / corner
    folder.mkdir(parents=True, exist_ok=True)
    deck = f"""* decision time, {corner}
{header(corner)}
.include {ROOT}/cells/pigmet_subadc.spice
VDD vdd 0 {{vdd}}
VREFP vrefp 0 1.1
VREFN vrefn 0 0.5
VRP vrp 0 {0.8 + vr / 2:.9f}
VRN vrn 0 {0.8 - vr / 2:.9f}
VP resp 0 {0.8 + vin / 2:.9f}
VN resn 0 {0.8 - vin / 2:.9f}
VCK ck 0 pulse(0 {{vdd}} {PERIOD - 0.5e-9:.4g} 0.5n 0.5n {PERIOD / 2 - 0.5e-9:.4g} {PERIOD:.4g})
RCK ck ck1 50
XCKN1 ck2 ck1 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XCKP1 ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKN2 strobe ck2 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XCKP2 strobe ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDUT vdd 0 resp resn vrefp vrefn vrefp vrp vrn strobe d1 d2 f1 f2 pigmet_subadc
.control
set num_threads=1
option reltol=1e-4 trtol=1
save strobe xdut.xs2.rdy xdut.rdyref d2 xdut.repa xdut.repb
tran 5n {2 * PERIOD + 24e-9:.4g}
meas tran t_strobe when v(strobe)={half} rise=2
meas tran t_slice when v(xdut.xs2.rdy)={half} rise=2
meas tran t_replica when v(xdut.rdyref)={half} rise=2
meas tran v_decision find v(d2) at={2 * PERIOD + 20e-9:.4g}
meas tran v_replica find v(xdut.repb) at={2 * PERIOD + 20e-9:.4g}
.endc
.end
"""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    values = {}
    for key in ("strobe", "slice", "replica", "decision", "replicaside"):
        measure = {"decision": "v_decision", "replicaside": "v_replica"}.get(key, f"t_{key}")
        match = re.search(rf"^{measure}\s*=\s*(\S+)", output, re.MULTILINE)
        if match:
            values[key] = float(match.group(1))
    if done.returncode != 0 or not {"strobe", "decision", "replicaside"} <= set(values):
        raise SystemExit(f"{corner}: {name} failed, see {folder / name}.log")
    return values


def trip(corner, which):
    """Input at which the slice (vin) or the replica (vr) changes its decision, by bisection."""
    vdd = CORNERS[corner][1]
    low, high = (0.12, 0.18) if which == "slice" else (-0.04, 0.04)
    for step in range(22):
        middle = 0.5 * (low + high)
        vin, vr = (middle, 0.0) if which == "slice" else (0.15, middle)
        values = simulate(corner, f"trip_{which}_{step:02d}", vin, vr)
        key = "decision" if which == "slice" else "replicaside"
        # d2 rises above the threshold; the replica's OUTB stays high for VRP above VRN
        above = values[key] > vdd / 2
        if above:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def sweep(corner):
    slice_trip = trip(corner, "slice")
    replica_trip = trip(corner, "replica")
    print(f"{corner}: slice 2 trips at {slice_trip * 1e3:+.4f} mV, the replica at Vr {replica_trip * 1e3:+.4f} mV",
          flush=True)
    slice_times, replica_times = [], []
    for index, vin in enumerate(INPUTS):
        values = simulate(corner, f"slice_{index:02d}", slice_trip + vin, replica_trip + 0.04)
        slice_times.append(values["slice"] - values["strobe"])
        values = simulate(corner, f"replica_{index:02d}", slice_trip + 0.05, replica_trip + vin / REPLICA_GAIN)
        replica_times.append(values["replica"] - values["strobe"])
    print(f"{corner}: slice {slice_times[0] * 1e12:.0f} to {slice_times[-1] * 1e12:.0f} ps, replica "
          f"{replica_times[0] * 1e12:.0f} to {replica_times[-1] * 1e12:.0f} ps", flush=True)
    return np.array(slice_times), np.array(replica_times)


def main():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    jobs = int(os.environ.get("PIGMET_JOBS", "2"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(CORNERS, pool.map(sweep, CORNERS)))

    # write the table beside the plot's runs
    table = np.column_stack([INPUTS] + [times for corner in CORNERS for times in results[corner]])
    names = ",".join(f"{corner}_{part}_s" for corner in CORNERS for part in ("slice", "replica"))
    np.savetxt(FOLDER / "decision_time.csv", table, delimiter=",", header="input_v," + names, comments="")

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    for (corner, (slice_times, replica_times)), colour in zip(results.items(), ("C0", "C1", "C2")):
        axis.semilogx(INPUTS * 1e3, slice_times * 1e12, "o-", color=colour, ms=3, label=f"slice, {corner}")
        axis.semilogx(INPUTS * 1e3, replica_times * 1e12, "x--", color=colour, ms=4, label=f"replica, {corner}")
    axis.set_xlabel("input from the trip point (mV)")
    axis.set_ylabel("strobe to ready (ps)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    output = Path(__file__).with_suffix(".png")
    figure.savefig(output)
    print(f"decision_time: generated {output.relative_to(ROOT)} from the runs in {FOLDER.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
