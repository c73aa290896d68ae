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

**Low gain in the first cut.** The first cut gave 33 dB. The folding sources sat at the edge of triode and the cascodes were starved, so only about 70 % of the signal current reached the output. The fix was long-channel mirror units, folding sources fully under common-mode control, and cascode biases from a replica on a triode device.

**Mirror imbalance.** A 22 µA imbalance per side would have left about 36 mV of common-mode error. Mirror units are now 1 µm long, and the tail has 24 units.

**Gain limited by the cascodes.** The cascode output resistance, about 370 kΩ, sets the gain together with the load, which was raised to 330 kΩ for 40 dB. The gain falls 10 % at the edges of the 0.8 ± 0.3 V swing at 1.62 V, more than the 5 % that the architecture aims at.

**Noise above the budget (open).** The folding NMOS sources give about 75 % of the thermal noise, and the amplifier's noise factor is about 7 against the 1.5 of the thermal budget. This is an estimate from .noise. Degenerating the folding sources is the likely fix, at some cost in headroom.

**The common-mode loop has no DC path.** The switched-capacitor feedback leaves the outputs, summing nodes and feedback gate without a DC level, so the AC bench sets them through large inductors, which are open above 1 kHz. The amplifier is split into a core and a CMFB subcircuit so that the common-mode loop can be broken at the feedback gate.

## MDAC, clock generator and bootstrapped switch

**C1-to-output switch of the wrong polarity.** The gate logic already formed the OR of its two terms, so the driver inverted it and C1 stayed on the output while the input was tracked. It showed as SMP different from VIN. One more inverter fixed it.

**Net-name collision.** The N-side load node shared its name with a gate output, so OUTN was tied to a logic node and the output common mode fell to 0.1 V in transfer. The nets were renamed.

**SAMPLE and XFER glitches.** The logic moves SAMPLE and XFER about 0.3 ns after the clock edge, but PH1 and PH2 fall 0.6 to 1.2 ns after it. TRACK fell before PH1E, which broke bottom-plate sampling, and a TRACK glitch drove SMP to 1.26 V. The MDAC now latches SAMPLE while PH2 is high and XFER while PH1 is high.

**Bootstrapped switch bottom plate.** The boost capacitor's bottom plate dipped to −0.29 V at turn-on at ff_cold and put 2.27 V on a device. A wider pull-down cut the dip to −0.08 V. A 2.05 V transient remains on that device at ff_cold, about 4 % over 1.98 V.

**Residue settling at ss_hot (open).** The worst step found, a held value of 0 with S = +1, settles in 26.8 ns at ss_hot against 25 ns. The OTA's speed and the loop's load set most of it.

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
