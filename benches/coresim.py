"""Whole-converter transients for the command benches."""

import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pigmet.codes import CYCLES, RAW_COLUMNS, split_conversions, to_bits  # noqa: E402
from pigmet.pipe import error_lines, exchange, process_cpu  # noqa: E402
from pigmet.tester import FirstCycle, Outcome  # noqa: E402

PERIOD = 50e-9
CONVERSION = CYCLES * PERIOD
FIRST_EDGE = 5e-9
RESET_PERIODS = 2
READ_DELAY = 5e-9
SIMULATION_LIMIT = 40e-6
VCM, VCMI, VREFP, VREFN = 0.80, 0.50, 1.10, 0.50
# Vr as the tester trims it on a typical die at 27 C and 1.62 V, on the extracted sub-ADC
# (window bench at tt, run wt6_tt: 3.844 mV, rounded). The corners keep it, as a die keeps its trim.
VR = 3.8e-3
VRP, VRN = VCM + VR / 2, VCM - VR / 2
IBIAS = 10e-6
COSIM = ROOT / "build" / "cosim" / "pigmet_cosim.so"

# Slow nodes of the common-mode loop, given settled values before every transient: the OTA's
# control node and its output common mode, which holds the charge of the sense capacitors
AMPLIFIER_PROBES = {"cmctrl": "v(xota.cmctrl)", "outcm": "(v(outp) + v(outn)) / 2"}
SETTLED_NODES = {"xcore.xota.cmctrl": "cmctrl", "outp": "outcm", "outn": "outcm"}
AMPLIFIER_TIME = 2e-6
AMPLIFIER_DRIFT = 0.5e-3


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


def parallel_jobs(parts):
    """Transients run side by side, at most PIGMET_JOBS of them when that is set."""
    limit = os.environ.get("PIGMET_JOBS")
    return max(1, min(parts, int(limit))) if limit else parts


def run_ngspice(folder, deck_name):
    """Run one batch deck and return its output, failing on any error."""
    started = os.times()
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / deck_name).with_suffix(".log").write_text(output)
    errors = error_lines(output)
    if done.returncode != 0 or errors:
        raise SystemExit(f"ngspice failed in {folder / deck_name}: {errors[:2] or done.returncode}")
    finished = os.times()
    return output, finished.children_user - started.children_user


