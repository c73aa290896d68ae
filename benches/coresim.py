"""Whole-converter transient for the command benches."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pigmet.codes import CYCLES, split_conversions  # noqa: E402

PERIOD = 50e-9
CONVERSION = CYCLES * PERIOD
FIRST_EDGE = 5e-9
RESET_PERIODS = 60
VCM, VCMI, VREFP, VREFN = 0.80, 0.50, 1.10, 0.50
VR = 0.160
IBIAS = 10e-6
RAW = ["raw_first", "raw_d1", "raw_d2", "raw_f1", "raw_f2", "raw_r", "raw_valid"]
COSIM = ROOT / "build" / "cosim" / "pigmet_cosim.so"


@dataclass(frozen=True)
class Step:
    """One conversion's input and test pins."""

    vin: float
    test: int = 1
    force_r: int = 0


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"run this through signoff: {', '.join(missing)} not set")
    if not COSIM.exists():
        raise SystemExit(f"{COSIM} is missing: run make cosim")
    return {name: os.environ[name] for name in names}


def first_conversion_start():
    """The CLK rising edge that opens period 1 of the first conversion after reset."""
    return FIRST_EDGE + (RESET_PERIODS + 1) * PERIOD


def pwl(points):
    return "PWL(" + " ".join(f"{time:.4e} {level:.6g}" for time, level in points) + ")"


def schedule_sources(steps, vdd):
    """Input, TEST and FORCE_R as piecewise-linear sources, changed between conversions."""
    start = first_conversion_start()
    vin, test, force = [(0.0, steps[0].vin)], [(0.0, steps[0].test)], [(0.0, steps[0].force_r)]
    for index, (before, after) in enumerate(zip(steps, steps[1:]), start=1):
        # Move the input mid-conversion, far from the track phase
        edge = start + index * CONVERSION - CONVERSION / 2
        vin += [(edge, before.vin), (edge + 10e-9, after.vin)]
        # Move the test pins once the last decision of the conversion before is registered
        pin_edge = start + index * CONVERSION + PERIOD
        test += [(pin_edge, before.test), (pin_edge + 0.5e-9, after.test)]
        force += [(pin_edge, before.force_r), (pin_edge + 0.5e-9, after.force_r)]
    half = [(time, VCM + level / 2) for time, level in vin]
    other = [(time, VCM - level / 2) for time, level in vin]
    return (pwl(half), pwl(other), pwl([(time, level * vdd) for time, level in test]),
            pwl([(time, level * vdd) for time, level in force]))


def deck(steps, env, stop, title, saves=()):
    vdd = float(env["SIGNOFF_VDD"])
    inp, inn, test, force = schedule_sources(steps, vdd)
    threshold = vdd / 2
    release = FIRST_EDGE + RESET_PERIODS * PERIOD + PERIOD / 2
    nodes = " ".join(["clk", "outp", "outn", *RAW, *saves])
    return f"""* Pigmet whole converter: {title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/cells/pigmet_core.spice

* supplies and bench references
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {VREFP}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {VREFN}
Rrefn vrefn_src vrefn 10
Vcm vcm_src 0 {VCM}
Rcm vcm_src vcm 10
Vcmi vcmi_src 0 {VCMI}
Rcmi vcmi_src vcmi 10
Vrp vrp_src 0 {VCM + VR / 2}
Rrp vrp_src vrp 50
Vrn vrn_src 0 {VCM - VR / 2}
Rrn vrn_src vrn 50
Ibias vdd ibias {IBIAS}

* clock and input through 50 ohm
Vclk clk_src 0 PULSE(0 {vdd} {FIRST_EDGE - 0.25e-9:.4e} 0.5n 0.5n {PERIOD / 2 - 0.5e-9:.4e} {PERIOD:.4e})
Rclk clk_src clk 50
Vinp vinp_src 0 {inp}
Rinp vinp_src vinp 50
Vinn vinn_src 0 {inn}
Rinn vinn_src vinn 50

Xcore vdd 0 vinp vinn vrefp vrefn vcm vcmi ibias vrp vrn clk sample xfer selp selz seln d1 d2 f1 f2 outp outn pigmet_core

* logic pins from the bench
Vrst rst_n 0 PWL(0 0 {release:.4e} 0 {release + 0.5e-9:.4e} {vdd})
Vtest test 0 {test}
Vforce force_r 0 {force}

* sequencer in d_cosim; every vector lists its most significant bit first
Cd1 d1 0 5f
Cd2 d2 0 5f
Cf1 f1 0 5f
Cf2 f2 0 5f
Ain [f2 f1 d2 d1 force_r test rst_n clk] [df2 df1 dd2 dd1 dforce dtest drst dclk] to_logic
.model to_logic adc_bridge(in_low={threshold} in_high={threshold} rise_delay=20p fall_delay=20p)
Alogic [df2 df1 dd2 dd1 dforce dtest drst dclk] [draw_valid draw_first draw_r draw_f2 draw_f1 draw_d2 draw_d1 dseln dselz dselp dxfer dsample] sequencer
.model sequencer d_cosim simulation="./pigmet_cosim.so" delay=50p
Aout [dseln dselz dselp dxfer dsample] [seln selz selp xfer sample] to_core
.model to_core dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
Araw [draw_valid draw_first draw_r draw_f2 draw_f1 draw_d2 draw_d1] [raw_valid raw_first raw_r raw_f2 raw_f1 raw_d2 raw_d1] to_probe
.model to_probe dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

.control
set num_threads=1
save {nodes} i(vdd) i(vrefp) i(vrefn) i(vcm) i(vcmi) i(vrp) i(vrn)
option klu
tran 1n {stop:.4e}
wrdata samples.txt {' '.join(f'v({node})' for node in ['clk', 'outp', 'outn', *RAW])}
.endc
.end
"""


