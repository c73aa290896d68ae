# Pigmet

Pigmet is a 10-bit, 1.67 MS/s cyclic ADC macro in SKY130 for an automotive sensor interface. One fully differential 1.5-bit MDAC, clocked at 20 MHz, is used twelve times per conversion. Its residue amplifier is a single-stage folded cascode of about 40 dB, so its gain is low and drifts with process, supply and temperature. The loop calibrates that gain in the background by comparator decision-time quantization: each of the two comparators at ±1/4 of full scale raises a flag when it decides more slowly than a replica delay block, which marks an input within a few millivolts of its threshold. A flagged decision is replaced by a pseudo-random choice R, which exposes the code gap β of the loop, and the residue gain G used to rebuild the code is adjusted until β is zero.

A test mode (TEST, FORCE_R) freezes the calibration, forces R and brings out the raw decisions, flags and R, so that a production tester can measure β without a reference converter.

## Block diagram

```
            VINP/VINN                         VREFP VREFN VCM VCMI IBIAS
                |                                         |
        +-------v--------+   SMP    +----------------+    |
        | pigmet_        |--------->| pigmet_mdac    |<---+
        | bootswitch x2  |  TRACK   | C1, C2, DAC,   |  SUM   +-------------+
        +----------------+<---------| switches       |<------>| pigmet_ota  |
                                    +-------^--------+  OUT   | folded      |
   CLK  +----------------+  phases          |   ^-------------| cascode,    |
  ----->| pigmet_        |------------------+   |             | SC CMFB     |
        | clockgen       |-----------+          |             +-------------+
        +----------------+  STROBE   |          | OUTP/OUTN (residue)
                                +----v----------v-----------+
                       VRP/VRN->| pigmet_subadc             |
                                | 2 StrongARMs at +/-1/4,   |
                                | ready detectors, replica, |
                                | arbiters, hold latches    |
                                +-------------+-------------+
                                              | D1 D2 F1 F2
        SAMPLE XFER SELP SELZ SELN    +-------v--------+
        <-----------------------------| pigmet_        |<-- TEST FORCE_R RST_N
                                      | sequencer (SV) |--> raw D, F, R, FIRST
                                      +----------------+
```

The strobe rises with the clock, and the clock generator's phases follow about 2 ns later (1.6 to 3.5 ns over the corners), so the comparators decide while the amplifier still holds the residue in phase 2. The analog leaves are hand-written SPICE subcircuits in `cells/`, and `cells/pigmet_core.spice` wires them. The logic is SystemVerilog in `rtl/`. In the whole-converter benches it runs inside ngspice through d_cosim with Verilator, and each of its outputs drives a transistor inverter inside the core.

## Results

These are the figures of the sign-off rows from the CI run of 2026-12-20 on commit 4301160 (`.ci/run` on a clean clone, `signoff run` of both configurations, verdicts SIGNOFF PASS for the sub-ADC and SIGNOFF OPEN for the macro, exit 0), at the corners of the locked limits. The sub-ADC is simulated from its extracted layout in every bench; the other blocks are simulated from their schematics, because they are not drawn yet. No figure comes from a model yet. Worst is the value nearest its limit over the five corners, and over 20 mismatch samples at ss_cold and ss_hot for the mismatch rows.

