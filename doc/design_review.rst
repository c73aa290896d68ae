Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They had the
requirement and the plan only, worked concrete cases through it by reading and calculation, and
reported each fault with its failing case. Every finding below changed the plan. No limit of the
specification was eased. A second review of the plan followed, with the cases S1 to S3.

The last column names the row of the locked limits, or the test, that covers each case. A row that
is not met yet is on the pending list with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Settling was budgeted at 27 °C only. At 125 °C the fixed bias loses about 22 % of gm and the
       MIM capacitors gain 11 % at cap high, so 0.1 % takes 26 to 29 ns against 25 ns.
     - high
     - Settling budgeted at ss_hot with cap high: gm ≥ 0.67 mS there and ≥ 0.9 mS at typical.
     - residue_settling at every corner
   * - R2
     - Only input sampling noise was counted. Transfer, hold and amplify noise reach 0.8 to
       1.4e-7 V² against 6e-8 allowed (SNDR 56.7 to 57.7 dB), and a model with comparator noise
       alone would pass while the circuit fails.
     - high
     - C1 = C2 = 1 pF per side, a 0.5 pF load in transfer, a phase-by-phase noise budget, and MDAC
       noise from .noise in the model.
     - calibrated_sndr (model with MDAC noise, pending until the model is built)
   * - R3
     - The plan used the pipeline formula G = 2(1 − 1/(Aβ)). Charge balance of this loop gives
       G = (2 + (1+δ)/A)/(1 + (2+δ)/A), 1.956 against 1.937 at A = 70, δ = 0.2, enough to miss the
       agreement row for up to 38 % of inputs.
     - high
     - The loop's own formulas for G, g and t. Benches measure them at each corner for the model.
     - model_agreement (pending until the model is built)
   * - R4
     - A clocked flip-flop's setup time, 54 to 346 ps over corners for the kit's dfxtp_1, is not
       copied by the replica. Vp grows as exp(setup/τ), a spread of 8 to 70 times against the 4
       times that 1.5 to 6 mV allows.
     - high
     - A symmetric arbiter between the comparator's and the replica's ready edges, N/M near 4.
     - window_vp at every corner
   * - R5
     - With Vr = 30 mV the replica's offset moves Vp by a third of itself, so 2Vp ≤ 14 mV holds in
       0.1 % of 20-sample runs. An offset near −Vr closes the window silently.
     - high
     - Vr about 160 mV, replica offset σ ≤ 5 mV, Vp ≤ 3.5 mV at the slow corners. A comparator
       that never flags gives no value, so its run fails. (Superseded by D2 and D3: Vr is now a
       few millivolts, trimmed per die, and a closed window reads as Vp = 0 with no width, which
       fails both window rows.)
     - window_mismatch, window_vp (minimum 1.5 mV)
   * - R6
     - Random R inside a window raises the raw code by the gap (3 to 5 LSB), so a 13-point sweep in
       1 LSB steps shows reversals in 99 % of runs.
     - high
     - The sweep runs in test mode with FORCE_R = 0.
     - function_typical
   * - R7
     - VCM = 0.8 V at the OTA input leaves the NMOS tail 0.05 to 0.1 V at ss_cold, 1.62 V, and
       plain 1.8 V switches at 0.8 V are near cut-off.
     - medium
     - Top plates at VCMI = 0.5 V with a PMOS input pair and NMOS top-plate switches, lvt devices
       for mid-rail switches.
     - residue_settling and cm_startup at ss_cold
   * - R8
     - A Q2.16 G register loses the LMS update. µ = 2^−12 with a gap of 0.23·δG is 0.004 LSB a
       step, and the floor's bias parks G 0.12 low, about 10 LSB of INL.
     - medium
     - G accumulated in Q2.28 with rounding; G_IN and G_OUT are its top 18 bits.
     - logic_bench, calibrated_sndr (pending until the calibration engine is built)
   * - R9
     - Raw codes jump 5 to 10 LSB at decision boundaries and random R makes two runs differ by the
       gap, so 8 arbitrary DC inputs miss ±2 LSB at some corner about half the time.
     - medium
     - Agreement runs in test mode with the same FORCE_R on both sides, model noise off, at inputs
       whose first three residues clear the thresholds by 15 mV, with the clearance printed.
     - model_agreement (pending until the model is built)
   * - R10
     - The tester needs about 16 conversions, not 14, and a step taken from the conversions that
       solved G is the fit residual, so the step row could not fail, not even with a wrong sign of β.
     - medium
     - The convert bench takes the step and the DC codes only from conversions that the G solve did
       not use.
     - code_step, function_corners; a planted fault with a wrong sign of β is pending
   * - R11
     - Logic power was 0.25 mW, but about 250 flip-flops take 0.2 mW at their clock pins alone,
       and with the tree and a multiplier the total reaches 1.2 to 1.35 mW.
     - medium
     - Clock-gate the registers that change once a conversion, and take logic power from the flow
       with the logic bench's activity.
     - power (see S2)
   * - R12
     - The CPU budget summed to about 225 CPU-minutes before planted faults, so a 2× miss on the
       unmeasured conversion time would exceed an hour on 8 cores.
     - medium
     - Conversion time measured on the first landing, faults aimed at short benches.
     - CI wall time, recorded in the README
   * - S1
     - A steady input near zero flags in late cycles only, for example cycle 8, where five
       decisions remain. Their gap is 1/G − 2/G², zero only at G = 2, so the background loop pulls
       G from 1.970 to 2.0 within about a second and the step at ±1/4 is then 4 LSB off.
     - high
     - The calibration engine takes gaps only from flagged cycles 1 to 4, which leave at least nine
       decisions. Its logic bench holds a long near-zero DC input with noise and checks that G
       stays put.
     - logic_bench (pending until the calibration engine is built)
   * - S2
     - The power row integrated the analog supplies only. The logic runs in d_cosim and draws no
       current there, so an analog part grown to 1.20 mW would pass while the converter takes
       1.45 mW, and a logic grown to 0.5 mW would change no figure.
     - medium
     - The power bench adds the logic power from the flow's report, at typical with the logic
       bench's activity, prints both parts, and fails where the report is missing.
     - power (pending until the flow report exists)
   * - S3
     - Phase margin was checked in amplify only. In transfer the feedback factor is 0.95 and the
       crossover 1.8 times higher, so an OTA that just meets 60° in amplify has about 44° there.
     - medium
     - pm_deg is the lowest margin over amplify, transfer and hold, and the OTA is sized for all
       three.
     - ota_phase_margin

