# Design notes

Each entry is a failure met while building the first cut of the converter, with its cause and the fix. Figures are from schematic simulations at typical unless a corner is named.

## Sub-ADC

**Hysteresis from the latch load.** With the hold latch's gates on the comparator outputs, D2 stayed high 10 mV below the threshold, because their input capacitance depended on the last decision. An inverter now buffers each output, and a dummy NAND with swapped inputs balances the ready detector's load.

**Threshold error from tap kickback.** With 0.2 pF on the ladder taps, the kickback of the reference pairs moved the taps by 23 and 33 mV and the thresholds by about 10 mV. Each tap now has 1 pF, matched to the load on the residue nodes, so the kickback of the two pairs cancels. About 1 mV of offset is left.

**False flags at reset.** When STROBE fell, the arbiter passed its grant to whichever ready signal fell last, which set F at every strobe fall. The grants are now gated by STROBE, so the flag latch closes before the reset reaches it.

**Weak input pairs at the slow cold corner.** Regular NMOS inputs at 0.8 V common mode carry 1.8 µA at ss, −40 °C, against 18 µA for lvt devices. The input pairs are lvt.

**Replica delay does not track regeneration (open).** At Vr = 160 mV the replica hardly regenerates, so its delay follows integration and gate delay, not τ. From ff_hot to ss_cold the comparator's delay at 3 mV grows 1.9 times and the replica's 1.4 times. The ready NAND had to be scaled by 21, not about 4, to put Vp near 3 mV at typical, and the window is about 10 mV at ss_cold and closed at ff_hot. The replica's delay must become regeneration-dominated. This is the next work on the window rows.

## Residue amplifier

**PMOS threshold.** The kit's pfet_01v8 has |Vth| near 0.95 V in these models, which leaves no room for a tail source at 1.62 V. Every PMOS of the amplifier is pfet_01v8_lvt.

**Noise from the current sources.** The first cut's noise factor was 8.7 at tt, three quarters of it from the NMOS folding sources. In these models an NMOS current source makes about twice the thermal noise that its gm suggests, at any length, and the input pair's gm/Id stays near 14 whatever its width, so the noise factor is set by the current ratios and the voltage that each source spends on its own noise. Each folding source is a wide NMOS on a res_high_po degeneration of 0.22 V at tt (XRNF1, XRNF2), biased by a one-eighteenth copy under a cascode copy of matched density. Each top source is now one res_high_po unit with 0.3 V across it under the PMOS cascode (XRPS1, XRPS2). At the same headroom a resistor is quieter than a degenerated PMOS source, and the top sources' share fell from about 0.29 to 0.16. The replica (XRPB1 to XRPB5, XMPBK) runs 10 µA through five units in series, so each top source carries 50 µA. The input pair carries 140 µA a side at tt.

