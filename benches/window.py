"""Sub-ADC decision-time window with a per-die Vr trim."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pigmet.pipe import abort, error_lines, exchange, finish  # noqa: E402
from pigmet.window import fit_impedance, fit_window, sample_at_strobes, widest_width  # noqa: E402

PERIOD = 50e-9
SHIFT = 12.5e-9
EDGE = 0.5e-9
# Read the held flags 20 ns after the strobe rises, before the latches reopen.
READ_DELAY = 20e-9
VCM, VCMI, VREFP, VREFN = 0.80, 0.50, 1.10, 0.50
THRESHOLDS = (-0.15, 0.15)
IBIAS = 10e-6

# Input noise per decision, one Gaussian draw each strobe. The input quad shows 10 nV/rtHz at
# its integration bias (.noise at tt, 124 uA a side), integrated over 1/(2 Tint) = 5 GHz with
# Tint about 100 ps, so 0.7 mV rms differential.
NOISE = 0.7e-3

# trim conditions and target, as on the tester
TRIM_TEMP = 27.0
TRIM_VDD = 1.62
TARGET_VP = 3.5e-3
TRIM_START, TRIM_LOW, TRIM_SCAN = 30e-3, -30e-3, 6e-3
TRIM_STEPS = 5
TRIM_COARSE_REPEAT = 1
# A fine count takes 12 decisions a comparator. With 4, the same fast die trimmed to 3.25 and
# 4.59 mV in two runs, and the higher trim put ff_cold's wider window over 6 mV.
TRIM_FINE_REPEAT = 6

# Thresholds are located over about 4 sigma of the slices' offset spread, 10.4 mV at ss_cold,
# then bisected with these repeats, because the trim's flag count flattens when a trip point is
# off by more than the input noise.
LOCATE_SPAN, LOCATE_PITCH = 48e-3, 6e-3
BISECTION = (1, 3, 3, 3)
# Window passes: a survey around each trip point, then dense levels across each edge, repeated
# until the fit is precise enough or the passes run out. A window below 1 mV needs more than five
# passes (ss_hot mismatch sample 10 reached 0.732 +- 0.076 mV after five).
SURVEY_SPAN, SURVEY_PITCH = 9e-3, 1.5e-3
EDGE_SPAN, EDGE_PITCH, EDGE_REPEAT, EDGE_PASSES = 1e-3, 0.25e-3, 2, 8
DECISION_LIMIT = 800

# Decisions differ from the replica's by a few picoseconds near the window edges, so the charge
# tolerance is tightened about a hundredfold. The default let the ready edges wander by 10 to
# 60 ps from one decision to the next.
TRAN_OPTIONS = "option chgtol=1e-16"

# 20 MHz clock through 50 ohm and an inverter pair of kit-cell size
STROBE_DRIVER = f"""VCK ck 0 pulse(0 {{vdd}} {PERIOD - 0.5e-9:.4g} 0.5n 0.5n {PERIOD / 2 - 0.5e-9:.4g} {PERIOD:.4g})
RCK ck ck1 50
XCKN1 ck2 ck1 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XCKP1 ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKN2 strobe ck2 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XCKP2 strobe ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58"""

AC_POINTS = "dec 10 1e6 1e11"


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"run this through signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def amplifier_network(env):
    """Output impedance of the real amplifier and MDAC in the amplify phase, fitted by a network.

    The comparators decide while phase 2 still holds the residue, so phase 2 is held static
    with the DAC at zero: C1 from the reference to the summing node, C2 in feedback. The
    inductors only set the operating point (outputs at VCM, summing nodes at VCMI, latches in
    hold mode); above 1 MHz they are open. With 0.5 A into one output and out of the other,
    the output difference is one side's series arm, and each side of the source gets the arm.
    The common-mode impedance is not fitted: at tt it lies 7 % above the arm from 300 MHz to
    1 GHz and 21 to 34 % above it from 3 to 10 GHz."""
    folder = Path(env["SIGNOFF_DIR"]) / "amplifier"
    folder.mkdir(exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    shift = VCM - VCMI
    deck = f"""* Pigmet amplifier output impedance in the amplify phase
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