Review of the first landing
---------------------------

The first landing of the transistor-level converter was reviewed against the specification with
its measured cases (CI's signoff run and block runs at the corners). The findings D1 to D18 and
their fixes are below. Each fix was made in this project. The last column names the row, test or
run that covers it, and a row that is still missed keeps its pending line with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The NAND ready detector fires when both comparator outputs dip together, so at ff_hot every
       decision below 1 mV took the same 296 ps and no window could open.
     - high
     - An XNOR ready detector in every slice and in the replica, whose skewed first stage trips
       below the outputs' common-mode dip.
     - window_vp at every corner; decision time against input at tt, ss_cold and ff_hot in the
       design notes (Decision time)
   * - D2
     - A replica slowed by gate load does not track the comparators over corners (Vp 2.3 mV at tt,
       7.8 mV at ss_cold, closed at ff_hot).
     - high
     - The replica is an exact copy of a slice front end, two unit copies joined node for node,
       on the slices' strobe net and behind the same kind of input network.
     - window_vp at every corner
   * - D3
     - With the replica tracking, its offset enters Vp one to one, and a replica twice a slice's
       width has σ(Vp) near 9 mV.
     - high
     - Vr is trimmed per die at 27 °C and 1.62 V from test-mode flag counts, inside the window
       bench's own run of each mismatch sample.
     - window_mismatch and its stretch row, 20 samples at ss_cold and ss_hot
   * - D4
     - The window fit returned its starting guess when it failed, and 3 decisions a level gave a
       Vp anywhere from 2.2 to 3.7 mV for a true 3 mV.
     - high
     - A fit that does not converge, has no finite covariance or an uncertainty above a tenth of
       Vp fails, and the bench gives each level enough decisions for that at 1.5 mV.
     - tests/test_window.py (too few decisions fail, enough pass at 1.5 mV); window rows
   * - D5
     - A flag file cut to 80 % still gave a Vp, and a partial last conversion or a repeated
       RAW_FIRST were accepted.
     - medium
     - Expected counts are checked, and short or garbled input fails.
     - tests/test_codes.py (partial conversion, repeated first, garbled levels),
       tests/test_coresim.py (short residue file), tests/test_window.py (garbled input); the
       window bench checks each batch's decision count and levels
   * - D6
     - Swapped f1 and f2, a wrong pick of the worst point and a solve that claims both thresholds
       survived the tests, and a wrong sign of β changed only one unit test.
     - medium
     - Tests with flags at known cycles, unequal values in both orders, and β against a known
       answer.
     - tests/test_codes.py, tests/test_tester.py, tests/test_sweep.py, tests/test_window.py;
       tests/mutations.py (run by make test) plants a wrong sign of β, f1 and f2 swapped at each
       place where they are read, a truncated raw stream and a halved window in copies
   * - D7
     - The hold recovery, C1's bottom plate moving from the DAC level onto the output, was not
       benched and took 30.5 ns at ss_hot.
     - high
     - The settle bench times the amplify step and the hold recovery in one transient and prints
       the larger, with the error at each phase's end. The OTA's top sources and tail were
       reworked for speed.
     - residue_settling at every corner
   * - D8
     - The bootstrapped switch put 2.21 V across its buffer devices at ff_cold.
     - medium
     - Slower TRACK edge, narrow pgate devices, a stronger bottom-plate hold and heavier internal
       nodes. The settle bench prints the largest device voltage after the first track.
     - settle.switch_stress_v and settle.switch_margin_mv at every corner (pending while the
       margin is below zero)
   * - D9
     - cm_startup at ff_hot was a static offset of the common-mode loop (22.8 mV).
     - medium
     - The common-mode reference's drain voltage matches the folding sources', and the tail is
       cascoded with a matched reference.
     - cm_startup at every corner
   * - D10
     - The OTA's noise factor was 7 to 9, mostly from the folding sources.
     - high
     - Degenerated, shorter folding sources of lower gm with resistor top sources. The ota bench
       prints the noise factor at 40 MHz and the MDAC's noise from .noise at tt and 125 °C.
     - ota.noise_factor, ota.mdac_noise_v2 in the ota bench's log; calibrated_sndr once the
       model exists
   * - D11
     - CI would take about 300 CPU-minutes and would not land on a 2-core machine.
     - high
     - Settled initial conditions with a two-period reset, adaptive sessions cut after cycle 1,
       fewer sweep and DC points, the sweep split in four parts, and the CPU total printed by
       .ci/run.
     - .ci/run's printed CPU total, recorded in the README
   * - D12
     - The tester searched ±2 mV about the nominal thresholds, and the window bench's 1 kΩ and 1 pF
       source read the window narrower than the converter.
     - high
     - The tester searches each first-cycle window from the raw flags over ±42 mV, coarse to
       fine, and the sweep centres on each trip point found the same way. The window bench drives
       each residue input through one side's arm of the amplifier and MDAC in phase 2, fitted at
       each corner, and the phases now lag the strobe (T1 to T6 below).
     - function_corners and code_step at every corner; tests/test_tester.py (moved windows,
       trip points). At tt the sweep's windows are 1.16 to 1.20 times the bench's (sweep and
       window at tt in CI)
   * - D13
     - Two pending reasons were not true to the last run.
     - low
     - Every pending reason is taken from the last run.
     - signoff/pending
   * - D14
     - A replica offset σ of 1.5 mV at Vp = 2.5 mV closes a window in about 5 % of samples.
     - high
     - Vp about 3.5 mV at the trim, and the per-die Vr trim removes the replica's offset.
     - window_mismatch
   * - D15
     - A replica many times a slice's width kicks VRP, VRN and VCM, which is also the MDAC's zero
       level.
     - high
     - The replica is two unit front ends (M = 2), each replica input carries 2 pF against a
       tap's 1 pF, and its reference pair comes from a ladder of its own, off VCM.
     - window_vp, window_mismatch, function_corners
   * - D16
     - A noise factor of 3 still gives 7.5e-8 V² at 125 °C against 6e-8 allowed.
     - high
     - Noise factor of 2 or less at 125 °C.
     - ota.noise_factor and ota.mdac_noise_v2 in the ota bench's log; calibrated_sndr once the
       model exists
   * - D17
     - Hold recovery at ss_hot needs gm ≥ 0.94 mS.
     - high
     - Wider input pair and top sources at 40 µA with a 29-unit tail.
     - residue_settling at ss_hot
   * - D18
     - Removing resets alone leaves CI over budget.
     - medium
     - Each whole-converter bench prints its conversions and stops before its limit, and the
       README keeps a table of conversions per bench, at most 180 a run.
     - the benches' printed conversion counts

Review of the strobe timing
---------------------------

The converter's first-cycle windows at tt were 1.6 times the window bench's, because the slowest
decisions resolved while the MDAC left phase 2. The clock generator now delays the clock that
feeds its phase gates by two RC stages and leaves the strobe on the undelayed clock, so the
comparators decide while phase 2 still holds the residue. This change of the plan was reviewed by
a reviewer who had no part in it and had the specification, the plan and the change with its
measured clock edges, by reading and calculation only. The findings T1 to T6 and what was done
are below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ss_hot the strobe comes 19.55 ns into phase 2 while the largest amplify step takes
       20.89 ns to settle, so the comparators see it short of its final value.
     - medium
     - None to the design. The settling row is a settling time and is unchanged; C1 samples the
       settled output. The error at the strobe is 1.14 mV at ss_hot and 0.06 mV at tt for the
       largest step, which moves where a flag falls by as much.
     - residue_settling; settle.amp_error_mv in the settle bench's log
   * - T2
     - The comparators' kick at the strobe is still decaying when phase 2's early copy falls, and
       part of it stays in the residue.
     - medium
     - Checked in a converter run at tt with waveforms: the kick (1.6 mV differential 0.1 ns
       after the strobe) had decayed to 0.12 mV when phase 2's early copy fell. Before the change
       the whole kick was frozen 0.12 ns after the strobe.
     - function_typical, function_corners and code_step
   * - T3
     - The strobe's fall (the comparators' reset kick) now lands 1.5 to 3.5 ns before C1's
       sample closes.
     - low
     - None. It landed 0.1 ns before the sample before the change; it now has time to decay.
     - function_corners and code_step
   * - T4
     - Cycle 1 is decided in the transfer configuration, with a lower output impedance than the
       amplify configuration that the window bench is fitted in.
     - medium
     - The bench models the amplify phase of cycles 2 to 12. The sweep measures cycle 1, and the
       two agree within a quarter at tt.
     - sweep and window at tt in CI
   * - T5
     - The RC delay does not track the comparators, and slow devices with low resistors and
       capacitors were not measured.
     - low
     - Measured with the clock-edge deck: phase 2's early copy falls 2.35 and 2.00 ns after the
       strobe at ss with resistors and capacitors low at −40 and 125 °C, against 1.35 ns for the
       replica's decision at ss_cold. The settle bench prints the lead at every corner.
     - settle.strobe_lead_ns in the settle bench's log
   * - T6
     - The non-overlap from phase 2's fall to phase 1's rise is 0.92 to 0.94 ns at ff, below the
       plan's 1 ns.
     - low
     - None. The change left it as it was; the bottom-plate order rests on the early copies,
       which lead by 0.34 to 0.71 ns at every corner.
     - function_corners and code_step at ff_cold and ff_hot

Later findings
--------------

Findings filed as issues after the reviews above, each with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The README gave no pin levels and no Vr range; a sunk IBIAS or a Vr source stopping at
       zero fails the converter.
     - medium
     - README: pin-level table; Vr adjustable from −30 to +30 mV.
     - benches' sources; window trim's search
