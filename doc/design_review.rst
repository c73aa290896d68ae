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
       that never flags gives no value, so its run fails.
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