Vdd vdd 0 {vdd}
Vrefp vrefp 0 {VREFP}
Vrefn vrefn 0 {VREFN}
Vcm vcm 0 {VCM}
Vcmi vcmi 0 {VCMI}
Ibias vdd ibias {IBIAS}

* phase 2 held, modes off, DAC at zero
Vph1 ph1 0 0
Vph1e ph1e 0 0
Vph1b ph1b 0 {vdd}
Vph1eb ph1eb 0 {vdd}
Vph2 ph2 0 {vdd}
Vph2e ph2e 0 {vdd}
Vph2b ph2b 0 0
Vph2eb ph2eb 0 0
Vsample sample 0 0
Vxfer xfer 0 0
Vselp selp 0 0
Vselz selz 0 {vdd}
Vseln seln 0 0
Vsmpp smpp 0 {VCM}
Vsmpn smpn 0 {VCM}
Xmdac vdd 0 smpp smpn sump sumn outp outn vrefp vrefn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ sample xfer selp selz seln track pigmet_mdac
Xota vdd 0 sumn sump outp outn vcm ibias ph1 ph2 pigmet_ota

* operating point only
Efbp fbp 0 vol='v(outp) - {shift}'
Efbn fbn 0 vol='v(outn) - {shift}'
Lfbp fbp sump 1e6
Lfbn fbn sumn 1e6
Ecm cmx 0 vol='1.1 + 100 * ((v(outp) + v(outn)) / 2 - {VCM})'
Lcm cmx xota.cmctrl 1e6
Lsample xmdac.samplel vdd 1e6
Lxfer xmdac.xferl vdd 1e6

* differential test current
Itestp 0 outp dc 0 ac 0.5
Itestn 0 outn dc 0 ac 0.5 180