| Row | Limit | tt | Worst (corner) | Netlist | Status |
|---|---|---|---|---|---|
| window_vp (window.vp_mv) | 1.5 to 6 mV | 3.76 and 3.69 mV | 2.90 mV (ss_hot), highest 4.70 mV (ff_cold) | sub-ADC extracted | met |
| window_mismatch (window.width_mv) | ≤ 14 mV, every sample | | 13.15 mV (ss_cold, sample 10), narrowest 2.02 mV (ss_hot, sample 10) | sub-ADC extracted | met |
| window_mismatch_stretch | ≤ 8 mV, every sample | | 13.15 mV (ss_cold, sample 10), 18 of 40 samples above 8 mV | sub-ADC extracted | stretch, not met |
| residue_settling (settle.time_ns) | ≤ 25 ns | 14.49 ns | 20.89 ns (ss_hot) | schematic | met |
| ota_phase_margin (ota.pm_deg) | ≥ 60° | 69.5° | 66.1° (ss_cold) | schematic | met |
| cmfb_phase_margin (ota.cm_pm_deg) | ≥ 60° | 73.3° | 71.7° (ss_hot) | schematic | met |
| ota_gain (ota.gain_db) | 37 to 43 dB at tt | 40.02 dB | | schematic | met |
| cm_startup (startup.cm_error_mv) | ≤ 20 mV | 1.21 mV | 4.98 mV (ff_hot) | schematic | met |
| function_typical (sweep.misses) | 0 at tt | 0 | | sub-ADC extracted | met |
| function_corners (convert.dc_error_lsb) | ≤ 2 LSB | 0.014 LSB | 0.076 LSB (ss_cold) | sub-ADC extracted | met |
| code_step (convert.step_lsb) | 0 to 2 LSB | 1.106 LSB | 0.826 and 1.153 LSB (ss_cold, ff_cold) | sub-ADC extracted | met |
| switch_stress (settle.switch_margin_mv, the project's own row) | ≥ 0 mV | −4.85 mV | −5.77 mV (ss_cold) | schematic | pending, three attempts in doc/attempts |
| power (power.power_mw) | ≤ 1.3 mW at tt | transistors 1.041 mW, logic not yet reported | | sub-ADC extracted | pending |
| model_agreement, calibrated_sndr, logic_bench, logic_reset, flow_violations, flow_slack | | not built | | | pending |

The drawn sub-ADC passes DRC in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, and meets window_vp on its own at tt, ss_cold and ff_hot (`signoff/pigmet_subadc.toml`, SIGNOFF PASS). Its area is 18,803 µm² (same CI run) and its extracted wiring capacitance 1,280 fF (CI run of 0198b9c; the layout has not changed since). Both planted faults are caught in that run: the crossed quad unit fails LVS, and the cross-wired flags fail window_vp.

The converter's own first-cycle windows agree with the window bench's at tt: in the same run the sweep flagged 7 and 6 inputs 1 LSB apart (about 8.2 and 7.0 mV) around flips at −152.7 and +155.6 mV of input, against the bench's 2Vp of 7.52 and 7.38 mV centred at −149.3 and +152.4 mV of residue, 1.09 and 0.95 times. The strobe rises about 2 ns before the phases move, so the comparators decide on a residue that the amplifier still holds (doc/design-notes.md).

## Using it

The project needs these tools, all of which are on the machine that CI runs on:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs every bench at every corner of the locked limits, checks the drawn sub-ADC and judges each figure. Only a run that ends in SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim | Every simulation |
| Verilator | The sequencer inside ngspice (`make cosim`) |
| Magic and Netgen | Drawing the sub-ADC from the kit's device generators, its extraction and LVS |
| KLayout | The kit's DRC deck and the layout plot |
| Python 3 with numpy, scipy, pytest and matplotlib | The benches' measurement code, the tester procedure in `pigmet/` and the plots |

### Pin levels

The benches and the sign-off hold the pins at these levels (the start-up bench ramps the supply, bias and common modes up to them from zero in 1 µs), and no figure above was measured at other levels:

| Pin | Level |
|---|---|
| VDD | 1.62 to 1.98 V, 1.8 V typical |
| VREFP, VREFN | 1.10 V and 0.50 V (differential full scale ±0.6 V) |
| VCM | 0.80 V, the common mode of the input and of the residue |
| VCMI | 0.50 V, the common mode of the amplifier's summing nodes |
| IBIAS | 10 µA sourced into the pin, which feeds the amplifier's NMOS mirror; a sink leaves the amplifier unbiased |
| VRP, VRN | centred on VCM, VRP − VRN = Vr, which the tester trims over both signs (step 1 below) |
| CLK | 20 MHz, 50 % duty, 12 cycles a conversion |

You run the checks with the project's test command:

```
make test
```

It builds the d_cosim library and the sub-ADC layout, runs the pytest suite and the planted mistakes of `tests/mutations.py`, and then `signoff run` on both configurations: `signoff/pigmet_subadc.toml` judges the drawn sub-ADC alone (DRC, LVS, extraction and its window), and `signoff/pigmet.toml` judges the whole macro with the extracted sub-ADC. `make` alone converts a few DC inputs at typical in test mode and prints each conversion's raw code, flags, decisions and residues, in a few minutes.

| Target | What it does |
|---|---|
| `make` | Converts the inputs of DEMO_INPUTS at tt and prints them |
| `make layout` | Draws the sub-ADC (build/layout/pigmet_subadc.gds) |
| `make network` | Refits the amplifier's output impedance in the amplify phase at every corner into benches/amplifier_network.json, which the sub-ADC's own configuration reads |
| `make mutations` | Plants the listed mistakes in copies of the measurement code and says which the tests catch |
| `make sweep-wide` | Sweeps WIDE_STEPS LSB either side of each trip point at typical |

To run one bench at one corner while designing, use `signoff sim signoff/pigmet.toml BENCH --corner tt`. Its folder under `build/signoff/` keeps the deck and the log of each run.

## Test mode and the tester procedure

With TEST high, every flag takes FORCE_R as its R, and the raw decisions of each cycle appear on RAW_D1, RAW_D2, RAW_F1, RAW_F2 and RAW_R, with RAW_FIRST on cycle 1. Comparator 1 sits at −1/4 and comparator 2 at +1/4. A flagged decision of comparator 1 becomes S = 0 with R = 1 and S = −1 with R = 0, and comparator 2 becomes S = +1 or 0.

The procedure in `pigmet/tester.py` works as follows:

1. Vr is trimmed at 27 °C and 1.62 V so that the flag count either side of each trip point gives Vp near 3.5 mV (the window bench carries this step out on the sub-ADC). Vr must be adjustable in both signs, VRN above VRP for a negative Vr, over the −30 to +30 mV that the window bench's trim searches; the 40 mismatch samples at ss_cold and ss_hot of the CI run of 4301160 (extracted sub-ADC) trimmed to −8.78 to +21.64 mV.
2. Each first-cycle window is found from the raw outputs. A probe starts at the nominal input, steps outwards by 3, 6, 12 and 24 mV up to ±42 mV on the side that the comparator's own decision points to, and bisects to 0.5 mV. A probe that is not flagged is cut after cycle 1.
3. The flagged input is converted with FORCE_R at 1 and at 0. If either conversion is not flagged in cycle 1, the input moves 1 mV towards the trip point and is probed again, because near a window's edge the flag follows the conversion's history by a millivolt or more. A flagged probe is paired again; the search gives up after three failed pairs or six unflagged probes on the way in. The code with R = 1 less the code with R = 0 is the foreground β.
4. G is solved so that the mean β of the pairs at both thresholds is zero, with each code rebuilt as Σ S(k)·G^−k.
5. The code step at −1/4 and the DC codes are then judged on conversions that the solve did not use.

## Layout

![Sub-ADC layout](doc/plots/layout.png)

The sub-ADC is drawn by `layout/pigmet_subadc.tcl`, one Magic script that places the kit's device generators and paints every wire at coordinates written in it. Each comparator's input quad is a common-centroid row with dummies, and the four front ends (slice 1, the replica's two, slice 2) stand in one row with one strobe track. The plot comes from `doc/plots/layout.py`.

## Simulation time

A conversion of the whole converter took 14 to 17 CPU-s with the extracted sub-ADC and the other blocks from their schematics (runs build/lead/sweep4_tt, conv_ff_hot, conv_ss_cold, before the clock generator's phase delay). Each whole-converter bench counts the conversions it simulates, resets and probes cut after cycle 1 included, prints the count and stops before its limit.

| Bench | Corners | Parts side by side | Conversions a run | Limit a part |
|---|---|---|---|---|
| sweep | tt | 4 | 44.40 | 14 |
| convert | every corner | 2 | 10.45 (ff_hot) to 12.37 (ff_cold) | 9 |
| power | tt | 1 | 2.23 | 3 |

The conversion counts are those printed in the CI run of commit 4301160. The three benches simulated 102.7 conversions, and at most 149 at their limits, against the 180 allowed. The window bench took 63.6 to 79.9 CPU-s of transient at the five corners and 63.6 to 148.2 CPU-s over all its runs in that CI run, trim included; it runs at five corners, 40 mismatch samples, three corners of the sub-ADC's own configuration and the planted flag swap.

The whole CI run (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 1054 s of wall time and 7326 CPU-s, 122.1 CPU-minutes, on commit 4301160, which `.ci/run` prints at its end. On a 2-core machine it would take about 61 minutes if the work divided evenly between the cores, an estimate that was not measured. The next clean-clone run, on commit 347d903 (a README change only) on this session's machine, took 2770 s of wall time and 19174 CPU-s, 319.6 CPU-minutes, over the 180 allowed: its benches simulated the same conversions and gave the same figures, but the run took 2.6 times the CPU time, and the window bench at tt 2.1 times (299 decisions in 170.4 CPU-s against 79.9). The excess is on the pending list.

## Documents

The design review of the plan and of the first landing, with the cases that cover each finding, is in `doc/design_review.rst`. Design failures met while building, with their causes and fixes, are in `doc/design-notes.md`. Rows that stayed unmet after three recorded attempts are in `doc/attempts/`.