The ota bench reads the noise factor (total input noise density over the input pair's own thermal share) at 40 MHz, on the thermal floor. At 10 MHz the folding sources' flicker noise adds about 0.1, and above about 60 MHz the fold-node capacitance lets the cascodes' noise through. The bench also prints the MDAC's thermal noise referred to the input by a phase-by-phase count: the track phase's kT/C on C1 and C2, the transfer loop's integrated output noise, and for each later cycle the hold loop's output noise, kT/C1 and the amplify loop's output noise, divided by G² = 4 a cycle. These are the three lines of the architecture's thermal budget (track 0.6e-8, transfer 2.1e-8, later cycles 2.5e-8 V² at 125 °C for a noise factor of 1.5). At ff_hot the count gives 0.55e-8, 1.78e-8 and 2.48e-8 V². The count is conservative because it takes each loop's whole output noise, although only part of it stays on C2. The poly resistors make noise in .noise. All figures are estimates from .noise (schematic, runs `build/signoff/h3_ota_*`):

| Corner | Noise factor at 40 MHz | Input noise (nV/√Hz) | MDAC thermal noise (V²) |
|---|---|---|---|
| tt | 1.91 | 4.56 | 3.02e-8 |
| ss_cold | 1.94 | 3.38 | 1.93e-8 |
| ss_hot | 1.77 | 5.91 | 3.78e-8 |
| ff_cold | 2.04 | 3.59 | 2.52e-8 |
| ff_hot | 1.94 | 6.22 | 4.80e-8 |

The slew current a side is the top sources' 50 µA, against the 60 µA of the plan. With 60 µA a scratch run gave a noise factor of 2.01 at ff_hot and settling only 0.4 ns shorter at ss_hot, so the noise target was kept. At the crossed corners (ss at 1.98 V, ff at 1.62 V, and each process with the opposite resistor and capacitor corner, runs `build/signoff/x4_ota_*`) the noise factor is 1.74 to 1.96 at 125 °C and up to 2.18 at −40 °C.

**Slow creep after the amplify step.** With the first cut's bias lines, the residue came within about 1 mV of its final value inside the amplify phase and then crept, so the step took 25 to 31 ns at ss_cold, ff_cold and ff_hot. In the full step the input pair sends the whole tail current (235 µA then) into one fold node, more than its folding source sinks, so that node flew up by 0.2 to 0.7 V until the input device left saturation. Through the gate overlaps of the folding sources and cascodes this kicked VBNF by up to 50 mV and VBNC by up to 80 mV. The folding currents moved by about 20 % and the output common mode by up to 80 mV. The common-mode loop, with a 1 pF tail gate behind 60 fF sense capacitors, crossed unity at only 21 to 26 MHz and pulled it back with a time constant near 8 ns. Because the gain falls near the ends of the swing, the common-mode error reached the residue at about 0.04 mV per mV. VBNF and VBNC now carry 4 pF and 2 pF MOS capacitors (XMCNF, XMCNC), which turn the kicks into small, slow errors that the common-mode loop removes. The tail is a short device (L = 0.5 µm) under a cascode (XMPTC), and the sense capacitors are 100 fF, so the common-mode loop crosses unity at 55 to 92 MHz. A side's fold node still flies in a full step, and the cascoded tail then steers its excess current to the other side, so both outputs slew at the top sources' current and the common mode stays put.

**Folding node headroom.** The fold node must stay low enough that the NMOS cascode is saturated at a 0.5 V output, and high enough for the degeneration drop and the folding source's saturation voltage. A triode device and a copy of the degeneration under the cascode bias replica (XMNBT, XRNB) set it at 0.28 V (ff_cold) to 0.39 V (ss_hot). The degeneration drop itself follows the resistor corner and temperature, from 0.19 V at ff_cold to 0.25 V at ss_hot. The top resistors leave the PMOS cascode 0.17 V at a 1.1 V output at ss_hot.

**Gain over the swing (open).** At the ends of the 0.8 ± 0.3 V swing the cascodes near their saturation edge and their output resistance falls. A scratch deck of the amplifier core with an ideal common-mode loop (not a bench) gave, at a ±0.6 V differential output, a large-signal gain 0.976, 0.975, 0.888, 0.986 and 0.952 times the small-signal gain at tt, ss_cold, ss_hot, ff_cold and ff_hot. The incremental gain there is 0.90, 0.90, 0.58, 0.95 and 0.78 times. Both sides limit at ss_hot. Lowering the fold node or the top resistors' drop would cost noise. The ota bench does not yet measure the gain curve that the model needs.

**Common-mode loop with no DC path.** An operating point left the feedback gate floating, and at ss_hot it started at 0.08 V, which turned the tail fully on. The loop then took more than 1 µs to recover. Two back-to-back minimum PMOS (XMPLK1 and XMPLK2) now leak the gate to VBREF, and every operating point starts it at the tail bias. In the ota bench the inductors to VBREF hold it instead.

**Static common-mode offset.** The first cut held its output common mode 22.7 mV off at ff_cold, because the tail's diode reference had Vsd = Vsg, near 0.6 V, against up to 1.38 V on the tail, and channel-length modulation passed the difference one to one. The tail and its reference unit now both sit under cascodes (XMPTC, XMPTRC) whose gates hang 0.3 V below the reference gate on XRTB, so both bottom devices see the same Vsd of about 0.35 to 0.41 V. The folding and top sources have matched replicas, so only the ratio of the folding and top currents to the reference is left. startup.cm_error_mv is 0.40, 5.86, 1.99, 3.61 and 6.03 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot (schematic, runs `build/signoff/h3_startup_tt` and `build/signoff/h2_startup_*`).

The ota bench's other figures, schematic, runs `build/signoff/h3_ota_*`:

| Corner | Gain (dB) | Phase margin, amplify / transfer / hold (°) | Common-mode phase margin (°) | Common-mode unity gain (MHz) | Supply (mW) |
|---|---|---|---|---|---|
| tt | 39.91 | 79.4 / 70.9 / 78.6 | 73.9 | 72.7 | 0.784 |
| ss_cold | 41.73 | 77.8 / 68.1 / 75.8 | 75.3 | 74.7 | 0.653 |
| ss_hot | 39.39 | 79.4 / 71.0 / 78.4 | 72.5 | 54.8 | 0.695 |
| ff_cold | 40.40 | 78.8 / 69.9 / 77.9 | 75.5 | 91.7 | 0.888 |
| ff_hot | 37.46 | 80.3 / 72.6 / 79.7 | 75.9 | 62.6 | 0.967 |

## MDAC, clock generator and bootstrapped switch

**C1-to-output switch of the wrong polarity.** The gate logic already formed the OR of its two terms, so the driver inverted it and C1 stayed on the output while the input was tracked. It showed as SMP different from VIN. One more inverter fixed it.

**Net-name collision.** The N-side load node shared its name with a gate output, so OUTN was tied to a logic node and the output common mode fell to 0.1 V in transfer. The nets were renamed.

**SAMPLE and XFER glitches.** The logic moves SAMPLE and XFER about 0.3 ns after the clock edge, but PH1 and PH2 fall 0.6 to 1.2 ns after it. TRACK fell before PH1E, which broke bottom-plate sampling, and a TRACK glitch drove SMP to 1.26 V. The MDAC now latches SAMPLE while PH2 is high and XFER while PH1 is high.

**Hold recovery.** In a hold phase C1's bottom plate moves from its DAC level, up to 0.6 V away, onto the output. With the bottom plate joined to the output at once, the recovery took 32.8 ns at tt. The plate now rests at VCM for the first 2 ns of the hold (a delayed copy of PH1 through Xrph1d and Xcph1d gates the C1-to-output switch, and the zero-level switch closes meanwhile), which halves the charge that the OTA must return.

**Settle bench start.** The bench started with the clock high, before the MDAC had latched SAMPLE, so its first track came only at 100 ns, and an operating point left the outputs wherever the bias mismatch put them. The switched-capacitor common-mode feedback then needed several conversions to pull them back, and with one warm-up conversion the hold recovery at ff_hot read 28 ns instead of 14.4 ns. The bench now starts in phase 2, so the first track comes at 25 ns, and an initial condition puts the outputs at VCM. Two warm-up conversions then give settling times within 0.15 ns of five, and a run takes 28 to 37 CPU-s instead of 93 to 116.

**Residue settling.** The settle bench tracks a full-scale input in two warm-up conversions, then holds zero and amplifies it with S = +1. This is the largest amplify step (0.6 V at the output) and leaves the residue at −0.59 V with C1 at the +0.6 V DAC level, the largest hold recovery. Both phases are stretched to 50 ns for their final values, and the error where a normal phase ends (the strobe for the amplify phase, PH1E falling for the hold) is printed too. Schematic, runs `build/signoff/h2_settle_*`:

| Corner | Amplify (ns) | Hold recovery (ns) | Error at phase end, amplify / hold (mV) | time_ns |
|---|---|---|---|---|
| tt | 14.13 | 13.25 | 0.015 / −0.002 | 14.13 |
| ss_cold | 15.10 | 15.60 | 0.035 / 0.149 | 15.60 |
| ss_hot | 19.08 | 19.26 | 0.095 / 0.146 | 19.26 |
| ff_cold | 11.83 | 9.68 | 0.049 / 0.028 | 11.83 |
| ff_hot | 15.18 | 14.38 | 0.002 / −0.013 | 15.18 |

**Bootstrapped switch overstress (open).** The settle bench's device list still named trackb as the gate of Xcbot and Xgoff after they moved to cbg, and it left out Xcbgn and Xcbgp, so cbg was never checked. A scratch deck of the switch showed cbg 0.14 to 0.2 V past the rails, because Xcbot's and Xgoff's gate overlaps kicked the weakly held node. The first track also started from an operating point with the sampling nodes near VDD, which put 2.19 V on Xsw at ff_cold. The bench now checks all sixteen devices of both switches after the first track. In the switch, 100 fF on cbg and 50 fF on trackb and tracki hold those nodes, Xcbot is 10 µm wide and Xctop 8 µm, Xgoff and Xpass are weaker so that gmid and the sampled node follow the gate, and Xgprot is lvt so that gmid sits higher at ss_cold. In the MDAC a weaker TRACK driver with 60 fF slows the TRACK edges. The largest gate-source, gate-drain or drain-source voltage of any switch device is now 9 to 12 mV over the supply (switch_margin_mv −11.8, −12.4, −11.0, −11.4 and −9.0 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, schematic, runs `build/signoff/h2_settle_*`). The last excess comes from several edges at once: pgate dips below ground and the top plate rises above VDD while the pass device turns on, and tracki and cbg overshoot at the TRACK edges. At the crossed corners (runs `build/signoff/x4_settle_*`) it is −7.9 to −18.4 mV. Junctions to the substrate and wells are not in this figure.

## Whole converter

The whole-converter benches (sweep, convert and power) run the transistor-level core with the sequencer in d_cosim. Each run first simulates the amplifier alone for 2 µs and then starts every converter transient from the settled common-mode loop. Figures below are schematic, from `signoff sim` runs whose folders under `build/signoff/` are named.

**Output common mode after power-up.** The amplifier's switched-capacitor common-mode loop takes about 2.6 µs to settle inside the converter from a plain operating point, so the first cut held every transient in reset for 3 µs, worth five conversions. The benches now take the settled control node (CMCTRL) and the settled output common mode from the amplifier-alone transient, which costs about 4 CPU-s, and give them to the converter as initial conditions with a reset of two periods. Giving CMCTRL alone was not enough. At the operating point the amplifier is open loop in transfer, so its outputs sat at 1.465 V and charged the sense capacitors far from their settled voltage, and the first conversion of −100 mV decided S = −1 in cycle 1 where the second decided 0 (probe1, tt). With the output common mode given as well, the common mode was 806.3 mV at the first strobe against 804.8 mV settled, and the first conversion after reset matched the second in every decision and flag, with residues within 0.4 mV up to cycle 8 (probe2, tt, `PIGMET_INPUTS=-0.1,-0.1`).

**Residue out of range during reset.** With SAMPLE high and XFER low in reset, every phi2 amplified with C1 at VCM, so the residue doubled until the amplifier saturated. Reset now holds XFER high too, so the loop alternates between track and transfer.

**Fixed window search.** The first cut's convert bench tried ±2 mV about each nominal threshold, so it found no window where the window had moved (ss_cold flagged nothing from −153.5 to −149.5 mV). The tester procedure in `pigmet/tester.py` now looks for each window from the raw first-cycle outputs, as a production tester would. It starts at the nominal threshold, reads the comparator's own cycle-1 decision to know on which side the input lies, steps outwards by 3, 6, 12 and 24 mV up to ±42 mV (4σ of the first cut's offset spread at ss_cold), bisects down to 0.5 mV, and stops at the first input flagged in cycle 1. That input is converted again with the other FORCE_R, and moves inwards by 0.5 mV if the second conversion leaves the window. The results of the convert bench at each corner are below. At ss_hot comparator 2 was flagged with R = 1 but not with R = 0 at its nominal input, so the pair moved 0.5 mV inwards. At ss_cold both thresholds lie about 12 mV outside their nominal inputs. At ff_hot the thresholds lie about 9 mV inside them, and both comparators flip within 0.375 mV with no flag, so the bench fails there until the window opens.

| Corner | Run | Window pairs at | G | step_lsb | dc_error_lsb | Conversions |
|---|---|---|---|---|---|---|
| tt | conv_tt | −151.5, +151.5 mV | 1.9578 | 1.219 | 0.080 | 12.45 |
| ss_cold | conv_sscold | −163.5, +163.5 mV | 1.9673 | 0.842 | 0.179 | 13.95 |
| ss_hot | conv_sshot | −154.5, +152.0 mV | 1.9581 | 0.964 | 0.093 | 14.12 |
| ff_cold | conv_ffcold | −151.5, +151.5 mV | 1.9559 | 1.098 | 0.094 | 12.45 |
| ff_hot | conv_ffhot | none (no flag between −142.89 and −142.52 mV) | | | | 4.12 |

**Adaptive conversions in one transient.** A search needs the first-cycle outcome of one conversion before it chooses the next input. The benches run ngspice in pipe mode, stop after each cycle's raw outputs, alter the piecewise-linear input, TEST and FORCE_R sources and resume. A probe that is not flagged is cut after cycle 1 by a reset pulse, so it costs two periods, and a flagged probe runs on to its end and becomes half of the pair. Separate transients in rounds would each pay the start-up and operating point and a two-period reset, about 18 CPU-s at ss_hot (27 CPU-s to a session's first stop, less 3.55 periods of transient at 6 CPU-s a period), against 12 CPU-s for a cut probe in a session, and a flagged probe would need another round to finish, so the stop-resume session was kept. The 24 stops of a conversion cost little: 189 CPU-s for 2.23 conversions in a session against 172 CPU-s for the same deck in one batch transient (probe1 and a copy of its deck, at different loads on this machine).

**Window in the converter wider than on the window bench.** With the replica's ready NAND scaled by 21, the window bench read Vp = 3.8 mV at tt, but in the converter both comparators flagged over 12 mV or more, a half-width of about 6 mV, and comparator 1's window ran past the sweep's lower end. A probe of the ready edges showed that a shift of 10 ps between the comparator's and the replica's ready edges is enough, because τ is about 24 ps. Window-bench runs with other residue sources showed the cause: with 10 kΩ and 0.3 pF a side the thresholds moved to ±174 mV and Vp to 5.2 mV, so the comparators' kickback into the residue node sets both. The amplifier's output is a weaker source than the bench's 1 kΩ and 1 pF. The replica's ready NAND is now scaled by 23, which puts the window bench at 2.3 to 2.7 mV at tt (21 gave 3.8 mV, 25 gave 1.2 mV, 28 closed the window), and the sweep now reaches ±9 LSB around each threshold. The bench's residue source must be made to model the amplifier's output, and the kickback must be matched or reduced, with the replica rework.

**Flip point inside the window.** The comparators' own decisions inside a window are replaced by R, and in the converter they fell almost all one way, so their flip sat at one edge of the window and flags 6.5 mV from it counted as misses. The sweep now places the flip between the unflagged decisions, which are the ones the converter uses, and counts a flag as a miss when it lies more than 6 mV from that point.

**Stray first-cycle flag (open).** At tt the DC input of −220 mV was flagged by comparator 1 in cycle 1 with its residue at −217.8 mV, 68 mV from the threshold, in the conversion that followed −450 mV back to back (conv_tt, part lower). R was 0 there, so the code was not changed, but a flagged decision with R = 1 would have been. The same input at ss_hot was not flagged in cycle 1 (conv_sshot). The sub-ADC's flag path must explain this.

**Simulation time.** A conversion took about 90 s at first. KLU and a 1 ns output step, which no longer caps the internal step, brought it to about 35 s on an idle core. With other work on the machine a conversion took about 40 to 85 CPU-s in the runs below (demo, conv_tt, conv_sshot, sweep_tt), so the benches are limited by conversions, not by time. Each bench prints the conversions it simulated (simulated time over 600 ns, resets included), and each part of a bench stops with an error before it passes its limit.

| Bench | Corners | Parts side by side | Conversions a run | Limit | CPU-s at tt |
|---|---|---|---|---|---|
| sweep | tt | 4 | 38.90 (sweep_tt) | 44 | 3302 |
| convert | every corner | 2 | 12.45 at tt (conv_tt), 14.12 at ss_hot (conv_sshot) | 18 | 1012 |
| power | tt | 1 | 2.23 (power_tt) | 3 | 180 |

With at most 18 conversions a corner the three benches stay within 137 conversions a CI run. The CPU figures are the user time of `signoff sim` for the whole bench on this machine with three other workers, the sweep with two parts at a time (`PIGMET_JOBS=2`).