.control
set num_threads=1
op
print v(outp) v(outn) v(sump) v(sumn) v(track) v(xmdac.c1o) v(xmdac.c2o)
ac {AC_POINTS}
let impedance = v(outp) - v(outn)
wrdata impedance.txt real(impedance) imag(impedance)
.endc
.end
"""
    (folder / "impedance.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "impedance.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "impedance.log").write_text(output)
    if done.returncode != 0 or error_lines(output):
        raise SystemExit(f"amplifier: ngspice failed, see {folder}/impedance.log")

    # check the amplify configuration
    levels = {}
    for name in ("outp", "outn", "sump", "sumn", "track", "xmdac.c1o", "xmdac.c2o"):
        match = re.search(rf"^v\({re.escape(name)}\)\s*=\s*(\S+)", output, re.MULTILINE)
        if not match:
            raise SystemExit(f"amplifier: no operating point for {name}, see {folder}/impedance.log")
        levels[name] = float(match.group(1))
    if max(abs(levels["outp"] - VCM), abs(levels["outn"] - VCM)) > 0.02:
        raise SystemExit(f"amplifier: outputs at {levels['outp']:.3f} and {levels['outn']:.3f} V, not at VCM")
    if levels["track"] > vdd / 2 or levels["xmdac.c1o"] > vdd / 2 or levels["xmdac.c2o"] < vdd / 2:
        raise SystemExit("amplifier: the MDAC is not in the amplify phase")

    data = np.loadtxt(folder / "impedance.txt", ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 40:
        raise SystemExit(f"amplifier: {folder}/impedance.txt has shape {data.shape}")
    frequency, impedance = data[:, 0], data[:, 1] + 1j * data[:, 3]
    try:
        network = fit_impedance(frequency, impedance, branches=3)
    except ValueError as error:
        raise SystemExit(f"amplifier: {error}")
    r0, ca, inductor_resistance, inductance, *pairs = network
    text = ", ".join(f"{r:.1f} ohm + {c * 1e15:.0f} fF" for r, c in zip(pairs[0::2], pairs[1::2]))
    text = f"{inductor_resistance:.1f} ohm + {inductance * 1e9:.2f} nH, " + text
    print(f"amplifier: output impedance in the amplify phase {abs(impedance[0]):.0f} ohm at 1 MHz, "
          f"{abs(impedance[np.searchsorted(frequency, 1e9)]):.0f} ohm at 1 GHz; fitted "
          f"{r0:.0f} ohm || {ca * 1e15:.0f} fF || {text}", flush=True)
    return network


def source_lines(network, side, node):
    """One side of the residue source: the fitted arm between source and input."""
    r0, ca, inductor_resistance, inductance, *pairs = network
    lines = [f"R0{side} s{side} {node} {r0:.4g}", f"Ca{side} s{side} {node} {ca:.4g}",
             f"RL{side} s{side} l{side} {inductor_resistance:.4g}"]

    # Make the inductance a gyrator with 1 mS on a capacitor of L times 1 uS. With an inductor
    # element and the tightened charge tolerance, 15 of 20 mismatch samples at ss_hot stopped
    # with a timestep too small where the residue steps.
    lines += [f"GLA{side} 0 x{side} l{side} {node} 1m", f"CLX{side} x{side} 0 {inductance * 1e-6:.4g}",
              f"GLB{side} l{side} {node} x{side} 0 1m"]
    for index, (resistance, capacitance) in enumerate(zip(pairs[0::2], pairs[1::2]), 1):
        # a branch fitted as a bare capacitor keeps a milliohm so that its node is defined
        lines.append(f"R{index}{side} s{side} b{index}{side} {max(resistance, 1e-3):.4g}")
        lines.append(f"C{index}{side} b{index}{side} {node} {capacitance:.4g}")
    return "\n".join(lines)


class Bench:
    """One ngspice process for the whole run, so the mismatch sample stays the same
    through the trim and the measurement."""

    def __init__(self, env, network):
        self.env = env
        self.folder = Path(env["SIGNOFF_DIR"])
        self.decisions = 0
        self.batch = 0
        self.marker = 0
        self.vr = 0.0
        self.temp = None
        (self.folder / "window.sp").write_text(self.deck(network))
        self.log = open(self.folder / "window.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        bufsize=1)
        self.send(["source window.sp"])

    def deck(self, network):
        return f"""* Pigmet sub-ADC window
.include {self.env['SIGNOFF_HEADER']}
.include {self.env['SIGNOFF_NETLIST']}

* supplies and references, with the converter benches' source resistances
VDD vdd 0 {{vdd}}
VREFP refp 0 {VREFP}
RREFP refp vrefp 10
VREFN refn 0 {VREFN}
RREFN refn vrefn 10
VCM cm 0 {VCM}
RCM cm vcm 10
VRP rp 0 {VCM}
RRP rp vrp 50
VRN rn 0 {VCM}
RRN rn vrn 50

* strobe: 20 MHz clock through 50 ohm and an inverter pair of kit-cell size
{STROBE_DRIVER}

* residue: the level steps in the middle of phi2 with one noise draw a decision
VLEVEL level 0 PWL(0 0)
VNOISE noisy level trrandom(2 {PERIOD:.4g} {PERIOD - SHIFT:.4g} {NOISE:.4g} 0)
BSP sp 0 V = {VCM} + v(noisy) / 2
BSN sn 0 V = {VCM} - v(noisy) / 2

* amplifier output in the amplify phase, fitted at this corner
{source_lines(network, "p", "resp")}
{source_lines(network, "n", "resn")}

XDUT vdd 0 resp resn vrefp vrefn vcm vrp vrn strobe d1 d2 f1 f2 pigmet_subadc

* bridge inputs
CD1 d1 0 5f
CD2 d2 0 5f
CF1 f1 0 5f
CF2 f2 0 5f