def settle_amplifier(env):
    """Settled voltages of the common-mode loop, from a short transient of the amplifier alone.

    The amplifier drives the converter's feedback and sampling capacitors and is clocked as in
    the converter. Its common-mode loop takes about 2.6 us to settle inside the converter from a
    plain operating point, so each converter transient starts from these values instead."""
    folder = Path(env["SIGNOFF_DIR"]) / "amplifier"
    folder.mkdir(exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    # Read at the end of phi2, the phase in which each converter transient starts
    instants = [AMPLIFIER_TIME - 1e-9, AMPLIFIER_TIME - PERIOD - 1e-9, AMPLIFIER_TIME - 10 * PERIOD - 1e-9]
    probes = "\n".join(f"let {name} = {expression}" for name, expression in AMPLIFIER_PROBES.items())
    measures = "\n".join(f"meas tran {name}_{index} find {name} at={instant:.4e}"
                         for name in AMPLIFIER_PROBES for index, instant in enumerate(instants))
    deck = f"""* Pigmet amplifier alone, common-mode loop settling
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

Vdd vdd 0 {vdd}
Ibias vdd ibias {IBIAS}
Vcm vcm_src 0 {VCM}
Rcm vcm_src vcm 10
Vcmi vcmi_src 0 {VCMI}
Rcmi vcmi_src vcmi 10

* phases as the clock generator makes them, through 50 ohm
Vph1 ph1_src 0 PULSE(0 {vdd} {FIRST_EDGE + 0.5e-9:.4e} 0.5n 0.5n 23n {PERIOD:.4e})
Vph2 ph2_src 0 PULSE(0 {vdd} {FIRST_EDGE + PERIOD / 2 + 0.5e-9:.4e} 0.5n 0.5n 23n {PERIOD:.4e})
Rph1 ph1_src ph1 50
Rph2 ph2_src ph2 50

Xota vdd 0 sump sumn outp outn vcm ibias ph1 ph2 pigmet_ota

* feedback and sampling capacitors, top plates to VCMI in phi1, comparator and wire load
Xc2p outp sumn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
Xc2n outn sump sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
Xc1p sump refp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
Xc1n sumn refn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
Rrefp refp vcm 50
Rrefn refn vcm 50
Xswp sump ph1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xswn sumn ph1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlp outp 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3
Xln outn 0 sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3

.control
set num_threads=1
save v(xota.cmctrl) v(outp) v(outn)
option klu
tran 0.5n {AMPLIFIER_TIME:.4e}
{probes}
{measures}
.endc
.end
"""
    (folder / "amplifier.sp").write_text(deck)
    output, cpu = run_ngspice(folder, "amplifier.sp")
    settled = {}
    for node in AMPLIFIER_PROBES:
        found = {}
        for index in range(3):
            match = re.search(rf"^{node}_{index}\s*=\s*(\S+)", output, re.MULTILINE | re.IGNORECASE)
            if not match:
                raise SystemExit(f"amplifier: {node} not measured; see {folder}/amplifier.log")
            found[index] = float(match.group(1))
        # The same phase one and ten periods earlier must agree
        drift = max(abs(found[0] - found[1]), abs(found[0] - found[2]))
        if drift > AMPLIFIER_DRIFT or not 0 < found[0] < vdd:
            raise SystemExit(f"amplifier: {node} at {found[0]:.4f} V moved {drift * 1e3:.2f} mV, not settled")
        settled[node] = found[0]
        print(f"amplifier: {node} settled at {found[0]:.4f} V (drift {drift * 1e3:.3f} mV), {cpu:.1f} CPU-s",
              flush=True)
    return {target: settled[name] for target, name in SETTLED_NODES.items()}


def next_edge(when):
    """The first rising CLK edge at or after `when`."""
    count = math.ceil((when - FIRST_EDGE) / PERIOD - 1e-6)
    return FIRST_EDGE + max(count, 0) * PERIOD


class Session:
    """One whole-converter transient that stops after each cycle's raw outputs, so that
    later inputs can depend on earlier decisions.

    ngspice runs in pipe mode; each stop alters the piecewise-linear sources for what comes
    next and resumes. A conversion starts after a reset of RESET_PERIODS periods from settled
    initial conditions; a conversion that the tester cuts after cycle 1, or the last one asked
    for, is followed by a reset pulse before the next."""

    def __init__(self, env, part, title, settled, limit, halt=None):
        self.env = env
        self.limit = limit
        self.halt = halt or threading.Event()
        self.part = part
        self.vdd = float(env["SIGNOFF_VDD"])
        self.folder = Path(env["SIGNOFF_DIR"]) / part
        self.folder.mkdir(exist_ok=True)
        link = self.folder / "pigmet_cosim.so"
        if not link.exists():
            link.symlink_to(COSIM)
        (self.folder / "core.sp").write_text(self.deck(title, settled))
        self.log = open(self.folder / "core.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        bufsize=1)
        self.marker = 0
        self.running = False
        self.paused = 0.0
        self.points = {"vin": [], "test": [], "force": [], "rst": [(0.0, 0.0)]}
        self.changed = set(self.points)
        self.level = {"vin": 0.0, "test": 1, "force": 0, "rst": 0}
        self.starts = []
        self.first_stop_cpu = None
        self.send(["source core.sp"])

    def deck(self, title, settled):
        """The converter deck without an analysis, which the session starts and stops."""
        vdd = self.vdd
        threshold = vdd / 2
        nodes = " ".join(["clk", "outp", "outn", *RAW_COLUMNS])
        initial = "\n".join(f".ic v({node})={value:.6f}" for node, value in settled.items())
        return f"""* Pigmet whole converter: {title}
.include {self.env['SIGNOFF_HEADER']}
.include {self.env['SIGNOFF_NETLIST']}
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
Vrp vrp_src 0 {VRP}
Rrp vrp_src vrp 50
Vrn vrn_src 0 {VRN}
Rrn vrn_src vrn 50
Ibias vdd ibias {IBIAS}

* clock and input through 50 ohm; the session rewrites the input and logic sources
Vclk clk_src 0 PULSE(0 {vdd} {FIRST_EDGE - 0.25e-9:.4e} 0.5n 0.5n {PERIOD / 2 - 0.5e-9:.4e} {PERIOD:.4e})
Rclk clk_src clk 50
Vinp vinp_src 0 PWL(0 {VCM})
Rinp vinp_src vinp 50
Vinn vinn_src 0 PWL(0 {VCM})
Rinn vinn_src vinn 50

Xcore vdd 0 vinp vinn vrefp vrefn vcm vcmi ibias vrp vrn clk sample xfer selp selz seln d1 d2 f1 f2 outp outn pigmet_core

* settled common-mode loop
{initial}

* logic pins from the bench
Vrst rst_n 0 PWL(0 0)
Vtest test 0 PWL(0 {vdd})
Vforce force_r 0 PWL(0 0)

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
.endc
.end
"""

    def send(self, commands):
        """Send commands and return ngspice's answer up to a marker echoed after them."""
        self.marker += 1
        return exchange(self.process, self.log, commands, f"@@{self.part}:{self.marker}", self.part,
                        f"{self.folder}/core.log")

    def schedule(self, name, when, value):
        """Move one source to a new level with a real edge at `when`."""
        edge = 10e-9 if name == "vin" else 0.5e-9
        points = self.points[name]
        if points and when < points[-1][0]:
            raise ValueError(f"{name}: edge at {when * 1e9:.2f} ns before the last one")
        points += [(when, self.level[name]), (when + edge, value)]
        self.level[name] = value
        self.changed.add(name)

    def pwl(self, name):
        scale = {"vin": None, "test": self.vdd, "force": self.vdd, "rst": self.vdd}[name]
        points = self.points[name] or [(0.0, self.level[name])]
        if scale is None:
            return {"vinp": [(t, VCM + v / 2) for t, v in points], "vinn": [(t, VCM - v / 2) for t, v in points]}
        source = {"test": "vtest", "force": "vforce", "rst": "vrst"}[name]
        return {source: [(t, v * scale) for t, v in points]}

    def run_until(self, when):
        """Simulate up to `when` and return the raw outputs there."""
        if self.halt.is_set():
            raise SystemExit(f"{self.part}: stopped because another part failed")
        if when > self.limit * CONVERSION:
            raise SystemExit(f"{self.part}: going on to {when * 1e9:.0f} ns would pass the limit of "
                             f"{self.limit} conversions")
        commands = []
        for name in sorted(self.changed):
            for source, points in self.pwl(name).items():
                values = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
                commands.append(f"alter @{source}[pwl] = [ {values} ]")
        self.changed.clear()
        commands += ["delete all", f"stop when time > {when:.6e}"]
        commands.append("resume" if self.running else f"tran 1n {SIMULATION_LIMIT:.4e} 0 25n")
        self.running = True
        self.send(commands)
        names = ["time", *RAW_COLUMNS]
        lines = self.send(["let last = length(time) - 1", "print " + " ".join(f"v({name})[last]" if name != "time"
                                                                            else "time[last]" for name in names)])
        values = {}
        for line in lines:
            match = re.match(r"^(?:v\()?(\w+)\)?\[last\]\s*=\s*(\S+)", line)
            if match:
                values[match.group(1)] = float(match.group(2))
        missing = [name for name in names if name not in values]
        if missing:
            raise SystemExit(f"{self.part}: no value of {', '.join(missing)} at {when * 1e9:.1f} ns")
        if not when <= values["time"] < when + 5e-9:
            raise SystemExit(f"{self.part}: asked to stop at {when * 1e9:.2f} ns, stopped at {values['time'] * 1e9:.2f} ns")
        self.paused = values["time"]
        if self.first_stop_cpu is None:
            self.first_stop_cpu = self.cpu()
        return values

    def cpu(self):
        """CPU seconds of the running ngspice so far."""
        return process_cpu(self.process.pid)

    def begin(self, step):
        """Schedule the input and pins of a conversion after a reset and return its start."""
        if not self.running and self.paused == 0.0:
            start = FIRST_EDGE + RESET_PERIODS * PERIOD
            for name, value in (("vin", step.vin), ("test", step.test), ("force", step.force_r)):
                self.level[name] = value
                self.points[name] = [(0.0, value)]
            self.schedule("rst", start - 10e-9, 1)
            return start
        start = next_edge(self.paused + 20e-9)
        edge = self.paused + 0.5e-9
        self.schedule("rst", edge, 0)
        self.schedule("vin", edge, step.vin)
        self.schedule("test", edge, step.test)
        self.schedule("force", edge, step.force_r)
        self.schedule("rst", start - 10e-9, 1)
        return start

    def read_cycles(self, start, cycles):
        """The raw outputs of the given cycles of the conversion that starts at `start`."""
        columns = {name: [] for name in RAW_COLUMNS}
        for cycle in cycles:
            values = self.run_until(start + (cycle + 0.5) * PERIOD + READ_DELAY)
            for name in RAW_COLUMNS:
                columns[name].append(values[name])
        return columns

    def convert(self, vin, force_r, finish):
        """Convert one input in test mode; finish(first) decides after cycle 1 whether to go on."""
        start = self.begin(Step(vin, 1, force_r))
        self.starts.append(start)
        head = self.read_cycles(start, [1])
        bits = {name: to_bits(f"{self.part} {name}", column) for name, column in head.items()}
        if not (bits["raw_first"][0] and bits["raw_valid"][0]):
            raise SystemExit(f"{self.part}: no RAW_FIRST with RAW_VALID in cycle 1 at {vin * 1e3:+.3f} mV")
        first = FirstCycle(*(bool(bits[f"raw_{name}"][0]) for name in ("d1", "d2", "f1", "f2", "r")))
        if not finish(first):
            return Outcome(vin, force_r, first)
        tail = self.read_cycles(start, range(2, CYCLES + 1))
        columns = {name: head[name] + tail[name] for name in RAW_COLUMNS}
        return Outcome(vin, force_r, first, self.split(columns, 1)[0])

    def convert_many(self, steps):
        """Convert a fixed list of steps back to back."""
        starts = [self.begin(steps[0])]
        for after in steps[1:]:
            start = starts[-1] + CONVERSION
            # Move the input mid-conversion, far from the track phase
            self.schedule("vin", start - CONVERSION / 2, after.vin)
            # Move the pins once the last decision of the conversion before is registered
            self.schedule("test", start + PERIOD, after.test)
            self.schedule("force", start + PERIOD, after.force_r)
            starts.append(start)
        self.starts += starts
        columns = {name: [] for name in RAW_COLUMNS}
        for start in starts:
            part = self.read_cycles(start, range(1, CYCLES + 1))
            for name in RAW_COLUMNS:
                columns[name] += part[name]
        return self.split(columns, len(steps))

    def split(self, columns, expected):
        bits = {name: to_bits(f"{self.part} {name}", column) for name, column in columns.items()}
        try:
            return split_conversions(bits, expected)
        except ValueError as error:
            raise SystemExit(f"{self.part}: {error}")

    def conversions(self):
        """Simulated time in conversions, reset included."""
        return self.paused / CONVERSION

    def close(self, commands=()):
        """Write the waveforms and any extra results, stop ngspice and return its CPU seconds."""
        if self.running:
            self.send([f"wrdata samples.txt v(clk) v(outp) v(outn) "
                       + " ".join(f"v({name})" for name in RAW_COLUMNS), *commands])
        # Read this process's own CPU, because children's totals mix the sessions that run side by side
        cpu = self.cpu()
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        rest, _ = self.process.communicate(timeout=60)
        self.log.write(rest)
        self.log.close()
        return cpu

    def abort(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


def run_sessions(jobs, settled, title, limit):
    """Run work(session) for each part side by side and return results, conversions and CPU seconds.

    jobs maps a part's name to a function of its session; each session may simulate at most
    `limit` conversions, resets included."""
    env = environment()
    results, counts, cpus = {}, {}, {}
    lock = threading.Lock()
    halt = threading.Event()
    failures = []

    def one(part, work):
        session = Session(env, part, f"{title}, {part}", settled, limit, halt=halt)
        try:
            result = work(session)
            cpu = session.close()
        except BaseException as error:
            halt.set()
            session.abort()
            with lock:
                counts[part] = session.conversions()
                failures.append(error)
            print(f"{part}: failed after {session.conversions():.2f} conversions", flush=True)
            raise
        with lock:
            results[part], counts[part], cpus[part] = result, session.conversions(), cpu
        print(f"{part}: {session.conversions():.2f} conversions simulated, {cpu:.0f} CPU-s, "
              f"{session.first_stop_cpu:.0f} of them to the first stop", flush=True)

    with ThreadPoolExecutor(max_workers=parallel_jobs(len(jobs))) as pool:
        for part, work in jobs.items():
            pool.submit(one, part, work)
    # Raise the first failure, not a part that was stopped because of it
    if failures:
        print(f"conversions = {sum(counts.values()):.2f}", flush=True)
        raise failures[0]
    return results, counts, cpus


def residues(folder, starts):
    """The differential residue just before each strobe, in volts, from a session's waveforms."""
    data = np.loadtxt(Path(folder) / "samples.txt")
    if data.ndim != 2 or data.shape[1] != 2 * (3 + len(RAW_COLUMNS)):
        raise SystemExit(f"{folder}/samples.txt: unexpected shape {data.shape}")
    time, difference = data[:, 0], data[:, 3] - data[:, 5]
    instants = np.array([[start + cycle * PERIOD - 1e-9 for cycle in range(1, CYCLES + 1)] for start in starts])
    if instants.max() > time[-1]:
        raise SystemExit(f"{folder}/samples.txt ends before the last strobe")
    return np.interp(instants, time, difference)


def report(steps, conversions, gain=None):
    from pigmet.codes import corrected_value_lsb, raw_code

    for index, (step, conversion) in enumerate(zip(steps, conversions)):
        flags = "".join("1" if f1 else "2" if f2 else "." for f1, f2 in zip(conversion.f1, conversion.f2))
        selections = " ".join(f"{value:+d}" for value in conversion.selections())
        extra = f" corrected {corrected_value_lsb(conversion, gain):8.2f}" if gain else ""
        print(f"conversion {index:2d}: vin {step.vin * 1e3:+9.3f} mV R {step.force_r} raw code {raw_code(conversion):4d}"
              f"{extra} flags {flags} S {selections}", flush=True)