def simulate(steps, title, extra_time=0.0, saves=(), control="", part="core"):
    """Run the transient in its own subfolder and return the raw decisions of each whole conversion."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"]) / part
    folder.mkdir(exist_ok=True)
    link = folder / "pigmet_cosim.so"
    if not link.exists():
        link.symlink_to(COSIM)
    stop = first_conversion_start() + (len(steps) + 1) * CONVERSION + extra_time
    text = deck(steps, env, stop, title, saves)
    if control:
        text = text.replace(".endc\n.end", control + "\n.endc\n.end")
    (folder / "core.sp").write_text(text)
    print(f"{part}: simulating {len(steps)} conversions, {stop * 1e6:.2f} us", flush=True)
    done = subprocess.run(["ngspice", "-b", "core.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "core.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()]
    if done.returncode != 0 or errors or not (folder / "samples.txt").exists():
        raise SystemExit(f"ngspice failed: {errors[:2] or done.returncode}; see {folder}/core.log")
    return folder, read_samples(folder / "samples.txt", len(steps))


def simulate_parts(parts, title):
    """Run several schedules side by side, one ngspice thread each, and return their conversions in order."""
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        futures = [pool.submit(simulate, steps, f"{title}, part {index + 1}", part=f"part{index + 1}")
                   for index, steps in enumerate(parts)]
        return [future.result()[1] for future in futures]


def read_samples(path, count):
    """The raw outputs once a period, in the middle of phi2 where they are stable."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * (3 + len(RAW)):
        raise SystemExit(f"{path}: unexpected shape {data.shape}")
    time = data[:, 0]
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(["clk", "outp", "outn", *RAW])}
    start = first_conversion_start()
    instants = start + PERIOD * (np.arange(CYCLES * (count + 1)) + 0.75)
    instants = instants[instants < time[-1]]
    picked = {name: np.interp(instants, time, column) for name, column in columns.items()}
    bits = {name: (picked[name] > 0.5).astype(int) for name in RAW}
    for name in RAW:
        unsettled = np.abs(picked[name] - 0.5) < 0.4
        if unsettled.any():
            raise SystemExit(f"{name} is between levels at {instants[unsettled][0] * 1e9:.1f} ns")
    conversions = split_conversions(*(bits[name] for name in ["raw_first", "raw_d1", "raw_d2", "raw_f1", "raw_f2", "raw_r"]))
    if len(conversions) != count:
        raise SystemExit(f"expected {count} conversions in the raw stream, found {len(conversions)}")
    return conversions


def report(steps, conversions, gain=None):
    from pigmet.codes import corrected_value_lsb, raw_code

    for index, (step, conversion) in enumerate(zip(steps, conversions)):
        flags = "".join("1" if f1 else "2" if f2 else "." for f1, f2 in zip(conversion.f1, conversion.f2))
        selections = " ".join(f"{value:+d}" for value in conversion.selections())
        extra = f" corrected {corrected_value_lsb(conversion, gain):8.2f}" if gain else ""
        print(f"conversion {index:2d}: vin {step.vin * 1e3:+9.3f} mV R {step.force_r} raw code {raw_code(conversion):4d}"
              f"{extra} flags {flags} S {selections}", flush=True)