.control
set num_threads=1
save strobe level f1 f2 d1 d2
.endc
.end
"""

    def send(self, commands):
        self.marker += 1
        return exchange(self.process, self.log, commands, f"@@window:{self.marker}", "window",
                        f"{self.folder}/window.log")

    def condition(self, vdd, temp):
        """Move supply and temperature; the mismatch sample is kept across the reset."""
        self.send([f"alterparam vdd={vdd}", "reset", f"option temp={temp}"])
        self.vdd, self.temp = vdd, temp
        print(f"window: {vdd:.2f} V, {temp:g} C", flush=True)

    def decide(self, levels, vr):
        """Simulate one decision at each level and return (d1, d2, f1, f2) for each."""
        levels = np.asarray(levels, dtype=float)
        if self.decisions + levels.size + 1 > DECISION_LIMIT:
            raise SystemExit(f"window: more than {DECISION_LIMIT} decisions asked for")
        # The first decision after the operating point only settles the bench.
        series = np.concatenate([[levels[0]], levels])
        count = series.size
        points = [(0.0, series[0])]
        for index in range(1, count):
            when = (index + 1) * PERIOD - SHIFT
            points += [(when, series[index - 1]), (when + EDGE, series[index])]
        stop = count * PERIOD + READ_DELAY + 2e-9
        self.batch += 1
        name = f"batch{self.batch:02d}.txt"
        pwl = " ".join(f"{t:.6e} {v:.7f}" for t, v in points)
        lines = self.send([
            f"alter @vlevel[pwl] = [ {pwl} ]",
            f"alter @vrp[dc] = {VCM + vr / 2:.7f}",
            f"alter @vrn[dc] = {VCM - vr / 2:.7f}",
            TRAN_OPTIONS,
            f"tran 5n {stop:.6e}",
            f"wrdata {name} v(strobe) v(level) v(d1) v(d2) v(f1) v(f2)",
            "destroy all",
        ])
        temps = {float(match.group(1)) for line in lines
                 if (match := re.search(r"TEMP\s*=\s*(\S+)", line))}
        if temps != {float(self.temp)}:
            raise SystemExit(f"window: ngspice reported {sorted(temps) or 'no'} temperature, not {self.temp} C")

        # sample each decision and check the count and the levels
        data = np.loadtxt(self.folder / name, ndmin=2)
        if data.ndim != 2 or data.shape[1] != 12:
            raise SystemExit(f"window: {name} has shape {data.shape}")
        time, strobe = data[:, 0], data[:, 1]
        columns = [data[:, column] for column in (3, 5, 7, 9, 11)]
        _, samples = sample_at_strobes(time, strobe, columns, self.vdd / 2, READ_DELAY)
        if samples.shape[0] != count:
            raise SystemExit(f"window: {name} holds {samples.shape[0]} decisions, {count} expected")
        if np.max(np.abs(samples[:, 0] - series)) > 1e-6:
            raise SystemExit(f"window: {name} levels differ from those asked for")
        self.decisions += count
        return (samples[1:, 1:] > self.vdd / 2).astype(int)

    def close(self):
        return finish(self.process, self.log)

    def abort(self):
        abort(self.process, self.log)


def locate(bench, vr):
    """Trip point of each comparator: a coarse staircase over its offset range, then bisection.

    The trim reads flags either side of these points, and an error there flattens its count,
    so the bisection ends with a majority of three decisions a step."""
    steps = np.arange(-LOCATE_SPAN, LOCATE_SPAN + LOCATE_PITCH / 2, LOCATE_PITCH)
    levels = np.concatenate([threshold + steps for threshold in THRESHOLDS])
    outcome = bench.decide(levels, vr)
    brackets = []
    for column, threshold in enumerate(THRESHOLDS):
        part = slice(column * steps.size, (column + 1) * steps.size)
        decision = outcome[part, column]
        # d rises with the input at both thresholds
        if decision[0] != 0 or decision[-1] != 1:
            raise SystemExit(f"window: comparator {column + 1} did not switch within "
                             f"{LOCATE_SPAN * 1e3:.0f} mV of {threshold * 1e3:+.0f} mV")
        first = int(np.flatnonzero(decision)[0])
        brackets.append([threshold + steps[first - 1], threshold + steps[first]])

    for repeat in BISECTION:
        middles = [0.5 * (low + high) for low, high in brackets]
        outcome = bench.decide(np.repeat(middles, repeat), vr)
        for column, middle in enumerate(middles):
            votes = outcome[column * repeat:(column + 1) * repeat, column]
            if 2 * votes.sum() > repeat:
                brackets[column][1] = middle
            else:
                brackets[column][0] = middle
    centres = [0.5 * (low + high) for low, high in brackets]
    for column, centre in enumerate(centres):
        print(f"window: comparator {column + 1} trips at {centre * 1e3:+.2f} mV", flush=True)
    return centres


def flag_fraction(bench, centres, vr, repeat):
    """Fraction of decisions flagged at TARGET_VP either side of the trip point, for the
    comparator whose window is the narrower. A count over both comparators let the narrower
    window close at ss_hot in a mismatch sample."""
    levels = []
    for centre in centres:
        levels += [centre - TARGET_VP, centre + TARGET_VP]
    outcome = bench.decide(np.repeat(levels, repeat), vr)
    flags = [outcome[: 2 * repeat, 2], outcome[2 * repeat:, 3]]
    counts = " and ".join(f"{column.sum()} of {column.size}" for column in flags)
    print(f"window: trim Vr {vr * 1e3:+7.3f} mV, {counts} flagged", flush=True)
    return float(min(column.mean() for column in flags))


def trim(bench, centres):
    """Search Vr by flag counts until the window edges sit at TARGET_VP, as the tester does.

    The replica's delay depends on the size of its input, so the window is V-shaped in Vr about
    the replica's own trip point. The scan comes down from a wide window in steps shorter than
    the span in which fewer than half the target decisions flag (about 9 mV), so it ends on the
    branch above that point."""
    high, high_fraction = None, None
    vr = TRIM_START
    while vr >= TRIM_LOW:
        fraction = flag_fraction(bench, centres, vr, TRIM_COARSE_REPEAT)
        if 0 < fraction < 1:
            fraction = flag_fraction(bench, centres, vr, TRIM_FINE_REPEAT)
        if fraction < 0.5:
            break
        high, high_fraction = vr, fraction
        vr -= TRIM_SCAN
    else:
        raise SystemExit(f"window: every scanned Vr down to {TRIM_LOW * 1e3:.0f} mV flags the target levels")
    if high is None:
        print(f"window: Vr = {TRIM_START * 1e3:.0f} mV does not open the window to the target, "
              f"so the die fails its trim", flush=True)
        return None
    low, low_fraction = vr, fraction

    # bisect while the bracket is wide, then interpolate on fuller counts
    for _ in range(TRIM_STEPS):
        if high - low < 0.3e-3:
            break
        if high - low > 2.5e-3:
            vr, repeat = 0.5 * (low + high), TRIM_COARSE_REPEAT
        else:
            if low_fraction < 0.5 and high_fraction > 0.5 and high_fraction - low_fraction < 1:
                vr = low + (0.5 - low_fraction) / (high_fraction - low_fraction) * (high - low)
                vr = min(max(vr, low + 0.2 * (high - low)), high - 0.2 * (high - low))
            else:
                vr = 0.5 * (low + high)
            repeat = TRIM_FINE_REPEAT
        fraction = flag_fraction(bench, centres, vr, repeat)
        if repeat == TRIM_COARSE_REPEAT and 0 < fraction < 1:
            fraction = flag_fraction(bench, centres, vr, TRIM_FINE_REPEAT)
        if fraction < 0.5:
            low, low_fraction = vr, fraction
        else:
            high, high_fraction = vr, fraction
    return low + (0.5 - low_fraction) / (high_fraction - low_fraction) * (high - low)


def decide_into(bench, records, batches, vr):
    """Decide every (comparator, levels) batch in one transient and add the levels and that
    comparator's flags to its record."""
    outcome = bench.decide(np.concatenate([levels for _, levels in batches]), vr)
    start = 0
    for column, levels in batches:
        part = slice(start, start + levels.size)
        records[column][0] = np.concatenate([records[column][0], levels])
        records[column][1] = np.concatenate([records[column][1], outcome[part, 2 + column]])
        start += levels.size


