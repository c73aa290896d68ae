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

These are the figures of the sign-off rows at the typical corner (tt, 1.8 V, 27 °C), each from one run of `signoff sim signoff/pigmet.toml BENCH --corner tt` on the schematic. No layout is drawn yet, so no figure is extracted, and no figure comes from a model yet.

RESULTS_TABLE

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

CPU_TIMES

## Documents

The design review of the plan and the cases that cover each finding are in `doc/design_review.rst`. Design failures met while building, with their causes and fixes, are in `doc/design-notes.md`.
