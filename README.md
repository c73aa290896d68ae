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

The analog leaves are hand-written SPICE subcircuits in `cells/`, and `cells/pigmet_core.spice` wires them. The logic is SystemVerilog in `rtl/`. In the whole-converter benches it runs inside ngspice through d_cosim with Verilator, and each of its outputs drives a transistor inverter inside the core.

## Results

These are the figures of the sign-off rows from the CI run of 2026-12-20 (`signoff run signoff/pigmet.toml`, verdict SIGNOFF OPEN), on the schematic at each corner of the locked limits. No layout is drawn yet, so no figure is extracted, and no figure comes from a model yet.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| window_vp (window.vp_mv) | 1.5 to 6 mV | 2.32 and 2.73 mV | ss_cold 7.77 mV, ff_hot no flag | pending |
| window_mismatch (window.width_mv, 20 samples) | ≤ 14 mV at ss_cold, ss_hot | | ss_cold 12.5 to 19.9 mV, ss_hot 3.0 to 8.0 mV, 8 of 40 samples ran off the staircase | pending |
| ota_gain (ota.gain_db) | 37 to 43 dB at tt | 40.45 dB | | met |
| ota_phase_margin (ota.pm_deg, lowest of amplify, transfer, hold) | ≥ 60° | 82.0° | ff_cold 80.7° | met |
| cmfb_phase_margin (ota.cm_pm_deg) | ≥ 60° | 83.5° | ss_cold 76.7° | met |
| residue_settling (settle.time_ns) | ≤ 25 ns | 20.6 ns | ss_hot 26.8 ns | pending |
| cm_startup (startup.cm_error_mv) | ≤ 20 mV | 10.2 mV | ff_hot 22.8 mV | pending |
| function_typical (sweep.misses) | 0 at tt | 0 | | met |
| function_corners (convert.dc_error_lsb) | ≤ 2 LSB | 0.06 LSB | no window pair at ss_cold and ff_hot, no step pair at ss_hot and ff_cold | pending |
| code_step (convert.step_lsb) | 0 to 2 LSB | 1.13 LSB | as function_corners | pending |
| power (power.power_mw) | ≤ 1.3 mW at tt | transistors 0.629 mW, logic not yet reported | | pending |
| model_agreement, calibrated_sndr, logic_bench, logic_reset, flow_violations, flow_slack | | not built | | pending |

The window rows come from the window bench, whose 1 kΩ and 1 pF residue source reads the window narrower than the converter shows. In the sweep at tt, each comparator flagged 7 inputs 1 LSB apart, so the window in the converter is about 8 mV wide. The convert bench at tt solved G = 1.957 from four window pairs. Its fixed search, ±2 mV around the nominal threshold, finds no window where the window has moved or closed at the corners. The table in `build/signoff/pigmet/spec/table.md` of a run gives every row with its worst corner.

The rows that are not met, and the parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Using it

The project needs these tools, all of which are on the machine that CI runs on:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs every bench at every corner of the locked limits and judges each figure. Only a run that ends in SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim | Every simulation |
| Verilator | The sequencer inside ngspice (`make cosim`) |
| Python 3 with numpy, scipy and pytest | Benches' measurement code and the tester procedure in `pigmet/` |

You run the checks with the project's test command:

```
make test
```

It builds the d_cosim library, runs the pytest suite and then `signoff run signoff/pigmet.toml`. `make` alone converts the test-mode inputs of the convert bench at typical and prints each conversion's input, raw code, flags and decisions.

To run one bench at one corner while designing, use `signoff sim signoff/pigmet.toml BENCH --corner tt`. Its folder under `build/signoff/` keeps the deck and the log of each run.

## Test mode and the tester procedure

With TEST high, every flag takes FORCE_R as its R, and the raw decisions of each cycle appear on RAW_D1, RAW_D2, RAW_F1, RAW_F2 and RAW_R, with RAW_FIRST on cycle 1. Comparator 1 sits at −1/4 and comparator 2 at +1/4. A flagged decision of comparator 1 becomes S = 0 with R = 1 and S = −1 with R = 0, and comparator 2 becomes S = +1 or 0.

The procedure in `pigmet/tester.py` works as follows:

1. Inputs in each first-cycle window are found from the raw flags.
2. Each of them is converted with FORCE_R at 1 and at 0. The code with R = 1 less the code with R = 0 is the foreground β.
3. G is solved so that the mean β of the pairs at both thresholds is zero, with each code rebuilt as Σ S(k)·G^−k.
4. The code step at −1/4 and the DC codes are then judged on conversions that the solve did not use.

## Simulation time

One conversion of the whole converter takes about 35 s of CPU time at typical on an idle core. This was measured with a run of three conversions, which took 194 s for 3.46 µs of simulated time. When every core is busy, a conversion takes about 55 s. The sweep runs 38 conversions in two transients side by side, each with a 3 µs reset. The whole CI run (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 2775 s, 46 minutes, of which the spec check took 2641 s. The sweep sets the length of the run.

## Documents

The design review of the plan and the cases that cover each finding are in `doc/design_review.rst`. Design failures met while building, with their causes and fixes, are in `doc/design-notes.md`.