def measure(bench, centres, vr):
    """Flags around each trip point: a survey, then dense levels across each edge found.

    Returns the levels and flags of each comparator, and for each whether its window is closed,
    that is, no decision of the survey was flagged."""
    survey = np.arange(-SURVEY_SPAN, SURVEY_SPAN + SURVEY_PITCH / 2, SURVEY_PITCH)
    records = [[np.empty(0), np.empty(0, dtype=int)] for _ in centres]
    # levels are rounded to 0.1 uV, as the source takes them, so repeats compare equal
    decide_into(bench, records, [(column, np.round(centre + survey, 7)) for column, centre in enumerate(centres)], vr)

    # extend the survey once on a side where a window reaches its end
    extra = []
    for column, centre in enumerate(centres):
        level, flag = records[column]
        if flag[0]:
            extra.append((column, np.round(centre - SURVEY_SPAN - survey[survey > 0], 7)))
        if flag[-1]:
            extra.append((column, np.round(centre + SURVEY_SPAN + survey[survey > 0], 7)))
    if extra:
        decide_into(bench, records, extra, vr)

    # rough edges on the grid of the edge passes
    edges = []
    for column, centre in enumerate(centres):
        level, flag = records[column]
        order = np.argsort(level)
        level, flag = level[order], flag[order]
        inside = np.flatnonzero(flag)
        if inside.size == 0:
            print(f"window: comparator {column + 1} never flagged within {SURVEY_SPAN * 1e3:.1f} mV of its "
                  f"trip point at Vr = {vr * 1e3:.2f} mV", flush=True)
            edges.append(None)
            continue
        if inside[0] == 0 or inside[-1] == level.size - 1:
            raise SystemExit(f"window: comparator {column + 1} flags at the end of the extended survey")
        edges.append([level[inside[0]] - SURVEY_PITCH / 2, level[inside[-1]] + SURVEY_PITCH / 2])

    # dense passes across the edges of each window still short of precision
    across = np.arange(-EDGE_SPAN, EDGE_SPAN + EDGE_PITCH / 2, EDGE_PITCH)
    closed = [edge is None for edge in edges]
    windows = [False if shut else None for shut in closed]
    for _ in range(EDGE_PASSES):
        open_columns = [column for column in range(2) if windows[column] is None]
        if not open_columns:
            break
        # Every pass lies on one grid about the trip point, so the fit sees whole levels.
        dense = [(column, np.round(np.repeat(centres[column] + across + EDGE_PITCH
                                             * np.round((edge - centres[column]) / EDGE_PITCH), EDGE_REPEAT), 7))
                 for column in open_columns for edge in edges[column]]
        decide_into(bench, records, dense, vr)
        for column in open_columns:
            try:
                window = fit_window(*records[column], expected=THRESHOLDS[column])
            except ValueError as error:
                print(f"window: comparator {column + 1} after {records[column][0].size} decisions: {error}",
                      flush=True)
                continue
            windows[column] = window

        # move the edges of an imprecise window onto its rough fit
        for column in open_columns:
            if windows[column] is None:
                try:
                    rough = fit_window(*records[column], precision=np.inf)
                    edges[column] = (rough.low, rough.high)
                except ValueError:
                    pass
    return records, closed


def stored_network(path, corner):
    """The amplifier's fitted amplify-phase impedance at one corner, from the file that
    benches/amplifier_network.py writes."""
    try:
        table = json.loads(Path(path).read_text())["corners"]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"amplifier: cannot read the stored network in {path}: {error}")
    if corner not in table:
        raise SystemExit(f"amplifier: {path} holds no network for corner {corner}")
    network = [float(value) for value in table[corner]]
    if len(network) != 10 or not all(np.isfinite(network)) or min(network) < 0:
        raise SystemExit(f"amplifier: the stored network for {corner} is not a fit of the amplify-phase network")
    print(f"amplifier: fitted amplify-phase impedance for {corner} read from {path}", flush=True)
    return network


def main():
    env = environment()
    temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    started = os.times()

    # Fit the amplifier here, or read a stored fit where the block is judged alone
    arguments = sys.argv[1:]
    if arguments[:1] == ["--network"] and len(arguments) == 2:
        network = stored_network(arguments[1], os.environ.get("SIGNOFF_CORNER", ""))
    elif arguments:
        raise SystemExit(f"usage: window.py [--network FILE], not {' '.join(arguments)}")
    else:
        network = amplifier_network(env)
    ac_cpu = os.times().children_user - started.children_user
    written = os.environ.get("PIGMET_NETWORK_OUT")
    if written:
        Path(written).write_text(json.dumps([float(value) for value in network]))
        print(f"amplifier: network written to {written}; no window measured")
        return

    bench = Bench(env, network)
    try:
        # trim at 27 C and the low supply
        bench.condition(TRIM_VDD, TRIM_TEMP)
        centres = locate(bench, 0.0)
        vr = trim(bench, centres)
        if vr is None:
            vr = TRIM_START
        else:
            print(f"vr_trim_mv = {vr * 1e3:.3f}")

        # measure at the corner
        bench.condition(vdd, temp)
        records, closed = measure(bench, centres, vr)
        cpu = bench.close()
    except BaseException:
        bench.abort()
        print(f"decisions = {bench.decisions}")
        raise
    print(f"window: {bench.decisions} decisions, {cpu:.1f} CPU-s in the transient, {ac_cpu:.1f} CPU-s "
          f"in the amplifier run", flush=True)
    print(f"decisions = {bench.decisions}")

    np.savetxt(Path(env["SIGNOFF_DIR"]) / "window_flags.csv",
               np.column_stack([np.concatenate([r[0] for r in records]),
                                np.concatenate([np.full(r[0].size, i + 1) for i, r in enumerate(records)]),
                                np.concatenate([r[1] for r in records])]),
               delimiter=",", header="level_v,comparator,flag", fmt=["%.7f", "%d", "%d"], comments="")

    # A closed window is a Vp of zero, which fails its row; no width is given for the pair then,
    # so that a closed window can never pass the mismatch row's upper limit.
    windows = []
    for column, (level, flag) in enumerate(records):
        if closed[column]:
            print(f"window: comparator {column + 1} closed, no decision flagged in {level.size}", flush=True)
            print("vp_mv = 0.000")
            continue
        try:
            window = fit_window(level, flag, expected=THRESHOLDS[column])
        except ValueError as error:
            raise SystemExit(f"window: comparator {column + 1}: {error}")
        print(f"window: comparator {column + 1} centred at {window.centre * 1e3:+.2f} mV, Vp "
              f"{window.vp * 1e3:.3f} +- {window.vp_error * 1e3:.3f} mV, noise {window.sigma * 1e3:.2f} mV, "
              f"{window.samples} decisions on {window.levels} levels", flush=True)
        print(f"vp_mv = {window.vp * 1e3:.3f}")
        windows.append(window)
    if any(closed):
        print("window: no widest 2Vp, because a window is closed", flush=True)
        return
    width = widest_width(windows)
    print(f"window: widest 2Vp {width * 1e3:.3f} mV against 14 mV, and 8 mV for the stretch goal", flush=True)
    print(f"width_mv = {width * 1e3:.3f}")


if __name__ == "__main__":
    main()
